Midlevel case: ripple just past 100 mV, drawn load

.param vdd=3.3 iload=350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 3.3k
Vclk CLK 0 0

* dip before the window, 100.5 mV peak to peak inside it
Vmid MID 0 PWL(0 1.65 {0.5*tclk} 1.65 {1*tclk} 1.3 {1.5*tclk} 1.65
+ {2*tclk} 1.65 {2.5*tclk} 1.7005 {3*tclk} 1.65 {3.5*tclk} 1.6 {4*tclk} 1.65 {6*tclk} 1.65)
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
