Startup case: deviation just past 5 % at 100 us, VDD 3.0 V

.param vdd=3.0
.param tclk={1/11.2896meg} tcheck=100u

Vdd VDD 0 PWL(0 0 10u {vdd})

* 10 % spike at 90 us, outside the window, then 5.05 % at 100.04 us
Vmid MID 0 PWL(0 0 10u 1.5 89.98u 1.5 90u 1.65 90.02u 1.5
+ 100.02u 1.5 100.04u 1.57575 100.06u 1.5 105u 1.5)

.tran 1n 105u 0 5n

.control
run
.endc

.include $ROOT/benches/meas/startup.inc

.end
