Startup case: 4 % above VDD/2, then 3 % below, at 100 us

.param vdd=3.3
.param tclk={1/11.2896meg} tcheck=100u

Vdd VDD 0 PWL(0 0 10u {vdd})

* 4.5 % spikes just before the window and in the period after it
Vmid MID 0 PWL(0 0 10u 1.65 99.94u 1.65 99.95u 1.72425 99.96u 1.65
+ 100.01u 1.65 100.02u 1.716 100.03u 1.65 100.05u 1.65 100.06u 1.6005 100.07u 1.65
+ 100.12u 1.65 100.13u 1.72425 100.14u 1.65 105u 1.65)

.tran 1n 105u 0 5n

.control
run
.endc

.include $ROOT/benches/meas/startup.inc

.end
