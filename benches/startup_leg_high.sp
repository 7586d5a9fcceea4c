Start-up of lull_midrail with 5 kOhm from VDD to MID and the clock held low until 30 us

.param tclk={1/11.2896meg}
.param tramp=10u tclkon=30u rleg=5k
.param tcheck={tclkon + 70u} tstop={tcheck + 1u}

* supplies, ramp from t = 0
Vdd VDD 0 PWL(0 0 {tramp} {vdd})
Vss VSS 0 0

* clock low until tclkon
Vtick TICK 0 PULSE(0 1 {tclkon} 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
Bclk CLK 0 V=V(TICK)*V(VDD)

* 5 kOhm leg on MID throughout
Rleg VDD MID {rleg}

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
