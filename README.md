# sendal-taps

sendal-taps is a semi-digital FIR reconstruction DAC for the audio output of a hearing-aid and earbud chip, on SKY130 at 1.8 V. A one-bit delta-sigma stream at 24.576 MHz enters a 32-stage shift register. Every stage drives two complementary inverters powered from VREF, and each inverter drives one res_high_po element of 480 kOhm into one of two summing nodes. A fully differential two-stage Miller OTA holds both summing nodes at VREF/2 and turns the summed element currents into a differential voltage across Rf parallel Cf. The 32 equal taps form a moving-average FIR with nulls at multiples of 768 kHz, and the feedback pole removes most of what the FIR leaves. Every bit passes through every element, so element mismatch reshapes the FIR response but adds no harmonics.

```
                  VDD domain                          VREF domain                  VDD domain
 DIN ─►┌──────┐ D1 ┌──────────────────┐ Q[k] ┌─────────────────────────┐ SUMP ┌────────────────────┐
 CLK ─►│ ctrl ├───►│ shift register   ├─────►│ 64 drivers + 64 elements├─────►│ OTA, two stages,   ├─► OUTP
 EN  ─►│      │    │ 32 TG M-S flops  │ QB[k]│ (res_high_po, 480 kΩ)   ├─────►│ resistive CMFB     ├─► OUTN
 RANGE►└┬────┬┘    └──────────────────┘      └─────────────────────────┘ SUMN └──┬──────────────┬──┘
        │    └ RANGE_B ─► range switch                            feedback: Rf ∥ Cf per side
        └ BIAS_EN ─► cascode bias mirror, OTA and CMFB   ◄─ IBIAS
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

Every figure below comes from the CI run of `.ci/run` in a fresh clone of commit 35cbd5f, which ended in `SIGNOFF PASS` for both configurations, and each cell is the worst value at that corner, over both ranges, the three loop levels or the ten mismatch samples where the row has them. The netlist column says what was simulated:

- extracted array: the drawn element array as extracted by Magic (capacitance only) with every coupling capacitor between two signal nets split into two capacitors to VSS and the capacitors then in parallel merged (see doc/design_notes.rst), and the OTA, feedback, bias and shift register as schematics with estimated wire loads;
- array alone: Magic's extraction of the drawn array as it is, in `signoff/sendal_taps_array.toml`;
- model: the real-number model (`model/sendal_taps_model.sv`, Verilator) with the parameters that the model bench, or for model_track the transfer bench, takes from its own transistor runs at that corner;
- RTL and gates: sendal_taps_ctrl in Icarus, as RTL and as its netlist of sky130_fd_sc_hd cells; the stock flow: OpenROAD's flow on sky130hd.

Whole-chain decks hold the control logic as the kit's standard cells.

| Row | Bench | Netlist | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| function_typ | transfer | extracted array | at most 3 % | 0.095 % |  |  |
| function | transfer | extracted array | at most 3 % | 0.095 % | 0.113 % | 0.096 % |
| power, zero-input stream (tt only) | power | extracted array | at most 1.0 mW | 0.831 mW |  |  |
| offset, 10 samples | offset | extracted array | at most 10 mV | 2.33 mV | 2.32 mV | 2.35 mV |
| steps, 10 samples | steps | extracted array | at most 1 % | 0.363 % | 0.366 % | 0.362 % |
| element_steps, 10 samples | elements | array alone | at most 1 % | 0.363 % | 0.366 % | 0.361 % |
| gain, both ranges | levels | extracted array | at most 3 % | 0.281 % | 0.647 % | 0.230 % |
| inl, both ranges | inl | extracted array | at most 0.02 % | 0.0022 % | 0.0027 % | 0.0016 % |
| pm, three levels, both ranges | loop | extracted array | at least 60 deg | 77.3 deg | 82.0 deg | 72.2 deg |
| pm_cm, three levels, both ranges | loop | extracted array | at least 60 deg | 75.5 deg | 78.0 deg | 72.2 deg |
| startup | startup | extracted array | at most 50 us | 5.99 us | 6.74 us | 5.43 us |
| noise, 85 C | noise | extracted array | at most 10 uV | 5.98 uV | 6.04 uV | 5.92 uV |
| sndr, -3 dBFS, range A | model | model | at least 86 dB | 94.32 dB | 92.89 dB | 94.16 dB |
| model_track | transfer | model against extracted array | at most 0.1 % | 0.0125 % | 0.0108 % | 0.0146 % |
| sndr_stretch (stretch) | model | model | at least 92 dB | 94.32 dB | 92.89 dB | 94.16 dB |
| oob, range A (stretch) | model | model | at least 25 dB | 33.15 dB | 34.64 dB | 31.45 dB |
| logic_bench | logic | RTL and gates | 0 failures | 0 |  |  |
| logic_reset | logic | RTL and gates | 0 unknown outputs | 0 |  |  |
| flow_setup (slow corner) | flow | the stock flow | at least 0 ns | 8.48 ns |  |  |
| flow_hold (fast corner) | flow | the stock flow | at least 0 ns | 0.152 ns |  |  |
| flow_violations | flow | the stock flow | 0 | 0 |  |  |

The model bench runs the edge run (tap 16's flop fed by a flop, its drivers and elements cut from the extracted array) at nominal and over 32 mismatch samples (seeds 1 to 32) at every corner, and takes the data-direction skew Delta as the prediction bound of the 32-tap mean, `|mean| + 3 sigma sqrt(1/32 + 1/N)`:

| Corner | nominal | mean (standard error) | sigma | kurtosis | Delta | SNDR |
|---|---|---|---|---|---|---|
| tt | -0.06 ps | +0.53 ps (0.39) | 2.23 ps | 3.95 | 2.20 ps | 94.32 dB |
| ss_cold | +0.09 ps | +1.07 ps (0.82) | 4.62 ps | 3.65 | 4.53 ps | 92.89 dB |
| ff_hot | +0.04 ps | +0.34 ps (0.24) | 1.37 ps | 3.61 | 1.36 ps | 94.16 dB |

At ss_cold Delta is 4.53 ps, 0.03 ps over the plan's budget of 4.5 ps, which assumes a small mean: sigma (4.62 ps) is inside the plan's 5.5 ps, the samples' mean is +1.07 ps with a standard error of 0.82 ps, and sndr_stretch holds with 0.89 dB to spare. The flop and drivers as landed before this sizing read sigma 10.5, 23.0 and 6.2 ps on the same 32 samples, Delta 24.5 ps at ss_cold and 81.2 dB (design notes, "Edge skew under mismatch", with the sensitivity run and every attempt). The model's HD3 at 0 dBFS near 6.7 kHz was within 1.32 dB of the transistors' at every corner (1.32, 0.22 and 0.88 dB). The transfer bench's nominal edge run printed -0.06, +0.09 and +0.04 ps (unjudged), with no bit error at stage 32, stage 1 or in the edge run at any corner, and stage 1 followed DIN from the first clock with the bias enable high. With the zero-input stream at tt the shift register takes 0.178 mW and VREF 0.083 mW of the 0.831 mW. All four planted faults were caught: one Rf unit left out fails the gain row, one array unit shorted fails LVS, the QB output NMOS of the flop at half width fails sndr (Delta 50.2, 66.4 and 39.7 ps, SNDR 75.0, 72.6 and 77.1 dB), and a RANGE synchroniser stage left out fails logic_bench.

`signoff/pending` holds the specification's row for the drawn shift register alone (shifting, kind analog) and the drawn register itself, neither built yet. No configuration in `signoff/` judges that row yet, so the runs of the two configurations are not affected by it.

## Layout

![element array](doc/sendal_taps_array.png)

The element array and its 64 drivers are drawn by `layout/sendal_taps_array.py` (plain klayout.db rectangles on the kit's layers) into `build/layout/sendal_taps_array.gds`. The array is 149 um by 413 um. Each element is two columns of 30 units, at equal distances either side of the centre line, so all 64 elements share one centroid. A tap's n and p columns stand side by side, two dummy columns stand at each end and a dummy unit caps every column. The halves of each element are joined over the top on met2, SUMP and SUMN run along the bottom above the driver row, the drivers' PMOS share one n-well on VREF, and four MIM capacitors of 50 um by 50 um decouple VREF over the array. `signoff/sendal_taps_array.toml` holds it to zero DRC errors in KLayout's deck and in Magic's full rules, to an LVS match with `circuits/sendal_taps_array.spice`, and to the element_steps row on its extraction. KLayout's deck has no rule for the kit's nsd.5a and psd.5a, the 0.125 um enclosure of diffusion and tap by nsdm and psdm; the script draws each implant at least that far past the diffusion and tap it covers.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | core, logic, OTA |
| VREF | supply input | 1.2 V | driver supply and common-mode reference (VREF/2 is made on chip) |
| IBIAS | input | 10 uA into the pin | master bias current |
| DIN | input | VDD logic | one-bit stream, launched on the falling CLK edge and taken on the rising one |
| CLK | input | VDD logic, 24.576 MHz | shift-register clock |
| EN | input | VDD logic | high turns the bias and the OTA on; must stay low until VDD is valid |
| RANGE | input | VDD logic | low selects range A (1.28 Vpp differential), high range B (0.32 Vpp) |
| OUTP, OUTN | output | 0.6 V common mode | each loaded by 10 kOhm parallel 20 pF to VSS |

EN low resets the control logic at once and turns the bias off with no clock; its release and every RANGE change are synchronised, and stage 1 gets an idle pattern during start-up and around a range change (doc/datasheet.rst).

## Blocks

| File | Contents |
|---|---|
| circuits/sendal_taps_ff.spice | static transmission-gate master-slave flop built as two identical halves on one pair of local clocks, D to Q and DB to QB, its slave path sized for the edge skew under mismatch |
| circuits/sendal_taps_shift.spice | 32 flops, DIN inverter, clock buffer; the clock line enters at stage 32 |
| circuits/sendal_taps_array.spice | 64 VREF drivers and 64 elements of 60 unit resistors, dummies, VREF decoupling, as drawn (written by circuits/make_array.py) |
| layout/sendal_taps_array.py | the drawn array, written as GDS under build/layout with its picture in doc/ |
| layout/ground_coupling.py | the array's extraction for the core and whole-chain benches, coupling capacitors split to VSS |
| circuits/sendal_taps_ota.spice | LVT input pair, folded cascode, class-AB output with floating control, Miller compensation, resistive CMFB, VREF/2 divider |
| circuits/sendal_taps_feedback.spice | Rf of 6 kOhm plus 2 kOhm per side from the element's unit, range switch, Cf of 60 pF (written by circuits/make_feedback.py) |
| circuits/sendal_taps_bias.spice | cascode NMOS mirror from IBIAS, PMOS cascode mirrors, EN gating |
| rtl/sendal_taps_ctrl.sv | control logic: EN and RANGE synchronisers, idle count, mute multiplexer |
| circuits/sendal_taps_ctrl.spice | the control logic as sky130_fd_sc_hd cells (written by flow/make_ctrl.py with Yosys) |
| flow/ | the control logic through the stock OpenROAD flow on sky130hd (flow/run_flow.py) |
| model/sendal_taps_model.sv | real-number model, solved exactly once per clock period, with its testbench and nominal parameters |
| circuits/sendal_taps.spice | top level |

## Tools

The project needs ngspice 45, Magic, Netgen, KLayout, Yosys, Icarus Verilog, Verilator and OpenROAD's flow (`$FLOW_HOME`) with the SKY130 PDK under `$PDK_ROOT`, Python 3 with venv (numpy, scipy, matplotlib, pytest, docutils and klayout come from PyPI into `build/venv`), and `signoff`, the sign-off command of this workplace. `signoff` runs every testbench of the configurations in `signoff/` at the corners of the specification table and judges each figure: `signoff/sendal_taps.toml` (kind models) for the whole IP and `signoff/sendal_taps_array.toml` (kind analog) for the drawn array. Only a run whose last line is `SIGNOFF PASS` is signed off. A run whose only failures are rows listed in `signoff/pending` ends with `SIGNOFF OPEN`.

## Commands

Every command sets up the Python environment in `build/venv` on a fresh machine.

- `make run` runs the main job: the whole chain at typical, printing the gain error, the bit errors at stage 32 and the edge run's skew.
- `make test` passes the tests: pytest on the measurement code, then the layout, its extraction and `signoff run` on each configuration in `signoff/`. This is the command that `.ci/run` calls.
- `make layout` draws the array, and `make extract` extracts it and writes the netlist that the core and whole-chain benches simulate.
- `make crossings` runs the loop, levels, startup, noise and edge benches at the crossings of `benches/crossings.toml`, outside sign-off (results in doc/design_notes.rst).
- `make sensitivity` moves the threshold of every transistor in one tap's flop and drivers by its own mismatch sigma at ss_cold and ranks the devices by their share of the edge skew's spread (results in doc/design_notes.rst).

- `make range-toggle` runs the whole chain at tt with RANGE raised at a -3 dBFS peak, `make sndr-sweep` the model's SNDR from -80 to 0 dBFS with the parameters of CI's model bench at ss_cold, and `make datasheet` writes the datasheet's plots from CI's run folders (results in doc/design_notes.rst and doc/datasheet.rst).

`make cases` writes the generated inputs again (streams, tap drives, array, feedback and control logic netlists), and `make time-chain` times one 2 us whole-chain transient on the schematic.

## CI time

`.ci/run` prints the wall, user and system time of `make test` and, from `benches/run_times.py`, the minutes of every bench, read from the file times of its run folders (each run is one single-threaded ngspice process, or a command bench that runs its decks one after another). A planted fault's own folder spans the runs of its patched copy, so only folders with no run below them are counted (the CI run of 35cbd5f still counted the three fault folders, 8.5 minutes twice over). The figures below are from the last CI run, of commit 813e2c3, in a fresh clone on this machine's 8 cores, with CI=true and an empty HOME. Its benches, circuits and configurations are those of f958e4f, with the locked table of the drawn shift register added, which no configuration runs yet, and the array's n-tap implant drawn 0.025 um further past each end of the tap; the worst figure of every row in its reports equals the one under Results:

| Bench | Runs | Minutes |
|---|---|---|
| transfer (2 whole-chain runs in one process, the edge run, the core deck and the model per corner) | 3 | 14.7 |
| power | 2 | 6.2 |
| steps | 30 | 5.5 |
| offset | 30 | 9.5 |
| inl | 6 | 10.4 |
| loop | 6 | 2.2 |
| levels, noise, startup | 12 | 2.0 |
| model (edge runs with 32 samples, core, noise, sine transients, model runs) | 3 | 10.5 |
| logic and flow | 2 | 1.1 |
| elements | 30 | 3.8 |
| faults: gain (levels), flop (model bench at every corner), logic | 10 | 11.2 |
| netlists, extraction, DRC, LVS and the layout fault | 7 | 0.4 |
| all runs | 141 | 77.4 |

`make test` took 1,144 s of wall time (19 minutes) and 4,759 s of CPU, user plus system (79 minutes), inside the plan's budget of 30 minutes on 8 cores and 180 CPU-minutes. The same benches took 100 CPU-minutes and 1,429 s in the CI run of b31dd65, 84 CPU-minutes and 1,260 s in that of f958e4f, and 88 CPU-minutes in that of 35cbd5f; runs on this machine spread widely: the same commit 43ec5ff took 94 CPU-minutes in one fresh clone where commit 91bfc5a, with identical figures, had taken 181 in another. Scaled by that spread (181 / 94), this run would come to 153 CPU-minutes, inside the budget of 180, but the run of b31dd65, with the same benches, came to 192, that of f958e4f to 162 and that of 35cbd5f to 169: on the slower figure the budget is not shown to hold for every run. The cuts since 4e5f38e (design notes, "CPU of the whole run on a slower machine"): the grounded extraction's parallel capacitors merged, the transfer bench's whole-chain transients at reltol 1e-3 (the edge run and the power deck keep 1e-4), steps of up to 100 ns on the startup transient's settled tail, and the kit's standard-cell library only in the decks that hold the control logic. No sample, corner or clock of a bench was dropped.

The run on 2 cores was made on commit 4a25a53, which adds the fix of `benches/run_times.py` to 35cbd5f: `taskset -c 0,1 bash .ci/run` in a fresh clone, with CI=true and an empty HOME, ended in `SIGNOFF PASS` for both configurations, and `make test` took 3,097 s of wall time (52 minutes) and 5,210 s of CPU (87 minutes), inside CI's 120-minute stop; the whole `.ci/run`, set-up included, took 52 minutes. On 2 cores signoff runs more workers than cores at times, so the bench minutes from file times read high there (the flop fault's 20.5 minutes against 12.1 on 8 cores), and the CPU total is the figure to compare.

What keeps the run short (doc/design_notes.rst): every bench of the analog core first solves a starting guess, the amplifier with the array's Thevenin equivalent, and starts its own decks from nodesets on the amplifier's nets, so an operating point takes about 12 Newton iterations instead of 1,100 to 1,350 through gmin stepping; the whole-chain decks start their preset switches closed, so their operating point converges in about 66 iterations instead of 1,336 through gmin stepping; the thermometer levels of steps, levels, elements and inl come from one swept source, so 33 levels are one dc analysis; the two whole-chain runs of transfer and the three pattern transients of inl each share one ngspice process, with `alter` on their sources; the pattern transients of inl and offset use KLU and step at most 4 ns between the taps' edges, and whole-chain transients at most 2 ns (the edge run keeps 0.5 ns on one tap's cut of the array); command benches run their decks one at a time. Whole-chain decks peak at 1.6 GB since the control logic's cells joined them, past the plan's 1.5 GB (design notes); every other ngspice process of the command benches stayed under 0.4 GB. The power decks run under signoff, which does not record their memory, and their operating point still goes through gmin stepping, because the deck has no nodesets.

## Documents

- doc/datasheet.rst: the datasheet, with its plots.
- doc/design_review.rst: the review findings and the run that covers each.
- doc/design_notes.rst: the design failures met, with cause and fix.
- signoff/pending: every row not yet met and every part not yet built.
