Tracking case: VDD swings 0.218 V against the deck's 0.2 V, 9 % off

.param vdd=3.3 iload=350u
.param tclk={1/11.2896meg} nsettle=4 ncycles=2
.param tripple=1u ripple=0.2 redge=1n

Vdd VDD STEP {vdd}
Vstep STEP PULSE_RIPPLE PULSE(0 {-0.218/2} {nsettle*tclk} {redge} {redge} 1 2)
Vripple PULSE_RIPPLE 0 PULSE(0 {0.218} {nsettle*tclk} {redge} {redge} {tripple/2 - redge} {tripple})

Bmid MID 0 V = v(VDD)/2

.tran 0.1n {nsettle*tclk + ncycles*tripple} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/tracking.inc

.end
