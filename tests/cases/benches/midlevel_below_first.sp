Midlevel case: 4 % below VDD/2, then 3 % above

.param vdd=3.3 iload=-350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 33k
Vclk CLK 0 0

Vmid MID 0 PWL(0 1.65 {2*tclk} 1.65 {2.5*tclk} 1.584 {3*tclk} 1.65
+ {4*tclk} 1.65 {4.5*tclk} 1.6995 {5*tclk} 1.65 {6*tclk} 1.65)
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
