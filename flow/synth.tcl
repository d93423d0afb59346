yosys -import

set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_verilog -sv $::env(SENDAL_RTL)
synth -top sendal_taps_ctrl -flatten

# HALF ADDERS
# The count maps onto the kit's half adders with the stock flow's own map.
extract_fa
techmap -map $::env(FLOW_HOME)/platforms/sky130hd/cells_adders_hd.v
techmap
opt -fast

# CELLS
# Probe and low-power cells stay out, as in the stock flow's platform.
dfflibmap -liberty $liberty
opt
abc -liberty $liberty -dont_use *probe* -dont_use *lpflow*
opt_clean

check -assert -mapped
stat -liberty $liberty
write_verilog -noattr $::env(SENDAL_OUT).v
write_json $::env(SENDAL_OUT).json
