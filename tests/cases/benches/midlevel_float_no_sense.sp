Midlevel case: no sense current for SB1B

.param vdd=3.0 iload=-350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 30k
Vclk CLK 0 0

Vmid MID 0 1.5
Vload MID LOAD 0
Iload LOAD 0 {iload}

* SB1B left out
Vsense_sa2a SENSE_SA2A 0 0
Isense_sa2a 0 SENSE_SA2A PWL(0 0 303.91n 0 304.91n 40u)
Vsense_sa2b SENSE_SA2B 0 0
Isense_sa2b 0 SENSE_SA2B 0
Vsense_sb1a SENSE_SB1A 0 0
Isense_sb1a 0 SENSE_SB1A PWL(0 200u 299.6n 200u 300.6n 0)

* fully-on currents
Vsense_sa2_on SENSE_SA2_ON 0 0
Isense_sa2_on 0 SENSE_SA2_ON 40u
Vsense_sb1_on SENSE_SB1_ON 0 0
Isense_sb1_on 0 SENSE_SB1_ON 200u

.tran 0.01n {6*tclk} 0 {tclk/100}

.control
run
.endc

.include $ROOT/tests/cases/benches/midlevel_sense_read.inc
.include $ROOT/benches/meas/midlevel.inc

.end
