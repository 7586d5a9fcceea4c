Tracking case: switching sawtooth at the clock period averaged out, 5 mV step in the ripple

.param vdd=3.3 iload=350u
.param tclk={1/11.2896meg} nsettle=4 ncycles=2
.param tripple=1u ripple=0.2 redge=1n

Vdd VDD STEP {vdd}
Vstep STEP PULSE_RIPPLE PULSE(0 {-ripple/2} {nsettle*tclk} {redge} {redge} 1 2)
Vripple PULSE_RIPPLE 0 PULSE(0 {ripple} {nsettle*tclk} {redge} {redge} {tripple/2 - redge} {tripple})

* MID as VDD/2 plus a 50 mV sawtooth at the clock period and a step
Vsaw SAW 0 PULSE(-0.028 0.022 0 {tclk - 0.2n} 0.2n 1p {tclk})
Vstep5 STEP5 0 PWL(0 0 {4*tclk + 300n} 0 {4*tclk + 301n} 0.005 {4*tclk + 700n} 0.005 {4*tclk + 701n} 0)
Bmid MID 0 V = v(VDD)/2 + v(SAW) + v(STEP5)

.tran 0.1n {nsettle*tclk + ncycles*tripple} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/tracking.inc

.end
