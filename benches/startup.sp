Start-up of lull_midrail from a 10 us supply ramp

.param tclk={1/11.2896meg}
.param tramp=10u tcheck=100u tstop=105u

* supplies, ramp from t = 0
Vdd VDD 0 PWL(0 0 {tramp} {vdd})
Vss VSS 0 0

* clock from t = 0, swinging with the ramping supply
Vtick TICK 0 PULSE(0 1 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
Bclk CLK 0 V=V(TICK)*V(VDD)

* load on MID throughout, positive iload is drawn
Iload MID VSS {iload}

xdut VDD VSS CLK MID lull_midrail

.tran 0.1n {tstop} 0 {tclk/50}

.control
run
.endc

.include $ROOT/benches/meas/startup.inc

.end
