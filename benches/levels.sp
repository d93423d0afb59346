levels: analog core at all-zeros and all-ones
.param range_b=0 ones=0

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
ven en 0 {vdd}
vrange range 0 {vdd*range_b}

.include core.inc
.include tests/cases/taps_static.inc

.control
op
let vzero = v(outp) - v(outn)
print vzero
alterparam ones = 32
reset
op
let vone = v(outp) - v(outn)
print vone
.endc
.end
