.subckt sendal_taps VDD VSS VREF IBIAS DIN CLK EN RANGE OUTP OUTN

* The control logic is the kit's standard cells, from circuits/sendal_taps_ctrl.spice.
xctrl CLK DIN EN RANGE d1 bias_en range_b VDD VSS sendal_taps_ctrl

xshift d1 CLK
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23 qb24 qb25 qb26 qb27 qb28 qb29 qb30 qb31 qb32
+ VDD VSS sendal_taps_shift

xarray
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23 qb24 qb25 qb26 qb27 qb28 qb29 qb30 qb31 qb32
+ sump sumn VREF VSS sendal_taps_array

xota sump sumn OUTP OUTN OUTP OUTN VREF vbp vbpc vbn vbnc bias_en VDD VSS sendal_taps_ota
xfeedback sump sumn OUTP OUTN range_b VDD VSS sendal_taps_feedback
xbias IBIAS bias_en vbp vbpc vbn vbnc VDD VSS sendal_taps_bias

.ends sendal_taps
