Design notes
============

Each design failure met while building the first cut, with its cause and fix. Runs named
here are scratch ngspice decks on the schematic, at the corner given, unless a testbench of
``signoff/sendal_taps.toml`` is named.

OTA and bias
------------

False operating point with both outputs near VDD
   ``.op`` at tt settled with both outputs near VDD. A high output common mode lifts the
   summing nodes, which starves the cascoded tail of the input pair, and the folded-cascode
   sinks then win. We added a branch that pushes current into the folding nodes once the
   reference half of the CMFB amplifier carries more than about 6 uA, so the false solution
   no longer exists. An ``.op`` started from outputs forced near VDD returns to 0.600 V at
   all three corners.

Positive common-mode loop through the tail
   With the CMFB loop broken, the finite output resistance of the tail, seen through the
   summing-node common mode, closed a second common-mode loop with a gain above 1, and a
   break at the CMFB gate showed -180 degrees at DC. A cascoded tail (600/2) reduces it.
   The common-mode loop is now measured with every common-mode path cut at the outputs,
   which needs the sense network on pins of its own (SENSEP, SENSEN). The first loop
   testbench put its probe between the OTA and a sense network that hung on the OTA's
   output pins, so it left the CMFB loop closed and read -74 dB at -180 degrees at tt.

Output common mode drifting across corners
   The folded-cascode sinks and their bias master fell into different width bins of the
   model, and the steering mirror of the CMFB used 1 um and 10 um devices in weak inversion,
   so its ratio ran from 7.7 to 12 over the corners. The sinks are now built from 7.5 um
   fingers and the steering device from 11 fingers identical to its diode, and the output
   common mode stays within 1.3 mV of 0.600 V at the three corners.

Output quiescent spread and a low NMOS floor
   Mismatched replicas and a floating class-AB pair of about 1.5 um2 gave a quiescent
   spread of 10 % and left 26.9 uA in an output NMOS at full scale at ss_cold. Replicas
   matched finger for finger, the floating pair and its replicas at L = 2 um and a feed of
   L = 8 um brought the quiescent to 103.7 to 104.6 uA over the corners, and the output
   device floor at full scale to 36.3 uA (ff_hot, range A).

Bias at the resistors-against-transistors crossing
   Cascode offsets made from I*R drops left cascodes near triode with fast transistors,
   high poly and 85 C, and the loop gain fell to 76.7 dB. The cascode gates now come from
   the gate-voltage differences of diode-connected devices, which gives 82.5 dB there.

Noise of the first cut
   The first cut gave 6.55 uVrms (OTA and Rf, 20 Hz to 20 kHz, 85 C), mostly flicker of the
   NMOS sinks. Sinks of L = 20 um and an input pair of W*L = 800 um2 per device brought
   the OTA alone to about 5.1 uVrms.

Testbenches
-----------

Vectors lost across plots
   ngspice starts a new plot for every analysis, so a vector made after one ``op`` is gone
   after the next ``reset``. The levels testbench printed ``vzero`` only at the end and
   failed. Each value is now printed right after its own analysis, and the loop testbench
   writes the raw probe data of each run to a file and combines them in Python.

Pattern windows too short for the pole
   With 64 clocks of 1010 and of 1100, the ideal output alone differed by -105 uV between
   the two windows in range A, because the 330 kHz pole still held the change of register
   contents. That is more than the 39 uV that the difference is meant to show at the edge
   budget. The patterns now run 128 clocks each, which leaves -0.4 uV in the ideal output.
