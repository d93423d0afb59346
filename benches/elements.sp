elements: extracted array alone through the 33 thermometer patterns, summing nodes held at VREF/2

* KLU takes each operating point of the extracted array about six times faster than Sparse.
.option klu

* SUPPLIES
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rvref vref_src vref 1
vsump sump 0 {vref/2}
vsumn sumn 0 {vref/2}

xarray
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 db19 db20 db21 db22 db23 db24 db25 db26 db27 db28 db29 db30 db31 db32
+ sump sumn vref 0 sendal_taps_array

* TAP INPUTS
* Level k has taps 1 to k high, each input driven through 1 kOhm.
.include tests/cases/taps_swept.inc

* THERMOMETER PATTERNS
* One dc sweep of the level source: the netlist is set up once and every pattern keeps the
* run's mismatch draw.
.control
save i(vsump) i(vsumn)
dc vlevel 0 32 1
let level = i(vsump) - i(vsumn)
wrdata levels.txt level
.endc
.end
