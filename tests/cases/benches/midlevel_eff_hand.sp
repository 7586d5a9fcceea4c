Midlevel case: efficiency of a resistor from VDD with a clocked load

.param vdd=3.3 iload=350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rtop VDD MID 4k

* clock into 10 kOhm
Vclk CLK 0 PULSE(0 {vdd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
Rclk CLK 0 10k

Vload MID LOAD 0
Iload LOAD 0 {iload}

* MID-side switches, always on
.include $ROOT/tests/cases/benches/midlevel_sense_on.inc

.tran 0.01n {6*tclk} 0 0.02n

.control
run
.endc

.include $ROOT/tests/cases/benches/midlevel_sense_read.inc
.include $ROOT/benches/meas/midlevel.inc

.end
