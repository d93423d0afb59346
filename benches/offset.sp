offset: analog core with the idle pattern 1010, one mismatch sample
.param range_b=0
.param MC_MM_SWITCH=1

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
ven en 0 {vdd}
vrange range 0 {vdd*range_b}

.include core.inc
.include tests/cases/taps_1010.inc

.control
save v(outp) v(outn)
tran 0.5n 652n
let vdiff = v(outp) - v(outn)
wrdata offset_wave.txt vdiff
.endc
.end
