* sendal_taps_ctrl in sky130_fd_sc_hd cells, generated from rtl/sendal_taps_ctrl.sv by python3 flow/make_ctrl.py
* 31 cells, 14 of them flops
.subckt sendal_taps_ctrl CLK DIN EN RANGE D1 BIAS_EN RANGE_B VDD VSS
xcount_0 CLK count_next_0 EN VSS VSS VDD VDD count_0 sky130_fd_sc_hd__dfrtn_1
xcount_1 CLK count_next_1 EN VSS VSS VDD VDD count_1 sky130_fd_sc_hd__dfrtn_1
xcount_2 CLK count_next_2 EN VSS VSS VDD VDD count_2 sky130_fd_sc_hd__dfrtn_1
xcount_3 CLK count_next_3 EN VSS VSS VDD VDD count_3 sky130_fd_sc_hd__dfrtn_1
xcount_4 CLK count_next_4 EN VSS VSS VDD VDD count_4 sky130_fd_sc_hd__dfrtn_1
xcount_5 CLK count_next_5 EN VSS VSS VDD VDD count_5 sky130_fd_sc_hd__dfrtn_1
xcount_6 CLK count_next_6 EN VSS VSS VDD VDD count_6 sky130_fd_sc_hd__dfrtn_1
xcount_7 CLK n6 EN VSS VSS VDD VDD count_7 sky130_fd_sc_hd__dfrtn_1
xen_meta CLK EN EN VSS VSS VDD VDD en_meta sky130_fd_sc_hd__dfrtn_1
xen_sync CLK en_meta EN VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__dfrtn_1
xrange_held CLK n10 EN VSS VSS VDD VDD RANGE_B sky130_fd_sc_hd__dfrtn_1
xrange_meta CLK RANGE EN VSS VSS VDD VDD range_meta sky130_fd_sc_hd__dfrtn_1
xrange_sync CLK range_meta EN VSS VSS VDD VDD range_sync sky130_fd_sc_hd__dfrtn_1
xstart_done CLK n7 EN VSS VSS VDD VDD start_done sky130_fd_sc_hd__dfrtn_1
xgate1 count_7 start_done VSS VSS VDD VDD n1 sky130_fd_sc_hd__nand2b_1
xgate2 BIAS_EN n1 VSS VSS VDD VDD n2 sky130_fd_sc_hd__and2_0
xgate3 range_sync RANGE_B VSS VSS VDD VDD n3 sky130_fd_sc_hd__xor2_1
xgate4 start_done n3 n4 VSS VSS VDD VDD n5 sky130_fd_sc_hd__a21oi_1
xgate5 n5 n4 count_7 VSS VSS VDD VDD n6 sky130_fd_sc_hd__mux2i_1
xgate6 DIN count_0 n1 VSS VSS VDD VDD D1 sky130_fd_sc_hd__mux2_1
xgate7 count_7 n4 start_done VSS VSS VDD VDD n7 sky130_fd_sc_hd__a21o_1
xgate8 count_7 count_next_6 VSS VSS VDD VDD n8 sky130_fd_sc_hd__nand2_1
xgate9 start_done n8 VSS VSS VDD VDD n9 sky130_fd_sc_hd__nand2_1
xgate10 RANGE_B range_sync n9 VSS VSS VDD VDD n10 sky130_fd_sc_hd__mux2_1
xgate11 count_6 n11 VSS VSS VDD VDD n4 count_next_6 sky130_fd_sc_hd__ha_1
xgate12 count_5 n12 VSS VSS VDD VDD n11 count_next_5 sky130_fd_sc_hd__ha_1
xgate13 count_4 n13 VSS VSS VDD VDD n12 count_next_4 sky130_fd_sc_hd__ha_1
xgate14 count_3 n14 VSS VSS VDD VDD n13 count_next_3 sky130_fd_sc_hd__ha_1
xgate15 count_2 n15 VSS VSS VDD VDD n14 count_next_2 sky130_fd_sc_hd__ha_1
xgate16 count_1 n16 VSS VSS VDD VDD n15 count_next_1 sky130_fd_sc_hd__ha_1
xgate17 count_0 n2 VSS VSS VDD VDD n16 count_next_0 sky130_fd_sc_hd__ha_1
.ends sendal_taps_ctrl
