Startup hold case: MID ends 4.95 % above VDD/2 at most, VDD 3.0 V

.param vdd=3.0
.param tclk={1/11.2896meg} tclkon=0 tcheck=100u

Vdd VDD 0 PWL(0 0 10u {vdd})

* dips to -0.2 V, then -0.1 V, peaks at 2.0 V, then 1.8 V
* In the check period it rises 4.95 % above VDD/2 first, then falls 3 % below.
Vmid MID 0 PWL(0 0 5u -0.2 8u 0.3 20u -0.1 22u 0.9 50u 2.0 55u 1.8 60u 1.8 70u 1.5
+ 100.01u 1.5 100.02u 1.57425 100.03u 1.5 100.05u 1.5 100.06u 1.455 100.07u 1.5 101u 1.5)

.tran 1n 101u 0 5n

.control
run
.endc

.include $ROOT/benches/meas/startup_hold.inc

.end
