* ANALOG CORE
* Array, OTA, feedback and bias as the top level wires them. The deck supplies vdd, vref_src,
* en, range and the tap inputs d1..d32, db1..db32.
rvref vref_src vref 1
ibias vdd ibias {ibias}
rbias vdd ibias 10meg

xarray
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 db19 db20 db21 db22 db23 db24 db25 db26 db27 db28 db29 db30 db31 db32
+ sump sumn vref 0 sendal_taps_array
xota sump sumn outp_ota outn_ota outp outn vref vbp vbpc vbn vbnc en vdd 0 sendal_taps_ota
xfeedback sump sumn outp outn range vdd 0 sendal_taps_feedback
xbias ibias en vbp vbpc vbn vbnc vdd 0 sendal_taps_bias

* LOOP PROBES
* 0 V in every analysis but the loop bench's ac runs, which set their ac magnitudes.
vprbp outp outp_ota dc 0 ac 0
vprbn outn outn_ota dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* RATED LOAD
rloadp outp 0 10k
cloadp outp 0 20p
rloadn outn 0 10k
cloadn outn 0 20p
