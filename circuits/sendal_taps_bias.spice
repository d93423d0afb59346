.subckt sendal_taps_bias IBIAS EN VBP VBPC VBN VBNC VDD VSS

* ENABLE
xdisable_n disable EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, drives clamp gates only
xdisable_p disable EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced switch point

* INPUT MIRROR
xin_diode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=18.75 l=20 nf=1 ad=5.4375 as=5.4375 pd=38.08 ps=38.08 $ 10 uA
xin_off IBIAS disable VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the pin current while disabled
xpm_sink VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 4 uA
xpc_sink VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=20 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 2 uA

* PMOS CASCODE GATE
* The diode runs at 20 times the source density, so its extra VSG follows the source vdsat
* over process and temperature and holds every VBP source about 0.08 V above it.
xpc_diode VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA in W/L 1

* PMOS MASTER
xpm_casc VBP VBPC pm_mid VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same density as the OTA cascodes
xpm_src pm_mid VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ same density as the OTA sources

* NMOS CASCODE GATE
xnc_src nc_top VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2 uA
xnc_src_casc VBNC VBPC nc_top VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same density as the OTA cascodes
xnc_diode VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1.35 l=20 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ long like the sinks, puts them about 0.11 V above vdsat

* NMOS MASTER
* It takes its current from the PMOS master, so the OTA sinks track the OTA sources.
xnm_src nm_top VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 4 uA
xnm_src_casc VBN VBPC nm_top VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same density as the OTA cascodes
xnm_casc VBN VBNC nm_mid VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the OTA NMOS cascode
xnm_sink nm_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ one finger of the OTA sink

* DISABLE CLAMPS
xoff_vbp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled
xoff_vbpc VBPC EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled
xoff_vbn VBN disable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled
xoff_vbnc VBNC disable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clamps only while disabled

* ROUTES TO THE OTA
cwire_vbp VBP VSS 30f $ estimated wire load
cwire_vbpc VBPC VSS 30f $ estimated wire load
cwire_vbn VBN VSS 30f $ estimated wire load
cwire_vbnc VBNC VSS 30f $ estimated wire load

.ends sendal_taps_bias
