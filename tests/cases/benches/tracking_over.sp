Tracking case: change just past 30 mV over a -20 mV base, spike before the base and step after the ripple ignored

.param vdd=3.3 iload=350u
.param tclk={1/11.2896meg} nsettle=4 ncycles=2
.param tripple=1u ripple=0.2 redge=1n

Vdd VDD STEP {vdd}
Vstep STEP PULSE_RIPPLE PULSE(0 {-ripple/2} {nsettle*tclk} {redge} {redge} 1 2)
Vripple PULSE_RIPPLE 0 PULSE(0 {ripple} {nsettle*tclk} {redge} {redge} {tripple/2 - redge} {tripple})

* MID as VDD/2 plus the error source
Verr ERR 0 PWL(0 0.08 {tclk} 0.08 {tclk + 1n} -0.02 {4*tclk + 100n} -0.02 {4*tclk + 101n} 0.01005 {4*tclk + 400n} 0.01005 {4*tclk + 401n} -0.02
+ {4*tclk + 2u + 10n} -0.02 {4*tclk + 2u + 11n} 0.06)
Bmid MID 0 V = v(VDD)/2 + v(ERR)

.tran 0.1n {nsettle*tclk + ncycles*tripple + 400n} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/tracking.inc

.end
