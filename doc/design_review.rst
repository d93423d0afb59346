Design review findings
======================

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. Each finding below was shown with a failing case, and the plan
carries its fix. A second reading of the plan added the cases C1 to C4, and a review of
the second and third steps of the plan added G1 and F1 to F5. This table keeps
the state of each finding in the project and the run that covers it. Where the covering
part is not built yet, the finding says so and its part stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and state
   * - R1
     - high
     - A class-A output stage of 150 uA leaves its NMOS 10 to 18 uA when the high output
       sources 92 uA into 10 kOhm and 44 uA into Rf (all-ones, range A, ff_hot). The second
       pole falls under the crossover and the phase margin drops to 30 to 45 degrees.
     - Class-AB second stage with a floating class-AB control that keeps at least 30 uA in
       each output device at full scale.
     - The loop bench prints ``pm_dm_deg`` at all-zeros, idle and all-ones in both ranges at
       every corner, and each value is judged by the row pm. The output device currents at
       all-ones are recorded in the design notes.
   * - R2
     - high
     - With only the NMOS loads cascoded, the first stage has the LVT pair's self-gain of 36
       to 48 dB, and the five-level INL reaches 0.023 to 0.046 % at ff_hot in range A.
     - Folded-cascode first stage of 60 dB or more, loop gain above 80 dB at the five levels.
     - The loop bench prints the low-frequency loop gain at 0, 16 and 32 taps high
       (``loop_gain_dm_N_db``); it dropped the levels 8 and 24 for the CI budget. The inl
       bench runs at every corner in both ranges.
   * - R3
     - high
     - Unequal Q and QB loads and drivers placed apart give a data-direction skew of 10 to
       42 ps at ss_cold, which folds HD2 into the band.
     - Equal Q and QB loads, a tap's two drivers side by side, a skew budget of 10 ps, edge
       areas for the model from a whole-chain run.
     - The transfer bench's edge run prints the skew ``delta_ps`` at every corner: one
       tap's flop, fed by a flop, driving its elements in the extracted array. The
       model's SNDR at every corner is not built yet.
   * - R4
     - medium
     - DIN launched on the rising edge is sampled inside its own transition at stage 1,
       which the reversed clock reaches last.
     - DIN is launched on the falling edge and taken on the rising edge.
     - The transfer bench prints ``bit_errors`` at every corner. The DIN delay sweep of
       plus and minus 0.5 ns at ss_cold and ff_hot is recorded in the design notes.
   * - R5
     - medium
     - Elements at w = 0.35 um against a wide Rf move by -3.3 % and +3.5 % at ss and ff,
       while Rf barely moves, so the gain error reaches 3 % before Ron and loop gain.
     - Elements and Rf built from one 8 kOhm unit (res_high_po, w = 0.35 um), the range
       switch under 20 Ohm at ss_cold.
     - The levels bench, both ranges, every corner (row gain). A planted fault that leaves
       one unit of Rf open must fail it.
   * - R6
     - medium
     - A model with a linear OTA cannot see static distortion, so the SNDR row could pass
       on the model while the transistors give about 80 dB.
     - The model applies an odd polynomial fitted to a DC sweep of the analog core.
     - Not built yet: the model and its bench stand in ``signoff/pending``.
   * - R7
     - medium
     - About 95 ngspice runs and 260 us of whole-chain transient would take 38 to 77
       CPU-minutes before reltol 1e-4 doubles it.
     - inl and offset on the analog core, one shared transfer bench, short fault benches,
       one timed 2 us whole-chain run.
     - The README records the CPU time of the 2 us whole-chain run and the CI wall time.
       The run took about 460 s of CPU, far above the estimate, so the transfer bench runs
       two preset whole-chain transients of 24 clocks per corner instead of 20 us (see G1
       and F1).
   * - R8
     - medium
     - Q and QB each drive a driver gate and its route, so the shift register takes about
       0.10 mW rather than 0.05 mW.
     - Budget of 0.10 mW, R1 fixed by class AB and not by more class-A current.
     - The power bench prints ``shift_mw`` beside ``power_mw`` in both ranges.
   * - R9
     - low
     - The control logic sat in neither the DIN nor the RANGE path.
     - The mute multiplexer of sendal_taps_ctrl sits ahead of stage 1, and its synchronised
       EN and RANGE drive the bias and the switch.
     - Not built yet: sendal_taps_ctrl, its bench and its flow stand in
       ``signoff/pending``. Until it exists, EN and RANGE drive the bias and the switch
       directly.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and state
   * - C1
     - high
     - A static odd fit of the DC transfer misses the rise of HD3 with frequency, which
       the third harmonic at the output stage's gates takes through 1/A1 + jf/GBW. At
       1 kHz and -3 dBFS the real HD3 is about 3 dB above the DC fit, and the model's SNDR
       reads about 2 dB high.
     - The model puts the output stage's nonlinearity inside its frequency-dependent loop,
       and its HD3 is checked at each corner against a transistor transient of the
       unclocked analog core with a 1 kHz sine current into the summing nodes.
     - Not built yet. The rule is part of the model's entry in ``signoff/pending``.
   * - C2
     - high
     - The model's edge areas come from one nominal run. Threshold mismatch gives every
       tap its own skew, whose 32-tap mean can reach 10 ps at three sigma and fill the
       whole edge budget.
     - One tap's flop and drivers simulated with fixed-seed mismatch at every corner, and
       the model given the nominal skew plus three sigma of the 32-tap mean.
     - Not built yet. The rule is part of the model's entry in ``signoff/pending``.
   * - C3
     - medium
     - With the bias driven by a synchronised EN, stopping CLK before lowering EN leaves
       the bias on, and EN already high at power-up leaves the mute sequence in a random
       state, since the logic has no reset.
     - EN low resets sendal_taps_ctrl asynchronously and turns the bias off directly, and
       only its release is synchronised. EN must stay low until VDD is valid.
     - The first part holds at this stage, since EN drives the bias directly and a
       stopped clock does not matter to it. The control logic is not built yet, and the
       rule is part of its entry in ``signoff/pending``. The README's port table states
       that EN stays low until VDD is valid.
   * - C4
     - high
     - In a flop whose Q and QB both follow one slave node, a difference of capture
       delay for 0 and 1 enters the skew twice, and equal loads do not remove it.
     - The flop is two identical transmission-gate halves on the same local clocks, one
       carrying D to Q and the other DB to QB, each feeding one driver.
     - Fixed in sendal_taps_ff. The edge run of the transfer bench prints the skew at
       every corner, and the crossings of the design notes stay within 0.7 ps.

Review of the second and third steps
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and state
   * - G1
     - high
     - The first landing's CI took 90 minutes on 8 cores. Fifteen whole-chain decks of
       1.2 GB each shared 8 cores, and steps re-parsed the core 33 times per sample. On 2
       cores the same run would take about six hours.
     - A budget of 180 CPU-minutes for all simulation, decks one at a time inside a
       command bench, ``alter`` instead of ``reset``, whole-chain decks of about 24 clocks
       from a preset, and the one-tap edge run in place of the 1010 and 1100 decks.
     - Built and met. The README's CI time table gives the minutes of every bench from
       the last full CI run (commit bf1938e): 19 minutes of wall time on 8 cores and
       139 CPU-minutes. Every bench of the core starts from nodesets of a solved guess,
       since from ngspice's own guess each operating point needed gmin stepping, and the
       array's levels are one dc sweep of a level source (design notes).
       Commits 917f305 and 622ee8f took 125 and 106 CPU-minutes on 8 cores, and 917f305
       took 39 minutes and 77 CPU-minutes on 2 cores (taskset).
   * - F1
     - high
     - Two or three 48-clock decks per corner and a model fault that reruns the whole model
       bench at three corners put the budget at 237 to 261 CPU-minutes.
     - Two DC decks of about 24 clocks, a lean model bench, faults budgeted at 35
       CPU-minutes, 180 in all.
     - The transfer bench runs two 24-clock decks per corner and the edge run, 32.9
       CPU-minutes at three corners in the last CI run against a share of 30 (25.8 and
       29.5 in the two runs before it).
       The model bench and its fault are not built yet.
   * - F2
     - high
     - With sendal_taps_ctrl in every whole-chain deck and no preset, its flops leave the
       operating point reset, the register is flushed and the transfer reads about half of
       each level, while power with the bias off reads 0.2 mW and passes falsely.
     - Every whole-chain deck presets the controller to play, and the transfer bench fails
       unless the bias enable is high and stage 1 follows DIN from the first clock.
     - Not built yet: sendal_taps_ctrl stands in ``signoff/pending``. The whole-chain
       decks preset the register through bench switches that open 10 ps into the run.
   * - F3
     - medium
     - A toggle flop under asynchronous reset holds its value, and one outside the reset
       starts unknown in Icarus, so the idle pattern in the off state cannot pass the
       reset test.
     - Off is a constant 0 into stage 1, range A and the bias off. Start feeds the idle
       pattern from a toggle flop that leaves reset at 0.
     - Not built yet: the logic bench and the Icarus reset test come with
       sendal_taps_ctrl.
   * - F4
     - medium
     - A 2^18-point FFT has 94 Hz bins, so the window spreads the edge term's DC into the
       band and SNDR reads about 80 dB where the errors give 87.6 dB.
     - The record's mean is removed before the window, 2^20 points, the DC bins left out
       of the band and its lower edge stated.
     - Not built yet: the measurement comes with the model bench.
   * - F5
     - medium
     - The static HD3 near -115 dBc at -3 dBFS lies below what a reltol 1e-4 transient
       resolves, so a 2 dB match of model and transistors at 1 kHz compares numerical
       residue.
     - HD3 checked at 0 dBFS near 6.7 kHz at reltol 1e-6 on a fixed step, repeated 20 dB
       lower.
     - Not built yet: the check comes with the model bench.
