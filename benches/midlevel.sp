Mid-rail level, ripple and efficiency of lull_midrail

.param tclk={1/11.2896meg}
.param nsettle=40 nmeasure=20

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* clock, first edge rising at t = 0
Vclk CLK 0 PULSE(0 {vdd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk})

* load on MID, positive iload is drawn
Vload MID LOAD 0
Iload LOAD VSS {iload}

xdut VDD VSS CLK MID lull_midrail

* start MID at VDD/2 to shorten settling
* The operating point at CLK = 0 puts each flying capacitor between a rail
* and MID, so both start near VDD/2 without naming inner nets.
.ic v(MID)={vdd/2}

.tran 0.1n {(nsettle + nmeasure)*tclk} 0 {tclk/100}

.control
run
.endc

* sense replicas of the switches next to MID, read after the run
.include $ROOT/benches/meas/switch_sense.inc

.include $ROOT/benches/meas/midlevel.inc

.end
