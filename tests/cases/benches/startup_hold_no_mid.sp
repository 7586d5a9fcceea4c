Startup hold case: no net named MID

.param vdd=3.0
.param tclk={1/11.2896meg} tclkon=30u tcheck=100u

Vdd VDD 0 PWL(0 0 10u {vdd})

Vout OUT 0 PWL(0 0 10u 0.9 30u 0.9 40u 1.5 101u 1.5)

.tran 1n 101u 0 5n

.control
run
.endc

.include $ROOT/benches/meas/startup_hold.inc

.end
