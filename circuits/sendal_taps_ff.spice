.subckt sendal_taps_ff D DB CLK Q QB VDD VSS

* LOCAL CLOCKS
* One pair serves both halves, so Q and QB are launched by the same internal edge.
xclkb_n clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ eight gates per phase, the slave passes at 1.8 and 2.5 um
xclkb_p clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ twice n
xclki_n clki clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as clkb
xclki_p clki clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ twice n

* D TO Q
* The DB half below is an exact copy of this one. A captured 1 then takes the same
* time on Q as on QB, and so does a captured 0, which keeps the data-direction skew
* at the drivers near zero. Keep the two halves identical in any later change.
*
* Under mismatch the tap's skew spreads with the threshold of every device that carries
* the slave's edge to the driver, each over the slope of the node that it switches. The
* master inverter, slave pass and output inverter are sized for that. The rest of the
* master stays minimum, because D settles for 20 ns before the capturing edge.

* master
xmaster_pass_n_q master_q clkb D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, D settles for 20 ns
xmaster_pass_p_q master_q clki D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmaster_inv_n_q master_q_n master_q VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ drives the slave node through the slave pass
xmaster_inv_p_q master_q_n master_q VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ twice n
xmaster_keep_n_q master_q_keep master_q_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gated keeper
xmaster_keep_p_q master_q_keep master_q_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gated keeper
xmaster_hold_n_q master_q clki master_q_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmaster_hold_p_q master_q clkb master_q_keep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* slave
xslave_pass_n_q slave_q clki master_q_n VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as the master inverter
xslave_pass_p_q slave_q clkb master_q_n VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ carries the slave node up, 28 % of the skew variance at minimum width
xout_n_q Q slave_q VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 45 fF of route, next stage and driver gate
xout_p_q Q slave_q VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice n
xslave_keep_n_q slave_q_keep Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gated keeper
xslave_keep_p_q slave_q_keep Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gated keeper
xslave_hold_n_q slave_q clkb slave_q_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xslave_hold_p_q slave_q clki slave_q_keep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* DB TO QB

* master
xmaster_pass_n_qb master_qb clkb DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, DB settles for 20 ns
xmaster_pass_p_qb master_qb clki DB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmaster_inv_n_qb master_qb_n master_qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ drives the slave node through the slave pass
xmaster_inv_p_qb master_qb_n master_qb VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ twice n
xmaster_keep_n_qb master_qb_keep master_qb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gated keeper
xmaster_keep_p_qb master_qb_keep master_qb_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gated keeper
xmaster_hold_n_qb master_qb clki master_qb_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmaster_hold_p_qb master_qb clkb master_qb_keep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* slave
xslave_pass_n_qb slave_qb clki master_qb_n VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as the master inverter
xslave_pass_p_qb slave_qb clkb master_qb_n VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ carries the slave node up, 28 % of the skew variance at minimum width
xout_n_qb QB slave_qb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 45 fF of route, next stage and driver gate
xout_p_qb QB slave_qb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice n
xslave_keep_n_qb slave_qb_keep QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gated keeper
xslave_keep_p_qb slave_qb_keep QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gated keeper
xslave_hold_n_qb slave_qb clkb slave_qb_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xslave_hold_p_qb slave_qb clki slave_qb_keep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends sendal_taps_ff
