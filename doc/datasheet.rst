sendal-taps datasheet
=====================

sendal-taps is a semi-digital FIR reconstruction DAC for the audio output of a hearing-aid
or earbud chip, on SKY130 at 1.8 V. It takes a one-bit delta-sigma stream at 24.576 MHz and
drives a differential output of 1.28 Vpp (range A) or 0.32 Vpp (range B) into 10 kOhm
parallel 20 pF on each side. A 32-stage shift register of transmission-gate flops drives 64
inverters on VREF, and each inverter drives one res_high_po element of 480 kOhm into one of
two summing nodes. A fully differential two-stage Miller OTA with resistive CMFB holds the
summing nodes at VREF/2 across Rf parallel Cf. The 32 equal taps form a moving-average FIR
with nulls at multiples of 768 kHz, and the feedback pole (about 330 kHz in range A)
removes most of what the FIR leaves. Every bit passes through every element, so element
mismatch reshapes the FIR response and adds no harmonics.

::

                   VDD domain                          VREF domain                  VDD domain
   DIN ─►┌───────┐ D1 ┌──────────────────┐ Q[k] ┌─────────────────────────┐ SUMP ┌────────────────────┐
         │ ctrl  ├───►│ shift register   ├─────►│ 64 drivers + 64 elements├─────►│ OTA, two stages,   ├─► OUTP
   CLK ─►│ 31    │    │ 32 TG M-S flops  │ QB[k]│ (res_high_po, 480 kOhm) ├─────►│ resistive CMFB     ├─► OUTN
   EN  ─►│ cells │    └──────────────────┘      └─────────────────────────┘ SUMN └──┬──────────────┬──┘
   RANGE►└─┬───┬─┘                                                  feedback: Rf ∥ Cf per side, range switch
           │   └─ RANGE_B ─► range switch
           └───── BIAS_EN ─► cascode bias mirror, OTA and CMFB   ◄─ IBIAS

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - core, logic, OTA
   * - VREF
     - supply input
     - 1.2 V
     - driver supply and common-mode reference (VREF/2 is made on chip)
   * - IBIAS
     - input
     - 10 uA into the pin
     - master bias current
   * - DIN
     - input
     - VDD logic
     - one-bit stream, launched on the falling CLK edge and taken on the rising one
   * - CLK
     - input
     - VDD logic, 24.576 MHz
     - shift-register clock
   * - EN
     - input
     - VDD logic
     - high turns the bias and the OTA on; must stay low until VDD is valid
   * - RANGE
     - input
     - VDD logic
     - low selects range A (1.28 Vpp differential), high range B (0.32 Vpp)
   * - OUTP, OUTN
     - output
     - 0.6 V common mode
     - each loaded by 10 kOhm parallel 20 pF to VSS

Operation
---------

The control logic (31 cells of sky130_fd_sc_hd, every flop on the falling CLK edge) sits
between the pins and the analog blocks and holds the IP in one of four states.

.. list-table::
   :header-rows: 1

   * - State
     - Entered
     - Stage 1 gets
     - Bias
     - Range switch
   * - off
     - EN low, at once and with no clock
     - 0
     - off
     - range A
   * - start
     - EN high, after two synchronising flops
     - idle pattern, 256 clocks
     - on
     - follows RANGE
   * - play
     - the start or range count ends
     - DIN
     - on
     - held
   * - range
     - a synchronised change of RANGE
     - idle pattern, 128 clocks
     - on
     - moves after 64 clocks

Start-up from EN to the output common mode within 6 mV of VREF/2 takes at most 6.7 us
(startup bench, transistors), well inside the 256 idle clocks (10.4 us). A range change
mutes the output to mid-scale through the FIR, moves the switch there and resumes.

Operating conditions
--------------------

- VDD 1.62 to 1.98 V, temperature -20 to 85 C, VREF 1.2 V fed through 1 Ohm with the
  array's own MIM decoupling, IBIAS 10 uA.
- The benches feed VREF through 1 Ohm only; larger source impedances were not simulated.
  Since the switching charge follows the signal, a larger impedance turns into a
  signal-dependent droop, and the plan's estimate puts 1 Ohm near -105 dBc.

Results
-------

Every figure is the worst at the three sign-off corners (tt: 1.8 V, 27 C; ss_cold: ss,
1.62 V, -20 C, high resistors and capacitors; ff_hot: ff, 1.98 V, 85 C, low ones) from the
CI run of commit 35cbd5f, over both ranges, the mismatch samples and the three loop
levels where the row has them. Transistor rows simulate the drawn array as extracted
(capacitance only) with the OTA, feedback, bias and shift register as schematics with
estimated wire loads, and the control logic as the kit's standard cells. Model rows run
the real-number model with the parameters that the model bench takes from those
transistors at the same corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Limit
     - Worst
     - Margin
     - Where, netlist
   * - function (DC gain error, range A)
     - transfer
     - at most 3 %
     - 0.113 %
     - 2.89 %
     - ss_cold, extracted array
   * - power, zero-input stream, both ranges
     - power
     - at most 1.0 mW
     - 0.831 mW
     - 0.169 mW
     - tt, extracted array
   * - offset, 10 samples
     - offset
     - at most 10 mV
     - 2.35 mV
     - 7.65 mV
     - ff_hot, extracted array
   * - steps, 10 samples
     - steps
     - at most 1 %
     - 0.366 %
     - 0.634 %
     - ss_cold, extracted array
   * - element_steps, 10 samples
     - elements
     - at most 1 %
     - 0.366 %
     - 0.634 %
     - ss_cold, array alone
   * - gain, both ranges
     - levels
     - at most 3 %
     - 0.647 %
     - 2.35 %
     - ss_cold range B, extracted array
   * - inl, both ranges
     - inl
     - at most 0.02 %
     - 0.0027 %
     - 0.0173 %
     - ss_cold range A, extracted array
   * - pm, three levels, both ranges
     - loop
     - at least 60 deg
     - 72.2 deg
     - 12.2 deg
     - ff_hot range B, extracted array
   * - pm_cm, three levels, both ranges
     - loop
     - at least 60 deg
     - 72.2 deg
     - 12.2 deg
     - ff_hot range A, extracted array
   * - startup
     - startup
     - at most 50 us
     - 6.74 us
     - 43.3 us
     - ss_cold, extracted array
   * - noise, 85 C
     - noise
     - at most 10 uV
     - 6.04 uV
     - 3.96 uV
     - ss_cold, extracted array
   * - sndr, -3 dBFS, range A
     - model
     - at least 86 dB
     - 92.89 dB
     - 6.89 dB
     - ss_cold, model
   * - model_track
     - transfer
     - at most 0.1 %
     - 0.0146 %
     - 0.085 %
     - ff_hot, model against extracted array
   * - sndr_stretch (stretch)
     - model
     - at least 92 dB
     - 92.89 dB
     - 0.89 dB
     - ss_cold, model
   * - oob, range A (stretch)
     - model
     - at least 25 dB
     - 31.45 dB
     - 6.45 dB
     - ff_hot, model
   * - logic_bench
     - logic
     - 0 failures
     - 0
     - 
     - RTL and gates
   * - logic_reset
     - logic
     - 0 unknown outputs
     - 0
     - 
     - RTL and gates
   * - flow_setup, slow corner
     - flow
     - at least 0 ns
     - 8.48 ns
     - 8.48 ns
     - stock flow, ss_n40C_1v60
   * - flow_hold, fast corner
     - flow
     - at least 0 ns
     - 0.152 ns
     - 0.152 ns
     - stock flow, ff_n40C_1v95
   * - flow_violations
     - flow
     - 0
     - 0
     - 
     - stock flow

The idle pattern of the start and range states toggles every stage on every clock and
draws more than the zero-input stream. The power bench does not measure it.

The stretch SNDR of 92 dB is met at every corner, with 0.89 dB to spare at ss_cold. The
out-of-band rejection in range B, printed by the model bench beside the row, is 24.2,
25.2 and 23.3 dB at tt, ss_cold and ff_hot, below the 25 dB that range A's row asks,
because range B's feedback pole sits at 1.3 MHz.

What the SNDR rests on, at tt, ss_cold and ff_hot (model bench):

- data-direction skew Delta of 2.20, 4.53 and 1.36 ps, the prediction bound
  ``|mean| + 3 sigma sqrt(1/32 + 1/N)`` of the 32-tap mean over N = 32 mismatch samples of
  the edge run, whose sigma is 2.23, 4.62 and 1.37 ps and mean +0.53, +1.07 and
  +0.34 ps;
- output noise of 5.53, 5.16 and 5.92 uV from 20 Hz to 20 kHz at the corner's temperature;
- HD3 at 0 dBFS near 6.7 kHz of -111.4, -102.2 and -100.9 dBc in the model against
  -110.1, -102.0 and -100.0 dBc in a transient of the unclocked transistor core;
- an FFT of 2^20 clock-period means with a Blackman-Harris window, the record's mean
  removed, and the band from 93.75 Hz to 20 kHz.

The edge skew's spread, its sources and the sizing of the flop and drivers are in the
design notes under "Edge skew under mismatch".

Estimates and limits of the models
----------------------------------

- Noise is estimated from .noise of the static core at mid-scale. ngspice has no periodic
  noise analysis and its devices are silent in transient, so the noise of the clocked
  circuit is not simulated, and the model adds a seeded sequence shaped to the .noise
  density.
- The kit's res_high_po model has no voltage coefficient. Element and feedback resistors
  are linear in every run, so any distortion they would add is not in these figures.
- The OTA, feedback, bias and shift register are schematics with estimated wire loads;
  only the element array is drawn and extracted.

Plots
-----

Written by ``doc/plots.py`` from the run folders of the CI run named above (``make
datasheet``).

.. image:: datasheet_spectrum.png

.. image:: datasheet_response.png

.. image:: datasheet_loop.png

.. image:: datasheet_noise.png

.. image:: datasheet_sndr.png

.. image:: sendal_taps_array.png
