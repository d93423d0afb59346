noise: analog core at a static half pattern, output noise 20 Hz to 20 kHz
.param range_b=0 ones=16

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vref vref_src 0 {vref} ac 1
ven en 0 {vdd}
vrange range 0 {vdd*range_b}

.include core.inc
.include tests/cases/taps_static.inc

.control
noise v(outp, outn) vref dec 40 20 20k
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
print onoise_total
.endc
.end
