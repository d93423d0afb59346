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

Flop, shift register and array
------------------------------

Driver PMOS too weak
   At the planned 3 to 5 um the driver PMOS had 1.9 to 2.5 kOhm at ss_cold, because its
   gate drive is only VREF (1.2 V). It is now 12 um, which gives 819 Ohm at ss_cold
   against the 1 kOhm limit. The extra gate charge is part of the shift register's power
   below.

Shift register power above its budget
   With the larger driver gates the register draws 82.3 uA from VDD at tt with a 1010
   stream, against the 55 uA of the plan; 63.9 uA of it remains with no array attached.
   This is a budget miss, not a row miss: the power bench reads 0.107 mW for the register
   and 0.73 mW in all at tt with the idle stream, in both ranges (CI run).

False edge skew at reltol 1e-3
   Edge times came out wrong by up to 130 ps at reltol 1e-3, which read as a skew of
   11 ps at ss_cold. There were too few time points across the driver edges. Every skew
   and delay figure is taken at reltol 1e-4, and reltol 1e-3 runs serve only to count bit
   errors.

Register state at power-up
   The operating point leaves Q and QB high in every stage, so both drivers of each tap
   are low until 33 clocks have passed. The power bench averages from clock 34 on, and
   the transfer bench presets the register with initial conditions on both halves of
   every flop.

Testbenches
-----------

Whole-chain transients far slower than planned
   The plan put the whole chain at about 20 us of transient per corner. A 2 us whole-chain
   run at reltol 1e-4 takes 395 to 460 s of CPU at tt, so 20 us would take over an hour per
   corner, and a first 26.8 us stream had not finished after 47 minutes. The elements of
   60 units add about 40 % over plain resistors, and the 1190 transistors of the shift
   register take most of the rest. A time step capped at 0.2 ns cost another factor of
   1.7. The transfer bench now runs five whole-chain transients of 48 clocks in parallel,
   each starting with the register preset to the 32 bits before it, so that it begins
   settled: three modulator streams at DC (-0.5, 0 and +0.5 of full scale) for the gain
   against the ideal FIR and pole, and the 1010 and 1100 patterns. The five-level DC
   sweep of the plan is left to the real-number model. In the CI run each of these
   transients took 22 to 25 minutes of CPU, and the steps testbench 5 to 8 minutes of CPU
   for each mismatch sample, so the two dominate the CI time.

Vectors lost across plots
   ngspice starts a new plot for every analysis, so a vector made after one ``op`` is gone
   after the next ``reset``. The levels testbench printed ``vzero`` only at the end and
   failed. Each value is now printed right after its own analysis, and the loop testbench
   writes the raw probe data of each run to a file and combines them in Python. A print
   in a loop names the plot too (``op3.level``), which the steps testbench first failed
   to read.

Pattern windows too short for the pole
   With 64 clocks of 1010 and of 1100, the ideal output alone differed by -105 uV between
   the two windows in range A, because the 330 kHz pole still held the change of register
   contents. That is more than the 39 uV that the difference is meant to show at the edge
   budget. The patterns now run 128 clocks each, which leaves -0.4 uV in the ideal output.

Runs outside CI
---------------

These scratch runs on the schematic were made once and are not repeated in CI.

DIN timing margin
   A 200-bit random stream (seed 1) through the shift register and array, with the DIN
   edge moved by +0.5 ns and by -0.5 ns, gave zero bit errors at stage 32 at ss_cold and
   at ff_hot (reltol 1e-3, which serves for bit counts). Without the shift, at reltol
   1e-4, it gave zero bit errors at tt, ss_cold and ff_hot.

Data-direction skew at the driver outputs
   Measured from the 50 % crossing of CLK to the 0.6 V crossing of each driver output,
   with the summing nodes held at 0.6 V, reltol 1e-4. The mean skew over a 1010 stream
   was +0.21, -0.02 and -0.02 ps at taps 1, 16 and 32 at tt, +1.54, -1.19 and -1.19 ps at
   ss_cold, and -1.27, +1.37 and +1.37 ps at ff_hot, against the 10 ps budget. Single
   events vary by 2 to 4 ps, which looks numerical, since late events of a 1010 stream
   repeat to 0.01 ps. No mismatch was simulated.

Output devices at all-ones
   Read from the loop testbench's operating point at all-ones at ff_hot: range A, 173.6 uA
   and 36.3 uA in the PMOS and NMOS of the high output and 59.2 uA and 76.6 uA in those of
   the low output; range B, 149.7, 37.4, 68.5 and 60.9 uA. Every device keeps more than the
   30 uA of the plan. The loop testbench prints these currents at every corner.

OTA crossings
   With the OTA's own scratch loads at fast-hot with 1.62 V, slow-cold with 1.98 V, the
   resistors against the transistors, and the fs and sf models, the loop gain stayed at
   80.6 dB or more, the differential phase margin at 72.1 degrees or more, the
   common-mode phase margin at 60.7 degrees or more, and every output device at 33.2 uA
   or more. These are scratch decks on the OTA and bias with a plain 15 kOhm source for
   the array.
