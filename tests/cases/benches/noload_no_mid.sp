Noload case: no net named MID

.param vdd=3.3
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 33k
Vout OUT 0 {vdd/2}

.tran 0.01n {(nsettle + nmeasure)*tclk} 0 0.1n

.control
run
.endc

.include $ROOT/benches/meas/noload.inc

.end
