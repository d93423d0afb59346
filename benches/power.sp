power: whole chain with the idle stream from a preset register and control logic, the shift register on a supply source of its own
.param range_b=0 period={1/24.576e6}

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vddshift vdd_shift 0 {vdd}
vref vref_src 0 {vref}
ven en_pin 0 {vdd}
vrange range_pin 0 {vdd*range_b}

* CLOCK AND STREAM
vclk clk_src 0 pulse(0 {vdd} {period-100p} 200p 200p {period/2-200p} {period})
rclk clk_src clk 50
xstream din_src 0 stream_idle
rdin din_src din 50

* CHAIN
* The control logic drives the core's en and range nets. The shift register sits on
* vdd_shift to read its share; the rest is the analog core.
xctrl clk din en_pin range_pin stage1 en range vdd 0 sendal_taps_ctrl
xshift stage1 clk
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 db19 db20 db21 db22 db23 db24 db25 db26 db27 db28 db29 db30 db31 db32
+ vdd_shift 0 sendal_taps_shift

.include core.inc
.include circuits/sendal_taps_shift.spice
.include tests/cases/idle.spice
.include tests/cases/idle_preset.inc
* The control logic's standard cells, from the kit
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/sendal_taps_ctrl.spice
.include tests/cases/ctrl_play.inc
.option klu

.control
save i(vdd) i(vddshift) i(vref) v(vdd) v(vdd_shift) v(vref_src) v(en)
* At most 2 ns a step between edges: at tt the mean power moved by 0.02 % against 1 ns.
tran 2n 740n
let pvdd = -i(vdd) * v(vdd)
let pshift = -i(vddshift) * v(vdd_shift)
let pref = -i(vref) * v(vref_src)
let bias_en = v(en)
wrdata power_wave.txt pvdd pshift pref bias_en
.endc
.end
