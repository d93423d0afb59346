Design review findings
======================

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. Each finding below was shown with a failing case, and the plan
carries its fix. A second reading of the plan added the cases C1 to C4, and a review of
the second and third steps of the plan added G1 and F1 to F5, and the review of the
third step's landing and of the plan's steps 4 and 5 added H1 to H3 and J1 to J5. This table keeps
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
       tap's flop, fed by a flop, driving its drivers and elements as cut from the
       extracted array. The model bench takes the skew of the same run with mismatch (C2)
       and prints the model's SNDR at every corner (row sndr).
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
     - Built, on the output stage's own curve (the Miller node of the DC sweep) rather
       than the output's, since the output's is set by the first stage's output
       conductance below the amplifier's pole (design notes). The model bench prints
       ``sndr_db`` and ``sndr_linear_db`` (no curve) at every corner: 94.324 and 94.325 dB
       at tt, 92.894 and 92.899 dB at ss_cold, 94.158 and 94.164 dB at ff_hot (CI run of
       commit 35cbd5f).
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
     - Built. The logic bench checks the mute sequence around EN and RANGE, and
       ``make range-toggle`` raised RANGE at a -3 dBFS peak in the whole chain at tt: the
       switch moved at clock 82.5 with the output at 10 mV, the largest change of the
       differential output in any 120 ns was 43 mV (during the muted ramp), against
       about 0.34 V unmuted, and the output common mode stayed within 9.8 mV.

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
     - Built. The model puts the output stage's static curve, its Miller-node delay and
       the first stage's charge curve inside its loop with the amplifier's roll-off, all
       from a DC sweep and ac runs of the core. The check runs at 0 dBFS near 6.7 kHz
       (F5) rather than 1 kHz. Model against transistors: -111.4 against -110.1 dBc at tt,
       -102.2 against -102.0 at ss_cold, -100.8 against -100.0 at ff_hot (three attempts
       in the design notes). The bench fails when they differ by more than 2 dB.
   * - C2
     - high
     - The model's edge areas come from one nominal run. Threshold mismatch gives every
       tap its own skew, whose 32-tap mean can reach 10 ps at three sigma and fill the
       whole edge budget.
     - One tap's flop and drivers simulated with fixed-seed mismatch at every corner, and
       the model given the nominal skew plus three sigma of the 32-tap mean.
     - Built in the model bench, now with 32 samples (seeds 1 to 32) and Delta by the
       prediction bound of J1, which counts the samples' mean: 2.20, 4.53 and 1.36 ps at
       tt, ss_cold and ff_hot (CI run of commit 35cbd5f).
   * - C3
     - medium
     - With the bias driven by a synchronised EN, stopping CLK before lowering EN leaves
       the bias on, and EN already high at power-up leaves the mute sequence in a random
       state, since the logic has no reset.
     - EN low resets sendal_taps_ctrl asynchronously and turns the bias off directly, and
       only its release is synchronised. EN must stay low until VDD is valid.
     - Built. Every flop of sendal_taps_ctrl resets on EN low, BIAS_EN is the second EN
       synchroniser's output, and the logic bench checks EN falling with CLK stopped
       (``failures`` 0). The Icarus reset test reads no unknown output after EN falls, on
       the RTL and on the gate netlist. The README's port table states that EN stays low
       until VDD is valid.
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
     - Built. The README's CI time table gives the minutes of every bench from the CI
       run of commit 35cbd5f: 22 minutes of wall time on 8 cores and 88 CPU-minutes.
       Runs here spread by nearly two to one (commit 91bfc5a took 181 CPU-minutes where
       43ec5ff, with the same figures, took 94), and scaled by that spread the run would
       come to 169, inside the budget. Every bench of the core starts from nodesets of a
       solved guess, the array's levels are one dc sweep of a level source, and the edge
       runs simulate one tap's cut of the array (design notes). Commit 4a25a53
       (35cbd5f with the fix of run_times.py) took 52 minutes and 87 CPU-minutes on 2
       cores (taskset), inside CI's 120-minute stop.
   * - F1
     - high
     - Two or three 48-clock decks per corner and a model fault that reruns the whole model
       bench at three corners put the budget at 237 to 261 CPU-minutes.
     - Two DC decks of about 24 clocks, a lean model bench, faults budgeted at 35
       CPU-minutes, 180 in all.
     - The transfer bench runs two 24-clock whole-chain runs per corner in one ngspice
       process, at reltol 1e-3, the edge run, the core deck and the model, 15.6 minutes at
       three corners in the CI run of commit 35cbd5f against a share of 30. The model
       bench, with 32 edge samples, took 13.4 minutes at three corners and its fault 12.1.
       The whole run took 88 CPU-minutes (README).
   * - F2
     - high
     - With sendal_taps_ctrl in every whole-chain deck and no preset, its flops leave the
       operating point reset, the register is flushed and the transfer reads about half of
       each level, while power with the bias off reads 0.2 mW and passes falsely.
     - Every whole-chain deck presets the controller to play, and the transfer bench fails
       unless the bias enable is high and stage 1 follows DIN from the first clock.
     - Built. The transfer and power decks hold the logic's 31 standard cells, preset to
       play by .ic on the storage nodes of its 14 flops (``tests/cases/ctrl_play.inc``
       and ``sendal.ctrl.preset_play``). The transfer bench fails unless BIAS_EN stays
       high and stage 1 follows DIN from the first clock, and the power bench unless the
       bias enable stays high.
   * - F3
     - medium
     - A toggle flop under asynchronous reset holds its value, and one outside the reset
       starts unknown in Icarus, so the idle pattern in the off state cannot pass the
       reset test.
     - Off is a constant 0 into stage 1, range A and the bias off. Start feeds the idle
       pattern from a toggle flop that leaves reset at 0.
     - Built. Bit 0 of the idle count, which leaves reset at 0, is the idle pattern. The
       logic bench checks off and start, and the reset test reads no unknown output.
   * - F4
     - medium
     - A 2^18-point FFT has 94 Hz bins, so the window spreads the edge term's DC into the
       band and SNDR reads about 80 dB where the errors give 87.6 dB.
     - The record's mean is removed before the window, 2^20 points, the DC bins left out
       of the band and its lower edge stated.
     - Built (``sendal.measure.sndr_band``). The model bench prints the band's lower
       edge, 93.75 Hz, beside ``sndr_db``. tests/test_measure.py holds a tone with a known
       DC and known noise.
   * - F5
     - medium
     - The static HD3 near -115 dBc at -3 dBFS lies below what a reltol 1e-4 transient
       resolves, so a 2 dB match of model and transistors at 1 kHz compares numerical
       residue.
     - HD3 checked at 0 dBFS near 6.7 kHz at reltol 1e-6 on a fixed step, repeated 20 dB
       lower.
     - Built. The model bench prints both HD3 figures, the drop and the floor at every
       corner; at tt the transistors' HD3 fell 33.3 dB 20 dB lower and the floor lies at
       -163.4 dBc.


Review of the third step's landing
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and state
   * - H1
     - high
     - The model bench's ten seeds read sigma of one tap's skew at 10.2 ps at ss_cold,
       where forty more read 23.6 ps, and the model with the spread of 50 seeds gives
       87.2 dB, or 84.0 dB with the samples' mean counted.
     - 32 samples at every corner, every sample's skew recorded, Delta by the prediction
       bound of J1, the flop and drivers resized for sigma of 5.5 ps or less.
     - Built. The model bench draws seeds 1 to 32 at every corner, writes
       ``edge_samples.csv`` to its run folder and prints the nominal skew, mean, its
       standard error, sigma, kurtosis and Delta. On the landed flop it read 22.97 ps at
       ss_cold (Delta 24.5 ps, 81.2 dB). The resized flop and drivers (design notes, "Edge
       skew under mismatch") give the sigma, Delta and SNDR in the README's table from
       the CI run.
   * - H2
     - low
     - The datasheet's Ports table did not render, because its simple table ran into
       the state table's directive.
     - Ports restored as a list table, and a test renders the documents.
     - Built. tests/test_docs.py renders every document in doc/ with docutils, fails on
       any warning, and checks the Ports table for every port. The broken form raised only
       an INFO message in docutils, so the table check is the one that catches it.
   * - H3
     - low
     - doc/sndr_amplitude.csv named an absolute path of the machine that wrote it.
     - The sweep names its source run by its path in the project and the commit.
     - Built. ``benches/sndr_sweep.py`` refuses a run folder outside the project and a
       tree whose commit git cannot tell, and tests/test_sndr_sweep.py reads the header.
   * - J1
     - high
     - Delta as the nominal plus 3 sigma / sqrt(32), with a switch to the mean at three
       standard errors, misses a real bias of 6 ps at sigma 21.6 ps and jumps when the
       switch fires.
     - ``Delta = |mean| + 3 sigma sqrt(1/32 + 1/N)``, with no switch.
     - Built (``sendal.measure.skew_statistics``, with tests of a known set, both signs
       and garbled input). At N = 32 it is ``|mean| + 0.75 sigma``.
   * - J2
     - high
     - A gate source reproduces only vth0, while the kit's mismatch was said to move voff,
       nfactor and toxe too, and a 20 % agreement test lies inside the Monte Carlo's own
       scatter.
     - sigma Vt from the kit's own expression, agreement judged against the 90 % interval
       of the 32-sample sigma, the leading groups confirmed by 32-sample runs.
     - Built (``make sensitivity``). The kit's continuous models on this machine carry
       only a threshold term for nfet_01v8 and pfet_01v8, with a geometry factor on the
       NMOS, and the bench uses that expression. The RSS read 21.4 ps against 23.0 ps on
       the landed flop and 5.19 ps against 4.97 ps on the built one, both inside the
       interval. Six attempts with the leading groups enlarged are in the design notes.
   * - J3
     - high
     - Stage k drawn under tap k runs 62 tracks along the array and couples each Q and QB
       to other stages' data.
     - Stage s drives the driver pair at physical slot s.
     - Not built. It belongs to drawing the shift register, the plan's fifth step.
   * - J4
     - medium
     - Once the register is drawn, the planted flop fault in its schematic moves nothing
       or breaks LVS.
     - The fault becomes a layout slip in the register's script.
     - Not built. It belongs to drawing the shift register. Until then the fault patches
       the flop's schematic (the QB output NMOS at 1 um against 2 um), and it still fails
       the sndr row.
   * - J5
     - high
     - 32 edge samples add about 15 CPU-minutes to a run that already stood at 181.
     - The added minutes paid for in the largest shares, never by fewer samples or
       corners.
     - Built. The 32 samples added about 11 CPU-minutes, and transfer, inl and offset
       gave back about 9 (presets started closed, runs sharing one process, KLU and 4 ns
       steps, exact tap edge times), which left commit 4e5f38e at 101 CPU-minutes. Then
       the grounded extraction's parallel capacitors were merged, the transfer chain moved
       to reltol 1e-3, the startup tail to 100 ns steps and the standard cells into the
       logic's decks alone (design notes, "CPU of the whole run on a slower machine"). The
       CI run of commit 35cbd5f took 88 CPU-minutes, 169 when scaled by the spread between
       runs seen here (181 / 94), so the budget holds on the slower figure. No sample or
       corner was dropped.
