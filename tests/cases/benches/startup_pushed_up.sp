Startup case: MID pushed above its final level by a sunk load

.param vdd=3.3
.param tclk={1/11.2896meg} tcheck=100u

Vdd VDD 0 PWL(0 0 10u {vdd})

* leaves the band upward at 11.2 us and returns at 37.643 us
Vmid MID 0 PWL(0 0 10u 1.65 15u 2.0 30u 2.0 40u 1.65 105u 1.65)

.tran 1n 105u 0 5n

.control
run
.endc

.include $ROOT/benches/meas/startup.inc

.end
