* ANALOG CORE
* The element array into the amplifier. The deck supplies vdd, vref_src, en, range and the
* tap inputs d1..d32, db1..db32. The array comes first, so that the mismatch samples draw
* in the same order as the whole chain's.
xarray
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 db19 db20 db21 db22 db23 db24 db25 db26 db27 db28 db29 db30 db31 db32
+ sump sumn vref 0 sendal_taps_array

.include amplifier.inc
