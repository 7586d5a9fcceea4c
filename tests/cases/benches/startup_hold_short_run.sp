Startup hold case: run ends inside the check period

.param vdd=3.0
.param tclk={1/11.2896meg} tclkon=30u tcheck=100u

Vdd VDD 0 PWL(0 0 10u {vdd})

Vmid MID 0 PWL(0 0 10u 0.9 30u 0.9 40u 1.5 101u 1.5)

.tran 1n 100.05u 0 5n

.control
run
.endc

.include $ROOT/benches/meas/startup_hold.inc

.end
