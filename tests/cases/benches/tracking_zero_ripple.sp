Tracking case: supply without a ripple, and a deck that asks for none

.param vdd=3.3 iload=350u
.param tclk={1/11.2896meg} nsettle=4 ncycles=2
.param tripple=1u ripple=0 redge=1n

Vdd VDD 0 {vdd}

Bmid MID 0 V = v(VDD)/2

.tran 0.1n {nsettle*tclk + ncycles*tripple} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/tracking.inc

.end
