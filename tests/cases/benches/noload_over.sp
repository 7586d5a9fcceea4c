Noload case: supply current just past 150 uA, spike before the window ignored

.param vdd=3.3
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

* 3.3 V / 21926.91 Ohm = 150.5 uA, and 10 mA in the first half period
Vdd VDD 0 {vdd}
Rdd VDD 0 21926.91
Ispike VDD 0 PWL(0 0.01 {0.5*tclk} 0.01 {0.5*tclk + 0.1n} 0)
Vmid MID 0 {vdd/2}

.tran 0.01n {(nsettle + nmeasure)*tclk} 0 0.1n

.control
run
.endc

.include $ROOT/benches/meas/noload.inc

.end
