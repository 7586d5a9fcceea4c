Tracking case: capacitive divider, ripple starting upward

.param vdd=3.3 iload=350u
.param tclk={1/11.2896meg} nsettle=4 ncycles=2
.param tripple=1u ripple=0.2 redge=1n

Vdd VDD STEP {vdd}
Vstep STEP PULSE_RIPPLE PULSE(0 {-ripple/2} {nsettle*tclk} {redge} {redge} 1 2)
Vripple PULSE_RIPPLE 0 PULSE(0 {ripple} {nsettle*tclk} {redge} {redge} {tripple/2 - redge} {tripple})

* capacitive divider, 60 pF to VDD and 40 pF to ground
* The 1 GOhm pair holds MID at VDD/2 before the ripple and drifts by
* less than 0.01 % of the step over the run.
C1 VDD MID 60p
C2 MID 0 40p
R1 VDD MID 1g
R2 MID 0 1g

.tran 0.1n {nsettle*tclk + ncycles*tripple} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/tracking.inc

.end
