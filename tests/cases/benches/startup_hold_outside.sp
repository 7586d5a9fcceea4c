Startup hold case: MID ends 5.05 % below VDD/2 at most, VDD 3.0 V

.param vdd=3.0
.param tclk={1/11.2896meg} tclkon=0 tcheck=100u

Vdd VDD 0 PWL(0 0 10u {vdd})

* dips to -0.1 V, then -0.2 V, peaks at 1.8 V, then 2.0 V
* In the check period it falls 5.05 % below VDD/2 first, then rises 3 % above.
Vmid MID 0 PWL(0 0 5u -0.1 8u 0.3 20u -0.2 22u 0.9 50u 1.8 55u 1.8 60u 2.0 70u 1.5
+ 100.01u 1.5 100.02u 1.42425 100.03u 1.5 100.05u 1.5 100.06u 1.545 100.07u 1.5 101u 1.5)

.tran 1n 101u 0 5n

.control
run
.endc

.include $ROOT/benches/meas/startup_hold.inc

.end
