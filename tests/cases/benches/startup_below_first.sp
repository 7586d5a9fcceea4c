Startup case: 4 % below VDD/2, then 3 % above, at 100 us

.param vdd=3.3
.param tclk={1/11.2896meg} tcheck=100u

Vdd VDD 0 PWL(0 0 10u {vdd})

Vmid MID 0 PWL(0 0 10u 1.65 100.01u 1.65 100.02u 1.584 100.03u 1.65
+ 100.05u 1.65 100.06u 1.6995 100.07u 1.65 105u 1.65)

.tran 1n 105u 0 5n

.control
run
.endc

.include $ROOT/benches/meas/startup.inc

.end
