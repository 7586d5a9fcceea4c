Startup case: MID leaves the band during the last clock period

.param vdd=3.3
.param tclk={1/11.2896meg} tcheck=100u

Vdd VDD 0 PWL(0 0 10u {vdd})

Vmid MID 0 PWL(0 0 10u 1.65 104.97u 1.65 105u 2.0)

.tran 1n 105u 0 5n

.control
run
.endc

.include $ROOT/benches/meas/startup.inc

.end
