Startup hold case: MID held at 0.6 V for the last microsecond before the clock

.param vdd=3.0
.param tclk={1/11.2896meg} tclkon=30u tcheck=100u

Vdd VDD 0 PWL(0 0 10u {vdd})

* 0.9 V until 28.5 us, 0.6 V from 28.9 us, to VDD/2 once the clock runs
Vmid MID 0 PWL(0 0 10u 0.9 28.5u 0.9 28.9u 0.6 30u 0.6 40u 1.5 101u 1.5)

.tran 1n 101u 0 5n

.control
run
.endc

.include $ROOT/benches/meas/startup_hold.inc

.end
