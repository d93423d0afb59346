* AMPLIFIER
* OTA, feedback and bias as the top level wires them, with the loop probes and the rated
* load: the analog core less its element array. The deck supplies vdd, vref_src, en and range.
rvref vref_src vref 1
ibias vdd ibias {ibias}
rbias vdd ibias 10meg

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
