.subckt sendal_taps_shift DIN CLK Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 QB16 QB17 QB18 QB19 QB20 QB21 QB22 QB23 QB24 QB25 QB26 QB27 QB28 QB29 QB30 QB31 QB32 VDD VSS

* CLOCK BUFFER
xclock_pre_n clock_pre CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the CLK pin
xclock_pre_p clock_pre CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n
xclock_drive_n clock_line clock_pre VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 240 fF of clock line and local inverters
xclock_drive_p clock_line clock_pre VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice n

* DIN INVERTER
* Stage 1 takes DIN half a period after its launch, so this delay drops out.
xdin_n din_b DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdin_p din_b DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n

* STAGES
* The clock line enters beside the dummy and stage 32 and runs toward stage 1.
* Every stage is then clocked before the stage that feeds it, so wire skew adds hold
* margin. Keep this direction when the block is drawn.
cwire_clock_dummy clock_line VSS 4f $ wire estimate, one stage pitch
xdummy Q32 QB32 clock_line dummy_q dummy_qb VDD VSS sendal_taps_ff $ gives Q32 and QB32 the load of a next stage

x32 Q31 QB31 clock_line Q32 QB32 VDD VSS sendal_taps_ff
cwire_clock32 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q32 Q32 VSS 10f $ wire estimate, next stage and driver
cwire_qb32 QB32 VSS 10f $ wire estimate, equal to Q32

x31 Q30 QB30 clock_line Q31 QB31 VDD VSS sendal_taps_ff
cwire_clock31 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q31 Q31 VSS 10f $ wire estimate, next stage and driver
cwire_qb31 QB31 VSS 10f $ wire estimate, equal to Q31

x30 Q29 QB29 clock_line Q30 QB30 VDD VSS sendal_taps_ff
cwire_clock30 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q30 Q30 VSS 10f $ wire estimate, next stage and driver
cwire_qb30 QB30 VSS 10f $ wire estimate, equal to Q30

x29 Q28 QB28 clock_line Q29 QB29 VDD VSS sendal_taps_ff
cwire_clock29 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q29 Q29 VSS 10f $ wire estimate, next stage and driver
cwire_qb29 QB29 VSS 10f $ wire estimate, equal to Q29

x28 Q27 QB27 clock_line Q28 QB28 VDD VSS sendal_taps_ff
cwire_clock28 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q28 Q28 VSS 10f $ wire estimate, next stage and driver
cwire_qb28 QB28 VSS 10f $ wire estimate, equal to Q28

x27 Q26 QB26 clock_line Q27 QB27 VDD VSS sendal_taps_ff
cwire_clock27 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q27 Q27 VSS 10f $ wire estimate, next stage and driver
cwire_qb27 QB27 VSS 10f $ wire estimate, equal to Q27

x26 Q25 QB25 clock_line Q26 QB26 VDD VSS sendal_taps_ff
cwire_clock26 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q26 Q26 VSS 10f $ wire estimate, next stage and driver
cwire_qb26 QB26 VSS 10f $ wire estimate, equal to Q26

x25 Q24 QB24 clock_line Q25 QB25 VDD VSS sendal_taps_ff
cwire_clock25 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q25 Q25 VSS 10f $ wire estimate, next stage and driver
cwire_qb25 QB25 VSS 10f $ wire estimate, equal to Q25

x24 Q23 QB23 clock_line Q24 QB24 VDD VSS sendal_taps_ff
cwire_clock24 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q24 Q24 VSS 10f $ wire estimate, next stage and driver
cwire_qb24 QB24 VSS 10f $ wire estimate, equal to Q24

x23 Q22 QB22 clock_line Q23 QB23 VDD VSS sendal_taps_ff
cwire_clock23 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q23 Q23 VSS 10f $ wire estimate, next stage and driver
cwire_qb23 QB23 VSS 10f $ wire estimate, equal to Q23

x22 Q21 QB21 clock_line Q22 QB22 VDD VSS sendal_taps_ff
cwire_clock22 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q22 Q22 VSS 10f $ wire estimate, next stage and driver
cwire_qb22 QB22 VSS 10f $ wire estimate, equal to Q22

x21 Q20 QB20 clock_line Q21 QB21 VDD VSS sendal_taps_ff
cwire_clock21 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q21 Q21 VSS 10f $ wire estimate, next stage and driver
cwire_qb21 QB21 VSS 10f $ wire estimate, equal to Q21

x20 Q19 QB19 clock_line Q20 QB20 VDD VSS sendal_taps_ff
cwire_clock20 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q20 Q20 VSS 10f $ wire estimate, next stage and driver
cwire_qb20 QB20 VSS 10f $ wire estimate, equal to Q20

x19 Q18 QB18 clock_line Q19 QB19 VDD VSS sendal_taps_ff
cwire_clock19 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q19 Q19 VSS 10f $ wire estimate, next stage and driver
cwire_qb19 QB19 VSS 10f $ wire estimate, equal to Q19

x18 Q17 QB17 clock_line Q18 QB18 VDD VSS sendal_taps_ff
cwire_clock18 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q18 Q18 VSS 10f $ wire estimate, next stage and driver
cwire_qb18 QB18 VSS 10f $ wire estimate, equal to Q18

x17 Q16 QB16 clock_line Q17 QB17 VDD VSS sendal_taps_ff
cwire_clock17 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q17 Q17 VSS 10f $ wire estimate, next stage and driver
cwire_qb17 QB17 VSS 10f $ wire estimate, equal to Q17

x16 Q15 QB15 clock_line Q16 QB16 VDD VSS sendal_taps_ff
cwire_clock16 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q16 Q16 VSS 10f $ wire estimate, next stage and driver
cwire_qb16 QB16 VSS 10f $ wire estimate, equal to Q16

x15 Q14 QB14 clock_line Q15 QB15 VDD VSS sendal_taps_ff
cwire_clock15 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q15 Q15 VSS 10f $ wire estimate, next stage and driver
cwire_qb15 QB15 VSS 10f $ wire estimate, equal to Q15

x14 Q13 QB13 clock_line Q14 QB14 VDD VSS sendal_taps_ff
cwire_clock14 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q14 Q14 VSS 10f $ wire estimate, next stage and driver
cwire_qb14 QB14 VSS 10f $ wire estimate, equal to Q14

x13 Q12 QB12 clock_line Q13 QB13 VDD VSS sendal_taps_ff
cwire_clock13 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q13 Q13 VSS 10f $ wire estimate, next stage and driver
cwire_qb13 QB13 VSS 10f $ wire estimate, equal to Q13

x12 Q11 QB11 clock_line Q12 QB12 VDD VSS sendal_taps_ff
cwire_clock12 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q12 Q12 VSS 10f $ wire estimate, next stage and driver
cwire_qb12 QB12 VSS 10f $ wire estimate, equal to Q12

x11 Q10 QB10 clock_line Q11 QB11 VDD VSS sendal_taps_ff
cwire_clock11 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q11 Q11 VSS 10f $ wire estimate, next stage and driver
cwire_qb11 QB11 VSS 10f $ wire estimate, equal to Q11

x10 Q9 QB9 clock_line Q10 QB10 VDD VSS sendal_taps_ff
cwire_clock10 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q10 Q10 VSS 10f $ wire estimate, next stage and driver
cwire_qb10 QB10 VSS 10f $ wire estimate, equal to Q10

x9 Q8 QB8 clock_line Q9 QB9 VDD VSS sendal_taps_ff
cwire_clock9 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q9 Q9 VSS 10f $ wire estimate, next stage and driver
cwire_qb9 QB9 VSS 10f $ wire estimate, equal to Q9

x8 Q7 QB7 clock_line Q8 QB8 VDD VSS sendal_taps_ff
cwire_clock8 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q8 Q8 VSS 10f $ wire estimate, next stage and driver
cwire_qb8 QB8 VSS 10f $ wire estimate, equal to Q8

x7 Q6 QB6 clock_line Q7 QB7 VDD VSS sendal_taps_ff
cwire_clock7 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q7 Q7 VSS 10f $ wire estimate, next stage and driver
cwire_qb7 QB7 VSS 10f $ wire estimate, equal to Q7

x6 Q5 QB5 clock_line Q6 QB6 VDD VSS sendal_taps_ff
cwire_clock6 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q6 Q6 VSS 10f $ wire estimate, next stage and driver
cwire_qb6 QB6 VSS 10f $ wire estimate, equal to Q6

x5 Q4 QB4 clock_line Q5 QB5 VDD VSS sendal_taps_ff
cwire_clock5 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q5 Q5 VSS 10f $ wire estimate, next stage and driver
cwire_qb5 QB5 VSS 10f $ wire estimate, equal to Q5

x4 Q3 QB3 clock_line Q4 QB4 VDD VSS sendal_taps_ff
cwire_clock4 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q4 Q4 VSS 10f $ wire estimate, next stage and driver
cwire_qb4 QB4 VSS 10f $ wire estimate, equal to Q4

x3 Q2 QB2 clock_line Q3 QB3 VDD VSS sendal_taps_ff
cwire_clock3 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q3 Q3 VSS 10f $ wire estimate, next stage and driver
cwire_qb3 QB3 VSS 10f $ wire estimate, equal to Q3

x2 Q1 QB1 clock_line Q2 QB2 VDD VSS sendal_taps_ff
cwire_clock2 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q2 Q2 VSS 10f $ wire estimate, next stage and driver
cwire_qb2 QB2 VSS 10f $ wire estimate, equal to Q2

x1 DIN din_b clock_line Q1 QB1 VDD VSS sendal_taps_ff
cwire_clock1 clock_line VSS 4f $ wire estimate, one stage pitch
cwire_q1 Q1 VSS 10f $ wire estimate, next stage and driver
cwire_qb1 QB1 VSS 10f $ wire estimate, equal to Q1

.ends sendal_taps_shift
