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
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  alter rh$tap = 1k
  alter rl$tap = 1e12
  alter rhb$tap = 1e12
  alter rlb$tap = 1k
end
op
let vone = v(outp) - v(outn)
print vone
.endc
.end
