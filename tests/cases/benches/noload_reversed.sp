Noload case: current pushed into the supply

.param vdd=3.3
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Iin 0 VDD 100u
Vmid MID 0 {vdd/2}

.tran 0.01n {(nsettle + nmeasure)*tclk} 0 0.1n

.control
run
.endc

.include $ROOT/benches/meas/noload.inc

.end
