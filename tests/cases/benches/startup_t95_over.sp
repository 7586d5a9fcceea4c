Startup case: MID settles just after 50 us, after an early false crossing

.param vdd=3.3
.param tclk={1/11.2896meg} tcheck=100u

Vdd VDD 0 PWL(0 0 10u {vdd})

* above 95 % at 19.6 us, back below at 22.2 us, above again at 50.875 us
Vmid MID 0 PWL(0 0 20u 1.6 30u 1.45 45u 1.45 55u 1.65 105u 1.65)

.tran 1n 105u 0 5n

.control
run
.endc

.include $ROOT/benches/meas/startup.inc

.end
