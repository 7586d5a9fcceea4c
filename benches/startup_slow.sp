Start-up of lull_midrail from a 100 us supply ramp

.param tclk={1/11.2896meg}
.param tramp=100u tclkon=0
.param tcheck=199u tstop={tcheck + 1u}

* supplies, ramp from t = 0
Vdd VDD 0 PWL(0 0 {tramp} {vdd})
Vss VSS 0 0

* clock from t = 0, swinging with the supply
Vtick TICK 0 PULSE(0 1 {tclkon} 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
Bclk CLK 0 V=V(TICK)*V(VDD)

* load on MID throughout, positive iload is drawn
Iload MID VSS {iload}

xdut VDD VSS CLK MID lull_midrail

* add the well junctions
* The extraction leaves them out, and with MID pushed above VDD the isolated
* p-well to deep n-well junction is what holds MID.
.include $ROOT/benches/wells.inc

.tran 0.1n {tstop} 0 {tclk/50}

.control
run
.endc

.include $ROOT/benches/meas/startup_hold.inc

.end
