Startup case: no net named MID

.param vdd=3.3
.param tclk={1/11.2896meg} tcheck=100u

Vdd VDD 0 PWL(0 0 10u {vdd})

Vout OUT 0 PWL(0 0 10u 1.65 105u 1.65)

.tran 1n 105u 0 5n

.control
run
.endc

.include $ROOT/benches/meas/startup.inc

.end
