Noload case: run shorter than the window

.param vdd=3.3
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 33k
Vmid MID 0 {vdd/2}

.tran 0.01n {(nsettle + nmeasure - 1)*tclk} 0 0.1n

.control
run
.endc

.include $ROOT/benches/meas/noload.inc

.end
