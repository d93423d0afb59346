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

* KLU takes the 33 operating points of the extracted array about a third faster than Sparse.
.option klu

.control
* Taps turn high one at a time by altering their drive resistors, so the core is
* parsed once for all 33 operating points.
op
let level = v(outp) - v(outn)
print level
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  alter rh$tap = 1k
  alter rl$tap = 1e12
  alter rhb$tap = 1e12
  alter rlb$tap = 1k
  op
  let level = v(outp) - v(outn)
  print level
end
.endc
.end
