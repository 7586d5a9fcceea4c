Midlevel case: efficiency just below 60 %

.param vdd=3.3 iload=350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rtop VDD MID {0.401*vdd/iload}

* unloaded clock
Vclk CLK 0 PULSE(0 {vdd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk})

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
