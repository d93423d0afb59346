# sendal-taps

sendal-taps is a semi-digital FIR reconstruction DAC for the audio output of a hearing-aid and earbud chip, on SKY130 at 1.8 V. A one-bit delta-sigma stream at 24.576 MHz enters a 32-stage shift register. Every stage drives two complementary inverters powered from VREF, and each inverter drives one res_high_po element of 480 kOhm into one of two summing nodes. A fully differential two-stage Miller OTA holds both summing nodes at VREF/2 and turns the summed element currents into a differential voltage across Rf parallel Cf. The 32 equal taps form a moving-average FIR with nulls at multiples of 768 kHz, and the feedback pole removes most of what the FIR leaves. Every bit passes through every element, so element mismatch reshapes the FIR response but adds no harmonics.

```
            VDD domain                          VREF domain                  VDD domain
 DIN ─►┌──────────────────┐ Q[k] ┌─────────────────────────┐ SUMP ┌────────────────────┐
       │ shift register   ├─────►│ 64 drivers + 64 elements├─────►│ OTA, two stages,   ├─► OUTP
 CLK ─►│ 32 TG M-S flops  │ QB[k]│ (res_high_po, 480 kΩ)   ├─────►│ resistive CMFB     ├─► OUTN
       └──────────────────┘      └─────────────────────────┘ SUMN └──┬──────────────┬──┘
                                                       feedback: Rf ∥ Cf per side, range switch
 IBIAS ─► cascode bias mirror ─► OTA and CMFB      EN ─► bias on/off      RANGE ─► switch
```

## Results

Every figure below comes from the CI run of `.ci/run` in a fresh clone (commit bf1938e; the runs of commits 917f305 and 622ee8f before it, with the same circuits, gave the same figures), and each cell is the worst value at that corner, over both ranges, the three loop levels or the ten mismatch samples where the row has them. The netlist column says what was simulated:

- extracted array: the drawn element array as extracted by Magic (capacitance only) with every coupling capacitor between two signal nets split into two capacitors to VSS (see doc/design_notes.rst), and the OTA, feedback, bias and shift register as schematics with estimated wire loads;
- array alone: Magic's extraction of the drawn array as it is, in `signoff/sendal_taps_array.toml`.

| Row | Bench | Netlist | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| function_typ | transfer | extracted array | at most 3 % | 0.128 % |  |  |
| function | transfer | extracted array | at most 3 % | 0.128 % | 0.148 % | 0.130 % |
| power (tt only) | power | extracted array | at most 1.0 mW | 0.756 mW |  |  |
| offset, 10 samples | offset | extracted array | at most 10 mV | 2.54 mV | 2.55 mV | 2.53 mV |
| steps, 10 samples | steps | extracted array | at most 1 % | 0.406 % | 0.409 % | 0.404 % |
| element_steps, 10 samples | elements | array alone | at most 1 % | 0.406 % | 0.409 % | 0.404 % |
| gain, both ranges | levels | extracted array | at most 3 % | 0.247 % | 0.611 % | 0.196 % |
| inl, both ranges | inl | extracted array | at most 0.02 % | 0.0022 % | 0.0027 % | 0.0016 % |
| pm, three levels, both ranges | loop | extracted array | at least 60 deg | 77.3 deg | 82.0 deg | 72.2 deg |
| pm_cm, three levels, both ranges | loop | extracted array | at least 60 deg | 75.5 deg | 78.0 deg | 72.2 deg |
| startup | startup | extracted array | at most 50 us | 5.98 us | 6.66 us | 5.42 us |
| noise, 85 C | noise | extracted array | at most 10 uV | 5.98 uV | 6.04 uV | 5.92 uV |

The edge run of the transfer bench printed a data-direction skew of -0.18 ps at tt, +0.25 ps at ss_cold and -0.17 ps at ff_hot (unjudged), with no bit error at stage 32 or in the edge run at any corner. With the idle stream at tt the shift register takes 0.111 mW and VREF 0.081 mW of the 0.756 mW in each range. Both planted faults were caught: one Rf unit left out fails the gain row, and one array unit shorted fails LVS.

The rows sndr, model_track, the logic rows and the flow rows have no bench yet and stand in `signoff/pending`, with the model, sendal_taps_ctrl and two planted faults.

## Layout

![element array](doc/sendal_taps_array.png)

The element array and its 64 drivers are drawn by `layout/sendal_taps_array.py` (plain klayout.db rectangles on the kit's layers) into `build/layout/sendal_taps_array.gds`. The array is 149 um by 412 um. Each element is two columns of 30 units, at equal distances either side of the centre line, so all 64 elements share one centroid. A tap's n and p columns stand side by side, two dummy columns stand at each end and a dummy unit caps every column. The halves of each element are joined over the top on met2, SUMP and SUMN run along the bottom above the driver row, the drivers' PMOS share one n-well on VREF, and four MIM capacitors of 50 um by 50 um decouple VREF over the array. `signoff/sendal_taps_array.toml` holds it to zero DRC errors in KLayout's deck and in Magic's full rules, to an LVS match with `circuits/sendal_taps_array.spice`, and to the element_steps row on its extraction.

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

The control logic (EN and RANGE synchronisers, mute multiplexer) is not built yet, so EN and RANGE drive the bias and the range switch directly.

## Blocks

| File | Contents |
|---|---|
| circuits/sendal_taps_ff.spice | static transmission-gate master-slave flop built as two identical halves on one pair of local clocks, D to Q and DB to QB |
| circuits/sendal_taps_shift.spice | 32 flops, DIN inverter, clock buffer; the clock line enters at stage 32 |
| circuits/sendal_taps_array.spice | 64 VREF drivers and 64 elements of 60 unit resistors, dummies, VREF decoupling, as drawn (written by circuits/make_array.py) |
| layout/sendal_taps_array.py | the drawn array, written as GDS under build/layout with its picture in doc/ |
| layout/ground_coupling.py | the array's extraction for the core and whole-chain benches, coupling capacitors split to VSS |
| circuits/sendal_taps_ota.spice | LVT input pair, folded cascode, class-AB output with floating control, Miller compensation, resistive CMFB, VREF/2 divider |
| circuits/sendal_taps_feedback.spice | Rf of 6 kOhm plus 2 kOhm per side from the element's unit, range switch, Cf of 60 pF (written by circuits/make_feedback.py) |
| circuits/sendal_taps_bias.spice | cascode NMOS mirror from IBIAS, PMOS cascode mirrors, EN gating |
| circuits/sendal_taps.spice | top level |

## Tools

The project needs ngspice 45, Magic, Netgen and KLayout with the SKY130 PDK under `$PDK_ROOT`, Python 3 with venv (numpy, scipy, matplotlib, pytest and klayout come from PyPI into `build/venv`), and `signoff`, the sign-off command of this workplace. `signoff` runs every testbench of the configurations in `signoff/` at the corners of the specification table and judges each figure: `signoff/sendal_taps.toml` (kind models) for the whole IP and `signoff/sendal_taps_array.toml` (kind analog) for the drawn array. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, a run ends with `SIGNOFF OPEN`.

## Commands

Every command sets up the Python environment in `build/venv` on a fresh machine.

- `make run` runs the main job: the whole chain at typical, printing the gain error, the bit errors at stage 32 and the edge run's skew.
- `make test` passes the tests: pytest on the measurement code, then the layout, its extraction and `signoff run` on each configuration in `signoff/`. This is the command that `.ci/run` calls.
- `make layout` draws the array, and `make extract` extracts it and writes the netlist that the core and whole-chain benches simulate.
- `make crossings` runs the loop, levels, startup, noise and edge benches at the crossings of `benches/crossings.toml`, outside sign-off (results in doc/design_notes.rst).

`make cases` writes the generated inputs again (streams, tap drives, array and feedback netlists), and `make time-chain` times one 2 us whole-chain transient on the schematic.

## CI time

`.ci/run` prints the wall, user and system time of `make test` and, from `benches/run_times.py`, the minutes of every bench, read from the file times of its run folders (each run is one single-threaded ngspice process, or a command bench that runs its decks one after another). The figures of the run named under Results, on this machine's 8 cores:

| Bench | Runs | Minutes |
|---|---|---|
| transfer (2 whole-chain decks and the edge run per corner) | 3 | 32.9 |
| power | 2 | 8.0 |
| steps | 30 | 14.1 |
| offset | 30 | 25.8 |
| inl | 6 | 35.1 |
| loop | 6 | 6.1 |
| levels, noise, startup | 12 | 8.9 |
| gain fault (levels at every corner, both ranges) | 6 | 1.0 |
| elements | 30 | 6.6 |
| netlists, set-up of the fault runs, extraction, DRC, LVS and the layout fault | | 1.2 |
| all runs | 135 | 139.7 |

`make test` took 1,144 s of wall time (19 minutes) and 8,352 s of CPU, user plus system (139 minutes), against the plan's budget of 30 minutes on 8 cores and 180 CPU-minutes. The same simulations varied from run to run on this machine: commit 917f305 took 125 CPU-minutes and commit 622ee8f 106, with the same benches but for the shared sweep deck. In this run inl (share 20), offset (20), steps (10) and transfer (30) are over their shares of the plan, by 15, 6, 4 and 3 minutes, and the whole run is 41 CPU-minutes inside the total.

On 2 cores (`taskset -c 0,1 bash .ci/run` in a fresh clone of commit 917f305, whose benches differ from bf1938e only in sharing one sweep deck, which gave the levels and inl static decks KLU, in two helpers and in a comment, with CI=true and an empty HOME), `make test` took 2,362 s of wall time (39 minutes) and 4,637 s of CPU, user plus system (77 minutes), inside CI's 120-minute stop; the bench minutes summed to 77.7, with inl 17.9, transfer 20.4, offset 11.7 and steps 7.4. Each run took less CPU with two at a time than with eight: 77 against 125 CPU-minutes in all for that commit on 8 cores.

What keeps it there (doc/design_notes.rst): every bench of the analog core first solves a starting guess, the amplifier with the array's Thevenin equivalent, and starts its own decks from nodesets on the amplifier's nets, so an operating point takes about 12 Newton iterations instead of 1,100 to 1,350 through gmin stepping; the thermometer levels of steps, levels, elements and inl come from one swept source, so 33 levels are one dc analysis; whole-chain and pattern transients step at most 2 ns between edges (the edge run keeps 0.5 ns); command benches run their decks one at a time, and no ngspice process passed 1.3 GB.

## Documents

- doc/design_review.rst: the review findings and the run that covers each.
- doc/design_notes.rst: the design failures met, with cause and fix.
- signoff/pending: every row not yet met and every part not yet built.
