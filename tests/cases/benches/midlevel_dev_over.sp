Midlevel case: deviation just past 5 % at VDD 3.0 V, sunk load

.param vdd=3.0 iload=-350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 30k
Vclk CLK 0 0

* 20 % spike before the window, 5.05 % peak inside it
Vmid MID 0 PWL(0 1.5 {0.5*tclk} 1.5 {1*tclk} 1.8 {1.5*tclk} 1.5
+ {3*tclk} 1.5 {3.5*tclk} 1.57575 {4*tclk} 1.5 {6*tclk} 1.5)
Vload MID LOAD 0
Iload LOAD 0 {iload}

* MID-side switches, always on
.include $ROOT/tests/cases/benches/midlevel_sense_on.inc

.tran 0.01n {6*tclk} 0 0.1n

.control
run
.endc

.include $ROOT/tests/cases/benches/midlevel_sense_read.inc
.include $ROOT/benches/meas/midlevel.inc

.end
