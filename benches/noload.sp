No-load supply current of lull_midrail

.param tclk={1/11.2896meg}
.param nsettle=40 nmeasure=20

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* clock, first edge rising at t = 0
Vclk CLK 0 PULSE(0 {vdd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk})

* nothing on MID
xdut VDD VSS CLK MID lull_midrail

* start MID at VDD/2 to shorten settling
.ic v(MID)={vdd/2}

.tran 0.1n {(nsettle + nmeasure)*tclk} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/noload.inc

.end
