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

Every figure below comes from the schematic with estimated wire loads (no layout is drawn yet), from the CI run of `signoff run signoff/sendal_taps.toml` in a fresh clone. Each cell is the worst value at that corner, over both ranges, the three loop levels or the mismatch samples where the row has them.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_typ / function | transfer | at most 3 % | 0.122 % | 0.140 % | 0.126 % |
| power (tt only) | power | at most 1.0 mW | 0.731 mW |  |  |
| offset, 10 samples | offset | at most 10 mV | 2.24 mV | 2.27 mV | 2.21 mV |
| steps, 10 samples | steps | at most 1 % | 0.48 % | 0.48 % | 0.48 % |
| gain, both ranges | levels | at most 3 % | 0.252 % | 0.620 % | 0.200 % |
| inl, both ranges | inl | at most 0.02 % | 0.00021 % | 0.00027 % | 0.00005 % |
| pm, three levels, both ranges | loop | at least 60 deg | 79.2 deg | 83.8 deg | 74.0 deg |
| pm_cm, three levels, both ranges | loop | at least 60 deg | 66.3 deg | 70.2 deg | 62.6 deg |
| startup | startup | at most 50 us | 5.2 us | 6.2 us | 4.0 us |
| noise, 85 C | noise | at most 10 uV | 5.98 uV | 6.04 uV | 5.91 uV |

The transfer bench also printed 0 bit errors at stage 32 at every corner, and a 1010 against 1100 difference of 0.02 uV at tt, 0.04 uV at ss_cold and 0.01 uV at ff_hot (both unjudged). With the idle stream at tt the shift register takes 0.107 mW of the 0.729 mW (range A) and 0.731 mW (range B). At ff_hot in range A the low-frequency loop gain is 82.3 dB at all-zeros and all-ones, and the high output's NMOS keeps 36.3 uA at all-ones.

The rows sndr, model_track, the logic rows and the flow rows have no bench yet and stand in `signoff/pending`, with the model, sendal_taps_ctrl, the drawn array and three planted faults. The steps and offset rows are judged here on the schematic array, while the specification asks for the extracted array, which comes with the layout.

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
| circuits/sendal_taps_array.spice | 64 VREF drivers and 64 elements of 60 unit resistors, dummies, VREF decoupling (written by circuits/make_array.py) |
| circuits/sendal_taps_ota.spice | LVT input pair, folded cascode, class-AB output with floating control, Miller compensation, resistive CMFB, VREF/2 divider |
| circuits/sendal_taps_feedback.spice | Rf of 6 kOhm plus 2 kOhm per side from the element's unit, range switch, Cf of 60 pF (written by circuits/make_feedback.py) |
| circuits/sendal_taps_bias.spice | cascode NMOS mirror from IBIAS, PMOS cascode mirrors, EN gating |
| circuits/sendal_taps.spice | top level |

## Tools

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off command of this workplace. `signoff` runs every testbench of `signoff/sendal_taps.toml` at the corners of the specification table and judges each figure. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, a run ends with `SIGNOFF OPEN`.

## Commands

Both commands set up the Python environment in `build/venv` on a fresh machine.

- `make run` runs the main job: the whole chain at typical, printing the gain error, the bit errors at stage 32 and the 1010 against 1100 difference.
- `make test` passes the tests: pytest on the measurement code, then `signoff run signoff/sendal_taps.toml`. This is the command that `.ci/run` calls.

`make cases` writes the generated inputs again (streams, tap drives, array and feedback netlists), and `make time-chain` times one 2 us whole-chain transient.

## Run time

One 2 us whole-chain transient at tt, reltol 1e-4, idle stream, with KLU and a 1 ns step limit (`make time-chain`, schematic) took 459 s of CPU. Other simulations were running on the machine at the time. A Sparse-solver run of the same length with a 1010 stream took 395 s. At that rate the 20 us of whole-chain transient per corner that the plan allowed for would take over an hour, so the transfer bench runs five whole-chain transients of 48 clocks in parallel, each with the shift register preset to the 32 bits before it (doc/design_notes.rst).

One whole CI run on 8 cores (`.ci/run` in a fresh clone, ending in SIGNOFF OPEN with every failed row on the pending list) took 5418 s, about 90 minutes, against the 30 minutes that the plan aimed at. The five whole-chain transients of the transfer bench took 22 to 25 minutes of CPU each, and each mismatch sample of the steps bench 5 to 8 minutes.

## Documents

- doc/design_review.rst: the review findings and the run that covers each.
- doc/design_notes.rst: the design failures met, with cause and fix.
- signoff/pending: every row not yet met and every part not yet built.
