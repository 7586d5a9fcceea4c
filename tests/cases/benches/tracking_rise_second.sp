Tracking case: larger rise second, -8 mV then +12 mV over a 5 mV base

.param vdd=3.3 iload=350u
.param tclk={1/11.2896meg} nsettle=4 ncycles=2
.param tripple=1u ripple=0.2 redge=1n

Vdd VDD STEP {vdd}
Vstep STEP PULSE_RIPPLE PULSE(0 {-ripple/2} {nsettle*tclk} {redge} {redge} 1 2)
Vripple PULSE_RIPPLE 0 PULSE(0 {ripple} {nsettle*tclk} {redge} {redge} {tripple/2 - redge} {tripple})

* MID as VDD/2 plus the error source
Verr ERR 0 PWL(0 0.005 {4*tclk + 100n} 0.005 {4*tclk + 101n} -0.003 {4*tclk + 400n} -0.003 {4*tclk + 401n} 0.005
+ {4*tclk + 600n} 0.005 {4*tclk + 601n} 0.017 {4*tclk + 900n} 0.017 {4*tclk + 901n} 0.005)
Bmid MID 0 V = v(VDD)/2 + v(ERR)

.tran 0.1n {nsettle*tclk + ncycles*tripple} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/tracking.inc

.end
