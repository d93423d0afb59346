startup: analog core, supply ramp then EN, output common mode against VREF/2
.param range_b=0 ones=16

* SUPPLIES AND PINS
* VDD and VREF ramp over 5 us; EN rises at 10 us
vdd vdd 0 pwl(0 0 5u {vdd})
vref vref_src 0 pwl(0 0 5u {vref})
ven en_src 0 pwl(0 0 10u 0 10.2u {vdd})
ren en_src en 1k
vrange range 0 {vdd*range_b}

.include core.inc
.include tests/cases/taps_static.inc

.control
save v(outp) v(outn) v(vref)
* 60 us after EN, past the row's 50 us. Steps of up to 100 ns, which the time-step control
* takes on the settled tail: at tt the figure moved by 7 ns against a 20 ns limit, for half
* the CPU.
tran 20n 70u 0 100n
let vcm = (v(outp) + v(outn)) / 2
let half = v(vref) / 2
wrdata startup_wave.txt vcm half
.endc
.end
