Mid-rail tracking of a square supply ripple, lull_midrail

.param tclk={1/11.2896meg}
.param nsettle=40 ncycles=3
.param tripple=1u ripple=0.2 redge=1n

* supply, square ripple around vdd from the end of settling
* The step source takes the supply down by half the ripple as the pulse
* source rises by all of it, so the ripple starts upward from vdd.
Vdd VDD STEP {vdd}
Vstep STEP PULSE_RIPPLE PULSE(0 {-ripple/2} {nsettle*tclk} {redge} {redge} 1 2)
Vripple PULSE_RIPPLE 0 PULSE(0 {ripple} {nsettle*tclk} {redge} {redge} {tripple/2 - redge} {tripple})
Vss VSS 0 0

* clock, first edge rising at t = 0
Vclk CLK 0 PULSE(0 {vdd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk})

* load on MID, positive iload is drawn
Vload MID LOAD 0
Iload LOAD VSS {iload}

xdut VDD VSS CLK MID lull_midrail

* start MID at VDD/2 to shorten settling
.ic v(MID)={vdd/2}

.tran 0.1n {nsettle*tclk + ncycles*tripple} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/tracking.inc

.end
