Design notes
============

Each design failure met while building the circuit, its benches and its layout, with its
cause and fix. Runs named here are scratch ngspice decks at the corner given, unless a
testbench of ``signoff/sendal_taps.toml`` is named.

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

Thin common-mode phase margin
   The common-mode loop kept 62.4 degrees at ff_hot and 60.6 degrees at ss_passive_low
   (loop bench, extracted array). Node-to-node ratios along the loop showed the main lag
   at the steer node, a pole near 9 MHz where a 1 uA diode drove an 11-finger stealer and
   the drain of a 200 um pair, which cost 8 to 12 degrees at a crossover of 1.3 to
   1.8 MHz. The sense network's 1 pF against the CMFB pair's gate added 2 to 4 degrees.
   The steer and dump diodes now carry 2 uA each, the CMFB tail 12 uA, the steal ratio is
   11:2 and the sense capacitors are 4 pF, which puts the sense zero near 170 kHz and the
   crossover at 0.73 to 1.14 MHz. The worst common-mode margin is now 71.6 degrees
   (ff_hot_lv, range A) over the three corners and eight crossings, and the 4 pF on the
   outputs costs 1.3 degrees of differential margin everywhere.

Stealer ratio moving with the corner
   The stealer was one device of 11 fingers copied from a single-finger diode. Over the
   kit's corners the current per finger of a multi-finger device moves against a single
   finger (+7.4 % at fs_hot, -8.6 % at sf_cold in a scratch mirror), so the output common
   mode ran from -2.8 to +5.4 mV and left 0.6 mV of the startup row's 6 mV window at
   fs_hot. The diodes, stealer and breaker copies are repeated single-finger units of
   1.5/1.5 um, and the output common mode spans -0.4 to +2.9 mV over the 11 corners
   (scratch operating points, schematic array).

CMFB pair near triode
   The CMFB pair of 200/1 ran with 0.10 V across it and a gm/gds of 5 to 7 at fs_hot,
   which doubled its offset there. At 100/2, the same area, it has 0.20 V and a gm/gds
   of about 30.

Latch breaker too weak after the CMFB change
   With the new currents the breaker pushed only 12 uA into the folding nodes in the
   latched state against the 24 uA sinks, and scratch range-B operating points at six
   corners settled with both outputs near VDD. The breaker now copies the dump diodes one
   to one and the inject devices are twice as wide, 24 uA when latched, with the same 2x
   margin against its 4 uA threshold in normal operation. An operating point started
   from outputs forced to 1.7 V returns to 0.600 V at eight corners, both ranges and
   three levels (scratch).

False state at cold slow corners under mismatch
   The first CI run with the starting guess of the testbenches failed steps at ss_cold,
   sample 7, with 1,190 %: the guess itself had settled with both outputs at 1.60 V and
   the summing nodes at 1.23 V, and levels 4 to 27 of the sweep followed it. 24 uA of
   injection only equals the 24 uA sinks, so with mismatch the folding nodes stayed low.
   A scratch scan of the guess (the amplifier with the array's Thevenin equivalent) over
   the 3 corners and 8 crossings, nominal and 10 samples, both ranges, found the false
   state in 18 of 242 runs from ngspice's own guess (ss_cold, ss_cold_hv, sf_cold,
   ss_passive_low) and in 16 of 242 from a nodeset at the false state. The inject devices
   are now twice as wide again, 48 uA when latched, twice the sink: the same scan found it
   in none of the 242 runs, from either start. At tt the offset bench moved by under
   0.1 uV, and at ss_cold pm and pm_cm moved by 0.1 degree. Every bench that takes the
   guess now fails if its outputs are more than 0.1 V from VREF/2.

Loop gain at fs_hot below the plan's 80 dB
   The differential loop gain at fs_hot is 73.4 dB in range A and 75.9 dB in range B
   (loop bench, extracted array, ``make crossings`` on commit 917f305), the same within
   0.1 dB before and after the CMFB and latch-breaker changes. The LVT
   output PMOS needs only 0.28 V of VSG at 60 uA there, while the PMOS source above the
   class-AB control keeps its 0.19 V, so its cascode is left with 0.10 V and runs in
   triode. It cannot be mended at either end within this stage: at ss_cold the floating
   pair already has only 0.09 V on the high output, and a narrower top cascode cost 6 dB
   at tt. The plan's 80 dB is a design target behind the inl row, not a row of its own,
   and inl was not run at fs_hot. It stays open for the next stage.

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
   and delay figure is taken at reltol 1e-4. At reltol 1e-3 runs serve only for bit
   counts and for clock-period levels: the whole-chain transients of the transfer bench,
   whose gain error at tt read 0.094916 % against 0.095104 % at reltol 1e-4 (Testbenches,
   "CPU of the whole run on a slower machine").

Register state at power-up
   The operating point leaves Q and QB high in every stage, so both drivers of each tap
   are low until 33 clocks have passed. The power and transfer benches therefore preset
   both halves of every flop, and the power bench averages 16 clocks after two clocks of
   settling.

Drawn array
-----------

The element array is drawn by layout/sendal_taps_array.py. Each element is two columns of
30 units at equal distances either side of the centre line, so the 64 elements share one
centroid. The columns stand at a 1.1 um pitch, 132 of them with the dummies, and the array
is 149 um by 412 um. The failures below were met while drawing, and each was found by the
sign-off configuration signoff/sendal_taps_array.toml unless it says otherwise.

PMOS n-well on a net of its own
   LVS found the drivers' n-well as a separate net, not VREF. The li1 that joins the PMOS
   source strips to the n-tap strip started 0.015 um above the top of the strips' own li1,
   so the tap and the well never reached VREF. The same gap sat on the drain link, where
   the output's met1 hid it. Both links now overlap by 0.3 um.

Local interconnect contacts too close
   KLayout's deck reported 3,136 ct.2 errors and Magic 6,272 mcon.2 errors, because the
   mcons of each resistor head sat at the licon pitch of 0.34 um, a 0.17 um gap against
   0.19 um. They now sit at a 0.36 um pitch.

Elements bench with the sparse solver
   The elements bench took about 140 s a run with ngspice's default sparse solver, most of
   it in 33 factorisations of the extracted array. With KLU each operating point takes
   about 0.55 s, so the deck selects KLU.

A loop counter lost after each operating point
   The elements deck first counted its 33 patterns with a vector, which was gone from the
   current plot after the first ``op`` ("vector k is not available"). It now loops with
   ``foreach`` and keeps VDD in a shell variable.

Planted fault below the row it was aimed at
   One unit of element n5 shorted by its jumper moves that tap's step by only 0.82 % at
   tt (a nominal run on a patched copy), inside the 1 % of the row element_steps, since
   only one of the tap's two elements changes. The fault is aimed at LVS, which sees the
   merged element 1.7 % short.

Coupling capacitance and the matrix
   With Magic's extraction in the analog core, one operating point of the levels bench
   took 27 s of CPU with KLU against 4 s with the schematic array, and 22 s of it was
   matrix factorisation. The 9,226 coupling capacitors of a few tens of aF between
   neighbouring columns turn 64 resistor chains into a mesh, and the fill-in grew the matrix
   from 54,000 to 201,000 non-zeros. The core and whole-chain benches therefore simulate the
   extraction with every coupling capacitor between two signal nets split into two
   capacitors of the same value to VSS (layout/ground_coupling.py, run by ``make
   extract``). Capacitors to VSS and VREF are kept. On the offset bench at tt, sample 1, the
   full extraction gave 1.138 mV and the split one 1.121 mV, and the run took 148 s and
   87 s of CPU with KLU. The element_steps row is judged on Magic's extraction as it is.
   After the split most nets held several capacitors to VSS, one from each neighbour:
   21,287 capacitor lines on 4,979 pairs of nets. Capacitors between the same two nets
   add exactly, so ground_coupling.py now writes each set as one capacitor of their sum.
   With the 4,979 left, a run of the offset deck at ss_cold, sample 1, took 15 % less CPU
   (12.8 s against 15.0 s, run back to back), and the transfer bench at tt printed the
   same gain error (0.095104 %) and track_pct (0.01251 %). The edge run's nominal skew at
   tt moved from -0.048 to -0.057 ps, since its cut of the array now holds fewer
   capacitors and the time-step control took other points.

N-tap implant short of the kit's enclosure
   A check run outside the project found the nsdm of the drivers' n-tap 0.1 um past the
   tap's two ends, against the kit's 0.125 um (nsd.5a). The tap ran 0.2 um past the end
   columns and its nsdm only 0.3 um. The sign-off passed it: KLayout's deck has no nsd.5a or
   psd.5a rule, and Magic's rules did not flag it. The nsdm is now drawn 0.125 um past the
   tap's ends. An enclosure check of every diffusion and tap shape under nsdm or psdm in
   the drawn GDS, with klayout.db and not kept in the project, then found none under 0.125 um.

Edge skew under mismatch
------------------------

Every figure in this section comes from the edge run (tap 16's flop as schematic, its
drivers and elements cut from the extracted array) with mismatch seeds 1 to 32, the seeds
of the model bench. Where the model bench made it, it says so; the rest are scratch runs
of the same decks.

Spread of the flop as landed
   With 32 samples the flop and drivers of commit 43ec5ff read the spread below (model
   bench at ss_cold, scratch runs at tt and ff_hot). Delta is the prediction bound of the
   32-tap mean, ``|mean| + 3 sigma sqrt(1/32 + 1/N)``. With 24.5 ps the model gave
   81.2 dB at ss_cold, under the 86 dB of the sndr row.

   =========  =========  ========  ==========
   Corner     sigma      mean      Delta
   =========  =========  ========  ==========
   tt         10.46 ps   +3.03 ps  10.88 ps
   ss_cold    22.97 ps   +7.30 ps  24.53 ps
   ff_hot     6.20 ps    +1.71 ps  6.36 ps
   =========  =========  ========  ==========

Mismatch in the kit's models
   In the kit's continuous models (``models_fet.spice`` under ``$PDK_ROOT``), nfet_01v8
   and pfet_01v8 draw a threshold shift (delvto) and nothing else, because their voff,
   nfactor and toxe terms are commented out. The NMOS multiplies its whole threshold
   term, the mismatch with it, by the geometry factor (0.008·8/L + 0.992)(0.035·7/W +
   0.965)(0.056/(W·L) + 0.999), which is 4.1 at W = 0.42 um and L = 0.15 um. A minimum
   NMOS therefore has a threshold sigma of 55 mV against 13 mV from the slope alone, and
   30 seeds of one such device read 66 mV. A source in series with the gate reproduces
   this mismatch in full, and area buys an NMOS more than 1/sqrt(W·L).

Sensitivity run
   ``make sensitivity`` runs ``benches/sensitivity.py`` at ss_cold. It moves the
   threshold of each of the flop's 36 transistors and the tap's 4 driver devices by plus
   and minus its own sigma (the kit's expression above, each driver finger drawn alone)
   through a gate source, in one ngspice process with ``alter``, and ranks
   ``sigma_i = |Delta(+) - Delta(-)| / 2``. The landed flop's leading devices at ss_cold:

   ==================  ==========  =========  =========  =======
   Device              W (um)      sigma Vt   sigma_i    share
   ==================  ==========  =========  =========  =======
   out_n_q             0.84        24.3 mV    9.15 ps    18.4 %
   out_n_qb            0.84        24.3 mV    8.96 ps    17.6 %
   slave_pass_p_q      0.42        23.3 mV    8.33 ps    15.2 %
   slave_pass_p_qb     0.42        23.3 mV    7.78 ps    13.3 %
   out_p_q             1.68        11.7 mV    5.34 ps    6.3 %
   slave_pass_n_qb     0.42        55.5 mV    4.66 ps    4.8 %
   slave_pass_n_q      0.42        55.5 mV    4.64 ps    4.7 %
   driver_n_q          2 x 0.75    19.4 mV    4.55 ps    4.5 %
   driver_n_qb         2 x 0.75    19.4 mV    4.39 ps    4.2 %
   out_p_qb            1.68        11.7 mV    4.38 ps    4.2 %
   ==================  ==========  =========  =========  =======

   The root sum of squares is 21.4 ps, inside the 90 % interval of the 32-sample sigma
   (19.1 to 29.2 ps around 23.0 ps), as it should be with a threshold-only mismatch. No
   group had to be confirmed on its own, and the attempts below enlarge the leading
   groups and confirm them by 32-sample runs. The output inverters and the slave PMOS
   passes carry 75 % of the variance at ss_cold. At tt (RSS 9.7 ps) the output NMOS alone
   carry 55 %. The clock inverters stay under 0.3 ps, because they are shared by both
   halves. Devices that barely matter move the skew the same way at plus and minus sigma,
   by up to 1.5 ps at ss_cold, which is the edge run's numerical floor.

   On the built flop and drivers the same run gives an RSS of 4.58 ps at ss_cold, against
   the model bench's 32-sample sigma of 4.62 ps on the same netlists (interval 3.8 to
   5.9 ps). It is now led by the driver PMOS (1.78 and 1.77 ps), the slave PMOS passes
   (1.58 and 1.41 ps) and the output inverters (1.06 to 1.25 ps each), with no device
   above 16 % of the variance.

Attempts to narrow the spread
   Every attempt was run with 32 samples at each corner. Sizes are the NMOS and PMOS
   widths in um at L = 0.15 um. The power column gives the VDD power of one flop in the
   edge run's 1010 stretch at tt (the mean of its three flops, scratch), and the power
   bench's total at tt where it was run (0.762 mW and 0.111 mW of register as landed).

   .. list-table::
      :header-rows: 1
      :widths: 14 36 16 16 18

      * - Attempt
        - Change
        - sigma (ps), tt / ss_cold / ff_hot
        - mean (ps), tt / ss_cold / ff_hot
        - Power
      * - landed
        - minimum master and slave, output inverter 0.84/1.68, local clocks 0.42/0.84
        - 10.46 / 22.97 / 6.20
        - +3.03 / +7.30 / +1.71
        - 2.99 uW a flop, 0.762 mW
      * - 1, sizing
        - the ranked devices: master inverter 1.0/2.0, slave pass 1.0/1.0, output
          inverter 2.0/4.0, local clocks 1.0/2.0
        - 3.69 / 7.72 / 2.37
        - +1.19 / +2.61 / +0.68
        - 4.43 uW a flop
      * - 2, sizing
        - master inverter 1.5/3.0, slave pass 1.5/2.0, output inverter 2.0/4.0, local
          clocks 0.7/1.4
        - 3.30 / 6.39 / 2.18
        - +1.10 / +2.12 / +0.77
        - 4.79 uW a flop
      * - 3, topology
        - a retiming latch per tap on a shared clock: per half a clocked inverter
          (stacks of 1.5/3.0) that is transparent while CLK is low, a weak cross-coupled
          keeper between the halves, and one clock buffer of 20/40 for both phases; the
          landed flop ahead of it
        - 5.42 / 9.35 / 3.84
        - -1.80 / -3.17 / -1.25
        - not measured; the two clock lines carry about 0.7 pF, near 56 uW at tt
      * - 4, topology
        - each half's slave node drives its VREF driver directly and a minimum inverter
          feeds the next stage; master inverter 3.0/6.0, slave pass 3.0/3.0
        - 3.65 / 6.69 / 2.37
        - +1.32 / +2.58 / +0.78
        - not measured
      * - 5, sizing
        - attempt 2 with the driver NMOS at 2 x 1.5 um in the array
        - 2.57 / 5.45 / 1.60
        - +0.75 / +1.43 / +0.50
        - 4.79 uW a flop, 0.817 mW
      * - 6, sizing
        - attempt 5 with the master inverter 1.8/3.6 and the slave pass 1.8/2.5
        - 2.38 / 4.92 / 1.48
        - +0.68 / +1.15 / +0.45
        - 5.10 uW a flop, 0.826 mW
      * - 7, built
        - attempt 6 with the output inverter 2.5/5.0
        - 2.20 / 4.59 / 1.32
        - +0.62 / +1.10 / +0.43
        - 5.34 uW a flop, 0.831 mW (0.178 mW of register)

   - Attempt 1 sized what the ranking named and cut the spread at ss_cold threefold.
     Attempt 2 went further on the flop and saturated near 6.4 ps, because its
     sensitivity run put the driver NMOS first (2.6 and 2.4 ps), where no flop size
     reaches: two fingers of 0.75 um carry 19.4 mV each.
   - The retiming latch of attempt 3 was worse than the flop. Its stacks, sized for about
     the flop's power, charge the 25 fF of driver gates in about 190 ps at ss_cold, the
     two data directions fire on different clock phases, and the keeper fights every
     transition. With a buffer of 6/12 um its shared clock edges took 240 to 280 ps, and
     sigma at ss_cold was 11.4 ps. A latch that beats the sized flop needs stacks and a
     clock buffer several times larger, whose clock lines alone take most of the power
     margin.
   - Driving the VREF drivers from the slave node (attempt 4) takes the output inverter
     out of the path but leaves the slave pass to charge the driver gates, so the pass's
     spread grows in its place.
   - Attempt 5 widened the driver NMOS in the drawn array (``layout/sendal_taps_array.py``,
     NMOS fingers of 1.5 um, the array 0.75 um taller), which brings its threshold sigma
     to 10 mV and its share to under 5 %. Attempts 6 and 7 widened the master inverter,
     slave pass and output inverter once more, inside 0.85 mW at tt, and attempt 7 is
     what the project now holds. On the extracted array the model bench reads sigma of
     2.23, 4.62 and 1.37 ps (README, CI run of commit 35cbd5f); the table's figures are the scratch runs, whose tap
     cut had the wider NMOS written into the landed extraction.
   - The samples' mean is positive in every attempt and at every corner, about a fifth to
     a third of sigma. Seeds 1 to 32 give every device the same draw in every attempt, so
     these means are not independent, and the sensitivity run cannot tell a second-order
     bias from its numerical floor. The bound counts the mean in full.
   - The built design keeps zero bit errors in every sample. Its transfer bench at the
     fast crossings ff_hot_lv, fs_hot, sf_hot and ff_passive_high (``signoff sim
     benches/crossings.toml transfer``, where hold is tightest) gave zero bit errors at
     stage 1 and stage 32, gain errors of 0.075 to 0.108 % and nominal skews of -0.53 to
     +0.16 ps. With 32 scratch samples at sf_cold, fs_cold, sf_hot and fs_hot sigma read
     4.48, 3.00, 1.79 and 1.61 ps and the mean +1.24, +0.73, +0.42 and +0.32 ps. On
     attempt 6 the edge run at all eight crossings of ``make crossings`` gave skews of
     -0.42 to +0.13 ps with no bit error.

Real-number model
-----------------

Third harmonic of the model three times short
   The model bench checks the model's HD3 against a transient of the unclocked core with
   a sine current of 40 uA a side into the summing nodes at 6700.1 Hz (0 dBFS), at reltol
   1e-6 on a fixed step of four clocks, and again 20 dB lower. At tt the transistors gave
   -110.1 dBc, and -143.4 dBc 20 dB lower. The floor that the repeat shows lies at
   -163.4 dBc, so the full-scale figure is resolved and the model must match it within
   2 dB. The attempts, all at tt on the model bench's own runs:

   1. The odd curve of the DC sweep's output against the level, put inside the loop as
      the plan has it, is near the numerical floor (-0.8 uV of cubic at full scale), and
      scaled by the DC loop gain it gives about -78 dBc by hand calculation. It comes from
      the first stage's output conductance, which sets the gain only below the
      amplifier's pole.
      The output stage's own curve, the mean of the class-AB gates (the Miller node)
      against the output over the 33 levels, fitted in Chebyshev terms over full scale
      and cut after T5, gave -118.8 dBc, 8.7 dB short, while its HD5 matched
      (-113.5 against -113.3 dBc).
   2. A scratch breakdown of the transient into its parts (the transistors' own node
      voltages, with ac runs at several levels) showed the Miller node to carry a delay
      against the output that shortens from 76 ns at mid-scale to 51 ns at full scale.
      That adds a third harmonic that rises as f^2 (HD3 fell 12.5 dB, not 9.5, at a third
      of the frequency), and removing the range switch moved HD3 by 0.04 dB. The model
      takes the delay as (KT2 u^2 + KT4 u^4) du/dt from ac runs of the core at nine levels
      (20 to 60 kHz). Result -113.0 dBc, 3.0 dB short.
   3. Where the first stage integrates, its gain-bandwidth moves with the level too. Read
      from the same ac runs as the magnitude of (y - w) / v_s times f, it becomes y = u + r2 u^3 / 3 + r4 u^5 / 5
      in the model (taken first from the magnitude of y / v_s times f, it counted the output stage's slope
      twice and put ss_cold 5.9 dB high). Result -111.4 dBc at tt, -102.2 against -102.0
      at ss_cold and -100.8 against -100.0 at ff_hot, all within 2 dB. The bench now fails
      when the match misses.

Edge skew of the mismatch samples
   With ten mismatch samples the model bench read a sigma of one tap's skew of 10.2 ps
   at ss_cold, half of what 32 samples show. The spread, its cause and the resized flop
   and drivers are in "Edge skew under mismatch" below.

Edge run on one tap's cut of the array
   With ten mismatch samples at each corner, the edge run on the whole extracted array
   (about 120 s each) would have taken 66 CPU-minutes for the model bench alone. The edge
   run now simulates tap 16's part of the array, cut from the netlist that signoff hands
   the bench (``benches/one_tap.py``): its four driver devices, its two elements of 60
   units and every capacitance on their nets, with the other ends of coupling capacitors
   tied to VSS. With the summing nodes held by sources the other taps reach these
   currents only through that capacitance. A run takes about 7 s. At tt the nominal skew
   reads -0.09 ps against -0.18 ps on the whole array, and the transfer bench uses the cut
   too.

Control logic in the whole chain
   With sendal_taps_ctrl's 31 standard cells in the whole-chain decks, their peak memory
   rose from 1.31 to 1.64 GB, past the plan's 1.5 GB. The logic alone in a deck takes
   355 MB: its cells bring the kit's HVT PFET and special NFET models, whose bins the core
   does not otherwise load. A deck took 274 s of CPU at tt against 293 s before, and the
   transfer figures did not move (gain error 0.12834 % at tt). We left the
   decks as they are; CI's machine has 24 GB.

Control logic preset by .ic
   The first CI run with the logic in the whole chain (commit a4f37c7) preset its 14 flops
   to play by ``.ic`` on their 56 storage nodes. The power bench, whose operating point
   goes through gmin stepping, took 18.3 minutes for its two runs against 8.0 before,
   for the same cost that ``.ic`` had on the register. The logic's nodes are now held by
   the same kind of bench switches as the register's, opening 10 ps into the run
   (``sendal.ctrl.preset_switches``). A power run at tt then took 4.6 minutes of wall time
   on a loaded machine and gave the same 0.761991 mW, and the bench took 12.2 minutes in
   the CI run of commit 91bfc5a.

Testbenches
-----------

Whole-chain transients far slower than planned
   The plan put the whole chain at about 20 us of transient per corner. A 2 us whole-chain
   run at reltol 1e-4 takes 395 to 460 s of CPU at tt, so 20 us would take over an hour per
   corner. The elements of 60 units add about 40 % over plain resistors, and the 1190
   transistors of the shift register take most of the rest. The first landing ran five
   whole-chain transients of 48 clocks in parallel at each corner, which took 22 to 25
   minutes of CPU each under CI's load. The transfer bench now runs two decks of 24
   clocks, one after the other, from a preset register (modulator streams at -0.5 and
   +0.5 of full scale), and the 1010 and 1100 patterns have given way to the one-tap edge
   run. The five-level DC sweep of the plan is left to the real-number model.

Operating point with the register preset by .ic
   A 24-clock whole-chain deck took 1,176 s of CPU at tt, 825 s of it in the operating
   point: ngspice clears the matrix row of every ``.ic`` node at every Newton iteration,
   and the preset holds 128 nodes through about 1,500 iterations. A ``.nodeset`` is no
   substitute, since every latch came out with Q high. The decks now hold both slave
   latches of every stage at the preset value through bench switches (1 Ohm on, 1 TOhm
   off) that open 10 ps into the run, and a deck takes about 234 s. Stage 32 and the
   edge run's second flop read no bit error.

Skew lost in numerical scatter
   With the default trtol, single transitions of the edge run moved by about 2 ps on the
   schematic array, and one outlier made the skew read 1.16 ps where the settled value is
   -0.03 ps. With the extracted array and a 5 ns step limit they moved by up to 10 ps,
   since the current error is integrated over long tails from sparse time points. The
   edge run takes trtol=1 and a 0.5 ns step limit, where trapezoid and PCHIP integration
   of the same data agree within 0.2 ps, and each 1100 window runs to the next
   transition, because the extracted tails still hold 0.55 % of the step after 36.6 ns.

Operating points that needed gmin stepping
   Every operating point of the analog core failed direct Newton from ngspice's starting
   guess and needed dynamic gmin stepping, 1,100 to 1,350 iterations at tt, with the array
   or with two plain 15 kOhm resistors in its place. From the default guess Newton is
   drawn toward the state with both outputs low, where the class-AB gates and the folding
   nodes leave the rails. From a ``.nodeset`` of every node at the solution it converged
   in 7 iterations, and in 8 or 9 with the input moved by up to 0.4 V, so the operating
   point itself is well conditioned. Lengths moved off the model's bin edges, the disable
   clamps removed, ideal sources for the class-AB bias or the floating pair, ``rshunt``,
   ``gmin``, ``gminfactor``, ``itl1=3000``, source stepping and ``.nodeset`` of the
   outputs, folding nodes or tail at rounded values did not help. A nodeset of the whole
   core from the all-zeros solution had not carried to the other 32 levels of the steps
   bench (29,396 iterations for them), because it also held every driver output and
   array node at its all-zeros value. Steps took 145 CPU-minutes in CI, 33 operating
   points of about 1,300 iterations for each of its 30 runs.

   Fix: every bench of the core first solves a starting guess, the amplifier alone with
   the array replaced by its Thevenin equivalent at mid-scale (30 kOhm to VREF and 30 kOhm
   to ground on each summing node, 16 elements of 480 kOhm each way), in about a second
   (``benches/decks.py``). Its 53 or so amplifier nets become ``.nodeset`` lines of the
   real deck; the resistor chains inside the dividers, the kit's device nodes, the array
   and every net that a source drives are left to Newton. From there every level of the
   array converges in about 12 iterations, at tt, ss_cold and ff_hot and in both ranges.
   The whole-chain decks of the transfer bench take the same nodesets under the path
   xdut. Their operating point still went through gmin stepping, 1,336 iterations and
   about 20 s at tt, because ngspice holds a switch in its initial state through the
   first Newton phase and the preset switches started open, which left the register's
   latches free. The preset switches now start closed, as they are at t = 0, and the
   operating point converges in 66 iterations to the same solution. The power bench is a
   plain deck, starts without nodesets, and still goes through gmin stepping.
   The first cut carried all 745 nets of the guess, including the kit's internal body
   nodes, and the matrix load took 120 ms an iteration against 16 ms with the 53 nets and
   about 4 ms without nodesets: the cost of a held iteration grows with the number of
   nodeset nodes.

One analysis for the 33 levels
   With the nodesets the 33 separate operating points of the steps bench still took
   26 s of a 36 s run at tt: after the first, every ``op`` cost about 0.6 s before its
   first iteration. ngspice sets the circuit up again for each analysis, and a profile of
   eleven operating points showed a third of the time in one loop that walks its list of
   nodes, which is long with the extracted array's 10,352 equations. The thermometer
   levels now come from one source: in ``tests/cases/taps_swept.inc`` tap k's inputs are
   driven high through 1 kOhm once ``vlevel`` passes k - 1/2, so one
   ``dc vlevel 0 32 1`` steps through all 33 levels as one analysis, 12 iterations a
   point. The steps run took 14 s and its levels agree with the 33 operating points to
   10 digits at tt, sample 1.
   The levels, elements and inl static decks use the same source, and the loop bench
   alters its value between its ac runs. Without the nodesets, every point of such a
   sweep went through gmin stepping again (42,781 iterations for the 33 levels).

The inl window kept at 1.6 us
   A 20-clock inl run read 0.0078 % at tt in range A against 0.0022 % for the 1.6 us run,
   because the patterns still settle at the tens-of-uV level (the 1100 level drifts by
   35 uV over the 16-clock window). The inl bench keeps 1.6 us for its three clocked
   patterns, and only the static levels became operating points. The offset bench runs 16
   clocks and averages clocks 4 to 16, which moved tt sample 1 by 7.6 uV. Stopping inl
   50 ns earlier moved it by 0.00025 %, and offset at 12 clocks moved samples by up to
   42 uV, so both lengths stay.

Coincident tap edges
   The tap drives of the inl and offset patterns wrote their pulse times to seven digits,
   so edges of different taps that fall together reached ngspice up to 10 fs apart, and
   every such pair cut the step to 1 fs before it grew again. The 1000 transient took
   2,414 time points instead of 1,712. ``benches/make_taps.py`` now writes the times at
   full precision. With that, KLU and a 4 ns step limit, and the three inl patterns in one
   ngspice process, inl took about 34 % less CPU and offset 10 % less. Offset's samples
   moved by at most 0.05 uV and inl by at most 0.000002 % of full scale, at tt and
   ss_cold.

CPU of the whole run on a slower machine
   The plan's 180 CPU-minutes must hold on the slower of this machine's figures: fresh
   clones of the same code have taken from 94 to 181 CPU-minutes here, and the matrix load
   of one offset deck took 7.95 s and 5.71 s in two runs back to back. With 101
   CPU-minutes measured for commit 4e5f38e, that spread would carry the run to about 195.
   Four changes cut the work itself, none of them a sample, a corner or a clock of a bench (scratch runs at tt
   through ``signoff sim``, schematic netlist, extracted array):

   - The grounded extraction merges its parallel capacitors (Drawn array, "Coupling
     capacitance and the matrix"), which every bench of the analog core and the whole
     chain loads.
   - The whole-chain transients of the transfer bench run at reltol 1e-3. Their time
     points crowd at the clock edges of 32 flops and the control logic, and a 200 ns cut
     of the deck took 1,378 Newton iterations against 2,377 at reltol 1e-4. The chain
     process took 235 s of CPU against 388 s; the gain error read 0.094916 % against
     0.095104 %, track_pct 0.01249 % against 0.01251 %, and the bit counts stayed at zero.
     The edge run that gives every skew keeps reltol 1e-4 and trtol=1. The power deck
     keeps reltol 1e-4 too: at 1e-3 its figure read 0.834 mW against 0.831 mW and its VREF
     share 2.7 % high, and the row stands 2 % inside the plan's 0.85 mW.
   - The startup transient takes steps of up to 100 ns on its settled tail, where it held
     20 ns: the figure at tt moved from 5.981 to 5.988 us and the run took 27 s of wall
     time against 58 s. In the CI run of commit 35cbd5f ss_cold read 6.74 us against
     6.66 us in that of 4e5f38e, against the row's 50 us.
   - The kit's standard-cell library comes only into the decks that hold the control logic
     (power, the transfer chain, the range toggle), where the sign-off's header had put it
     into every deck. An edge run's netlist took 0.85 s to read with it and 0.55 s without,
     and the model bench alone starts 33 edge runs a corner.

   Bypass of unchanged devices (``.option bypass=1``) took 5 % off the chain and moved
   single edge-run skews by up to 0.23 ps, and a 1 ns step limit in the edge run took 11 %
   of its iterations and moved them by up to 0.18 ps; neither was kept.

   The CI run of commit 35cbd5f then took 88 CPU-minutes and 22 minutes of wall time on
   8 cores; scaled by 181 / 94 it would take 169. Transfer fell from 24.7 to 15.6 minutes,
   startup from 3.2 to 1.2, steps from 6.8 to 5.6, offset from 11.3 to 10.4 and inl from
   12.1 to 10.9; the model bench read 13.4 minutes against 11.8 and its fault 12.1
   against 12.2 with slightly less work, which is the machine's spread again.

Vectors lost across plots
   ngspice starts a new plot for every analysis, so a vector made after one ``op`` is gone
   after the next ``reset``. The levels testbench printed ``vzero`` only at the end and
   failed. Each value is now printed right after its own analysis, and the loop testbench
   writes the raw probe data of each run to a file and combines them in Python. A print
   in a loop names the plot too (``op3.level``), which the steps testbench first failed
   to read.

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

Crossings
   ``make crossings`` runs the loop, levels, startup, noise and edge benches at the
   corners of benches/crossings.toml, a configuration that includes the sign-off one and
   adds eight corners: slow and cold at 1.98 V (ss_cold_hv), fast and hot at 1.62 V
   (ff_hot_lv), the sf and fs models cold at 1.62 V and hot at 1.98 V, and the passives
   against the transistors (high resistors and capacitors at ff, 85 C and 1.98 V; low ones
   at ss, -20 C and 1.62 V). Every figure below is the worst over both ranges and, for
   the loop, its three levels (0, 16 and 32 taps high), on the extracted array with the
   OTA as it now stands (inject devices of 48 um). The rows tt, ss_cold and ff_hot come
   from the CI run of commit 917f305, the crossings from ``make crossings`` on the same
   commit; the loop gain is the lowest differential one at 10 Hz, and the output floor the
   lowest current of the four output devices at all-ones. No block stopped working and
   no row was missed at a crossing, so no crossing became a row of its own.

   =================  ======  ======  =========  =========  =======  =======  =======
   Corner             pm_cm   pm      loop gain  out floor  gain     startup  noise
                      (deg)   (deg)   (dB)       (uA)       (%)      (us)     (uV)
   =================  ======  ======  =========  =========  =======  =======  =======
   tt                 75.5    77.3    94.0       38.6       0.247    5.98     5.98
   ss_cold            78.0    82.0    94.7       39.1       0.611    6.66     6.04
   ff_hot             72.2    72.2    82.2       36.3       0.196    5.42     5.92
   ss_cold_hv         79.0    84.3    95.7       46.7       0.135    6.60     6.03
   ff_hot_lv          71.4    70.6    80.6       33.2       0.522    5.39     5.93
   sf_cold            75.5    77.7    93.9       37.3       0.359    6.34     5.93
   sf_hot             75.0    77.2    92.1       41.8       0.167    6.06     5.92
   fs_cold            75.7    76.9    93.8       35.1       0.655    5.89     6.09
   fs_hot             75.5    76.6    73.3       38.1       0.170    6.36     6.08
   ff_passive_high    77.6    80.7    82.4       36.9       0.147    6.29     6.16
   ss_passive_low     72.6    72.9    94.4       38.4       0.813    5.91     5.81
   =================  ======  ======  =========  =========  =======  =======  =======

   Before the CMFB change the worst common-mode margin was 60.6 degrees (ss_passive_low,
   range A). The edge run gave the skew below in ps (positive when the data's falling
   transitions reach the elements later than its rising ones), with no bit error at any
   corner. The spread is the largest scatter of single transitions, a measure of the
   numerical noise.

   =================  ======  ======  ======  ======  ============
   Corner             skew    1010    1100    spread  common delay
   =================  ======  ======  ======  ======  ============
   tt                 -0.18   -0.24   -0.11   0.19    9.36 ns
   ss_cold            +0.24   -0.56   +1.05   2.08    10.59 ns
   ff_hot             -0.17   -0.15   -0.19   0.46    8.19 ns
   ss_cold_hv         -0.30   -0.55   -0.05   0.86    10.43 ns
   ff_hot_lv          -0.05   -0.12   +0.03   0.04    8.27 ns
   sf_cold            -0.17   -0.27   -0.07   0.15    9.29 ns
   sf_hot             -0.26   -0.43   -0.10   0.21    9.57 ns
   fs_cold            -0.10   +0.15   -0.36   0.41    9.27 ns
   fs_hot             -0.21   -0.30   -0.12   0.84    9.59 ns
   ff_passive_high    -0.69   -0.95   -0.42   1.87    11.31 ns
   ss_passive_low     -0.01   -0.29   +0.27   1.58    7.71 ns
   =================  ======  ======  ======  ======  ============

   The common delay is the mean of the 1010 and 1100 stretches' printed delays. Inl,
   offset and power were not run at the crossings.

Range change in the whole chain
   ``make range-toggle`` (``benches/range_toggle.py`` under ``benches/outside.toml``, on
   commit a4f37c7's circuits, tt, extracted array) runs the whole chain for 176 clocks
   with the modulator's stream at the peak of a -3 dBFS tone, the control logic preset to
   play in range A, and RANGE raised a quarter period after clock 16. The output stood at
   0.445 V differential before the change. The switch moved at clock 82.5, 66 clocks
   after RANGE rose, with the muted output at 10 mV, and the output moved by 8 mV within
   120 ns of it. The largest change of the differential output in any 120 ns window was
   43 mV, at clock 44 on the muted ramp down, against about 0.34 V (0.17 V on each output)
   that the design review's R9 gives for an unmuted change. The output common mode stayed
   within 9.8 mV. Play resumed at clock 146, and the output was still climbing toward
   range B's level (0.068 V over the last 12 clocks) when the run ended. The run took
   2,038 s of CPU and 1.6 GB.

SNDR against amplitude
   ``make sndr-sweep`` ran the model with the parameters of the model bench at ss_cold,
   the corner of the lowest SNDR, from the CI run of commit 35cbd5f
   (``doc/sndr_amplitude.csv``, plotted in the datasheet). SNDR rises 5 dB for every 5 dB
   of amplitude from -80 dBFS (17.8 dB) to -10 dBFS (88.5 dB), reaches 92.3 dB at
   -5 dBFS and falls to 39.5 dB at 0 dBFS, where the modulator's input passes its 0.8
   clip and the modulator itself breaks down. The sweep took 99 s of CPU.
