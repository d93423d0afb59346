steps: analog core through the 33 thermometer patterns, one mismatch sample
.param range_b=0 ones=0
.param MC_MM_SWITCH=1

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
ven en 0 {vdd}
vrange range 0 {vdd*range_b}

.include core.inc
.include tests/cases/taps_static.inc

.control
let k = 0
while k <= 32
  alterparam ones = $&k
  reset
  op
  let level = v(outp) - v(outn)
  print k level
  let k = k + 1
end
.endc
.end
