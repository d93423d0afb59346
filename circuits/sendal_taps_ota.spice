.subckt sendal_taps_ota INP INN OUTP OUTN SENSEP SENSEN VREF VBP VBPC VBN VBNC EN VDD VSS

* ENABLE
xdisable_n disable EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, drives clamp gates only
xdisable_p disable EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced switch point

* INPUT PAIR AND TAIL
xtail tail_mid VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1000 l=2 nf=1 ad=290 as=290 pd=2000.58 ps=2000.58 $ 50 uA, low density so tail and cascode fit in 0.38 V at ss_cold
xtail_casc tail VBPC tail_mid VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=2 nf=1 ad=174 as=174 pd=1200.58 ps=1200.58 $ high tail impedance, else the input CM path closes a positive CM loop
xin_p fold_p INP tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=1 ad=116 as=116 pd=800.58 ps=800.58 $ W*L 800 um2 for flicker and offset
xin_n fold_n INN tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=1 ad=116 as=116 pd=800.58 ps=800.58 $ W*L 800 um2 for flicker and offset
cwire_tail tail VSS 20f $ estimated wire load, tail spans the pair

* FOLDED CASCODE
xsink_p fold_p VBN VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=20 nf=6 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 24 uA, L 20 for flicker, 7.5 um fingers as in the bias master
xcasc_p ngate_p VBNC fold_p VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 uA in weak inversion, leaves GN headroom
xtop_p top_p VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 4 uA feeds the floating pair
xtop_casc_p pgate_p VBPC top_p VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same density as the bias cascode
xsink_n fold_n VBN VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=20 nf=6 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 24 uA, L 20 for flicker, 7.5 um fingers as in the bias master
xcasc_n ngate_n VBNC fold_n VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 uA in weak inversion, leaves GN headroom
xtop_n top_n VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 4 uA feeds the floating pair
xtop_casc_n pgate_n VBPC top_n VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same density as the bias cascode

* CLASS AB OUTPUT, OUTP
xfloat_p_p ngate_p ab_pbias pgate_p pgate_p sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 uA of 4, small share keeps the NMOS floor high, L 2 for matching
xfloat_n_p pgate_p ab_nbias ngate_p VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 uA of 4, L 2 for matching
xout_p_p OUTP pgate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.8 nf=25 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 105 uA at tt idle, fingers match the replica
xout_n_p OUTP ngate_p VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.6 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ stays above 30 uA at full scale
xcc_p_p pgate_p miller_p_p sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25 $ 8 pF, with the NMOS-side cap sets about 2.4 MHz crossover
xcc_n_p ngate_p miller_n_p sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25 $ 8 pF, equal share on the NMOS gate
xrz_p_p_1 miller_p_p OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=7.07 $ nulling resistor, 2.7 kOhm from three units
xrz_p_p_2 miller_p_p OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrz_p_p_3 miller_p_p OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrz_n_p_1 miller_n_p OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrz_n_p_2 miller_n_p OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrz_n_p_3 miller_n_p OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xoff_pgate_p pgate_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled
xoff_ngate_p ngate_p disable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled
cwire_pgate_p pgate_p VSS 10f $ estimated wire load
cwire_ngate_p ngate_p VSS 10f $ estimated wire load

* CLASS AB OUTPUT, OUTN
xfloat_p_n ngate_n ab_pbias pgate_n pgate_n sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 uA of 4, small share keeps the NMOS floor high, L 2 for matching
xfloat_n_n pgate_n ab_nbias ngate_n VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 uA of 4, L 2 for matching
xout_p_n OUTN pgate_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.8 nf=25 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 105 uA at tt idle, fingers match the replica
xout_n_n OUTN ngate_n VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.6 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ stays above 30 uA at full scale
xcc_p_n pgate_n miller_p_n sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25 $ 8 pF, with the NMOS-side cap sets about 2.4 MHz crossover
xcc_n_n ngate_n miller_n_n sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25 $ 8 pF, equal share on the NMOS gate
xrz_p_n_1 miller_p_n OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=7.07 $ nulling resistor, 2.7 kOhm from three units
xrz_p_n_2 miller_p_n OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrz_p_n_3 miller_p_n OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrz_n_n_1 miller_n_n OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrz_n_n_2 miller_n_n OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrz_n_n_3 miller_n_n OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xoff_pgate_n pgate_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled
xoff_ngate_n ngate_n disable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled
cwire_pgate_n pgate_n VSS 10f $ estimated wire load
cwire_ngate_n ngate_n VSS 10f $ estimated wire load

* CLASS AB BIAS
xab_nsrc ab_nbias VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=340 l=8 nf=1 ad=98.6 as=98.6 pd=680.58 ps=680.58 $ 4.2 uA, L 8 keeps the quiescent flat over corners
xab_nrep_float ab_nbias ab_nbias ab_nmid VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ replica of the floating NMOS
xab_nrep_out ab_nmid ab_nmid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the output NMOS
xab_psink ab_pbias ab_nmid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P stack carries the N stack current
xab_prep_out ab_pmid ab_pmid VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ one finger of the output PMOS
xab_prep_float ab_pbias ab_pbias ab_pmid ab_pmid sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ replica of the floating PMOS
xoff_ab_pbias ab_pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled
xoff_ab_pmid ab_pmid EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled
xoff_ab_nbias ab_nbias disable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled
xoff_ab_nmid ab_nmid disable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled

* COMMON-MODE SENSE, 240 kOhm a side
* The sense network has its own pins, tied to OUTP and OUTN at the top level, so that a
* loop probe at the outputs opens the CMFB loop too.
xrsense_p_01 SENSEP sense_p_01 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_02 sense_p_01 sense_p_02 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_03 sense_p_02 sense_p_03 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_04 sense_p_03 sense_p_04 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_05 sense_p_04 sense_p_05 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_06 sense_p_05 sense_p_06 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_07 sense_p_06 sense_p_07 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_08 sense_p_07 sense_p_08 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_09 sense_p_08 sense_p_09 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_10 sense_p_09 sense_p_10 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_11 sense_p_10 sense_p_11 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_12 sense_p_11 sense_p_12 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_13 sense_p_12 sense_p_13 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_14 sense_p_13 sense_p_14 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_15 sense_p_14 sense_p_15 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_16 sense_p_15 sense_p_16 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_17 sense_p_16 sense_p_17 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_18 sense_p_17 sense_p_18 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_19 sense_p_18 sense_p_19 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_20 sense_p_19 sense_p_20 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_21 sense_p_20 sense_p_21 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_22 sense_p_21 sense_p_22 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_23 sense_p_22 sense_p_23 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_24 sense_p_23 sense_p_24 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_25 sense_p_24 sense_p_25 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_26 sense_p_25 sense_p_26 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_27 sense_p_26 sense_p_27 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_28 sense_p_27 sense_p_28 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_29 sense_p_28 sense_p_29 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_p_30 sense_p_29 sense VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_01 SENSEN sense_n_01 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_02 sense_n_01 sense_n_02 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_03 sense_n_02 sense_n_03 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_04 sense_n_03 sense_n_04 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_05 sense_n_04 sense_n_05 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_06 sense_n_05 sense_n_06 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_07 sense_n_06 sense_n_07 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_08 sense_n_07 sense_n_08 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_09 sense_n_08 sense_n_09 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_10 sense_n_09 sense_n_10 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_11 sense_n_10 sense_n_11 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_12 sense_n_11 sense_n_12 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_13 sense_n_12 sense_n_13 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_14 sense_n_13 sense_n_14 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_15 sense_n_14 sense_n_15 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_16 sense_n_15 sense_n_16 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_17 sense_n_16 sense_n_17 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_18 sense_n_17 sense_n_18 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_19 sense_n_18 sense_n_19 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_20 sense_n_19 sense_n_20 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_21 sense_n_20 sense_n_21 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_22 sense_n_21 sense_n_22 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_23 sense_n_22 sense_n_23 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_24 sense_n_23 sense_n_24 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_25 sense_n_24 sense_n_25 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_26 sense_n_25 sense_n_26 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_27 sense_n_26 sense_n_27 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_28 sense_n_27 sense_n_28 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_29 sense_n_28 sense_n_29 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrsense_n_30 sense_n_29 sense VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xcs_p SENSEP sense sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72 $ 4 pF, bypasses the sense resistors from 170 kHz, well under the CM crossover
xcs_n SENSEN sense sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72 $ matches cs_p
cwire_sense sense VSS 20f $ estimated wire load

* VREF/2 DIVIDER, 480 kOhm a half
xrhalf_top_01 VREF half_top_01 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_02 half_top_01 half_top_02 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_03 half_top_02 half_top_03 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_04 half_top_03 half_top_04 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_05 half_top_04 half_top_05 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_06 half_top_05 half_top_06 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_07 half_top_06 half_top_07 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_08 half_top_07 half_top_08 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_09 half_top_08 half_top_09 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_10 half_top_09 half_top_10 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_11 half_top_10 half_top_11 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_12 half_top_11 half_top_12 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_13 half_top_12 half_top_13 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_14 half_top_13 half_top_14 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_15 half_top_14 half_top_15 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_16 half_top_15 half_top_16 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_17 half_top_16 half_top_17 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_18 half_top_17 half_top_18 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_19 half_top_18 half_top_19 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_20 half_top_19 half_top_20 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_21 half_top_20 half_top_21 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_22 half_top_21 half_top_22 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_23 half_top_22 half_top_23 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_24 half_top_23 half_top_24 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_25 half_top_24 half_top_25 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_26 half_top_25 half_top_26 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_27 half_top_26 half_top_27 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_28 half_top_27 half_top_28 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_29 half_top_28 half_top_29 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_30 half_top_29 half_top_30 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_31 half_top_30 half_top_31 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_32 half_top_31 half_top_32 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_33 half_top_32 half_top_33 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_34 half_top_33 half_top_34 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_35 half_top_34 half_top_35 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_36 half_top_35 half_top_36 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_37 half_top_36 half_top_37 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_38 half_top_37 half_top_38 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_39 half_top_38 half_top_39 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_40 half_top_39 half_top_40 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_41 half_top_40 half_top_41 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_42 half_top_41 half_top_42 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_43 half_top_42 half_top_43 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_44 half_top_43 half_top_44 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_45 half_top_44 half_top_45 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_46 half_top_45 half_top_46 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_47 half_top_46 half_top_47 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_48 half_top_47 half_top_48 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_49 half_top_48 half_top_49 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_50 half_top_49 half_top_50 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_51 half_top_50 half_top_51 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_52 half_top_51 half_top_52 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_53 half_top_52 half_top_53 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_54 half_top_53 half_top_54 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_55 half_top_54 half_top_55 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_56 half_top_55 half_top_56 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_57 half_top_56 half_top_57 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_58 half_top_57 half_top_58 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_59 half_top_58 half_top_59 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_top_60 half_top_59 half VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_01 half half_bottom_01 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_02 half_bottom_01 half_bottom_02 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_03 half_bottom_02 half_bottom_03 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_04 half_bottom_03 half_bottom_04 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_05 half_bottom_04 half_bottom_05 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_06 half_bottom_05 half_bottom_06 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_07 half_bottom_06 half_bottom_07 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_08 half_bottom_07 half_bottom_08 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_09 half_bottom_08 half_bottom_09 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_10 half_bottom_09 half_bottom_10 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_11 half_bottom_10 half_bottom_11 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_12 half_bottom_11 half_bottom_12 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_13 half_bottom_12 half_bottom_13 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_14 half_bottom_13 half_bottom_14 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_15 half_bottom_14 half_bottom_15 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_16 half_bottom_15 half_bottom_16 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_17 half_bottom_16 half_bottom_17 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_18 half_bottom_17 half_bottom_18 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_19 half_bottom_18 half_bottom_19 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_20 half_bottom_19 half_bottom_20 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_21 half_bottom_20 half_bottom_21 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_22 half_bottom_21 half_bottom_22 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_23 half_bottom_22 half_bottom_23 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_24 half_bottom_23 half_bottom_24 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_25 half_bottom_24 half_bottom_25 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_26 half_bottom_25 half_bottom_26 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_27 half_bottom_26 half_bottom_27 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_28 half_bottom_27 half_bottom_28 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_29 half_bottom_28 half_bottom_29 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_30 half_bottom_29 half_bottom_30 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_31 half_bottom_30 half_bottom_31 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_32 half_bottom_31 half_bottom_32 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_33 half_bottom_32 half_bottom_33 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_34 half_bottom_33 half_bottom_34 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_35 half_bottom_34 half_bottom_35 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_36 half_bottom_35 half_bottom_36 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_37 half_bottom_36 half_bottom_37 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_38 half_bottom_37 half_bottom_38 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_39 half_bottom_38 half_bottom_39 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_40 half_bottom_39 half_bottom_40 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_41 half_bottom_40 half_bottom_41 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_42 half_bottom_41 half_bottom_42 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_43 half_bottom_42 half_bottom_43 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_44 half_bottom_43 half_bottom_44 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_45 half_bottom_44 half_bottom_45 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_46 half_bottom_45 half_bottom_46 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_47 half_bottom_46 half_bottom_47 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_48 half_bottom_47 half_bottom_48 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_49 half_bottom_48 half_bottom_49 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_50 half_bottom_49 half_bottom_50 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_51 half_bottom_50 half_bottom_51 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_52 half_bottom_51 half_bottom_52 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_53 half_bottom_52 half_bottom_53 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_54 half_bottom_53 half_bottom_54 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_55 half_bottom_54 half_bottom_55 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_56 half_bottom_55 half_bottom_56 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_57 half_bottom_56 half_bottom_57 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_58 half_bottom_57 half_bottom_58 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_59 half_bottom_58 half_bottom_59 VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrhalf_bottom_60 half_bottom_59 half_foot VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xhalf_switch half_foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron under 0.1 % of the lower half
xc_half half VSS sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 $ 2 pF filters the divider noise
cwire_half half VSS 20f $ estimated wire load

* CMFB AMPLIFIER
xcm_tail cm_mid VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ 12 uA, leaves 2 uA a side for the diodes
xcm_tail_casc cm_common VBPC cm_mid VDD sky130_fd_pr__pfet_01v8_lvt w=144 l=2 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ same density as the tail cascode
xcm_sense steer sense cm_common cm_common sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ W*L 200 um2 for the CM offset, W/L 50 keeps the pair saturated with fast hot PMOS
xcm_ref dump half cm_common cm_common sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ matches cm_sense
xsteer_fixed steer VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ takes 4 of 6 uA, so the diodes see the whole error current
xdump_fixed dump VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matches steer_fixed

* STEERING MIRROR
* Every device here is one unit of 1.5/1.5 um, repeated. Over the kit's corners the current per
* finger of a multi-finger device moves by up to 9 % against a single finger, which put the output
* common mode 5 mV off at fs_hot.
xsteer_diode_1 steer steer VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 uA in two units, a steer pole twice as high and a CM crossover near 1 MHz
xsteer_diode_2 steer steer VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdump_diode_1 dump dump VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the steer diode
xdump_diode_2 dump dump VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsteal_casc tail VBNC steal_mid VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ keeps the stealer from loading the tail node
xsteal_01 steal_mid steer VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 11 units against the diode's 2, about 10 uA from the tail; the odd unit makes up for the stealer's lower vds
xsteal_02 steal_mid steer VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsteal_03 steal_mid steer VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsteal_04 steal_mid steer VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsteal_05 steal_mid steer VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsteal_06 steal_mid steer VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsteal_07 steal_mid steer VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsteal_08 steal_mid steer VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsteal_09 steal_mid steer VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsteal_10 steal_mid steer VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsteal_11 steal_mid steer VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoff_steer steer disable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled
xoff_dump dump disable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled

* LATCH BREAKER
* Without this branch the circuit also has a DC solution with both outputs near VDD, where the
* summing nodes starve the tail. It stays off in normal operation and pushes the folding nodes
* up once the reference half of the CMFB pair carries more than about 8 uA.
xbreaker_n_1 breaker dump VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copies the dump diodes
xbreaker_n_2 breaker dump VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbreaker_fixed breaker VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 4 uA threshold
xbreaker_diode breaker breaker VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA in the latched state
xinject_p fold_p breaker VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ twelve times the diode, 48 uA in the latched state, twice the 24 uA sink
xinject_n fold_n breaker VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches inject_p
xoff_breaker breaker EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled

.ends sendal_taps_ota
