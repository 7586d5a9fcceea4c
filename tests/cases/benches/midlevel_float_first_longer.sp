Midlevel case: a float of 2.4 ns, then one of 1.2 ns

.param vdd=3.0 iload=-350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 30k
Vclk CLK 0 0

Vmid MID 0 1.5
Vload MID LOAD 0
Iload LOAD 0 {iload}

* floats 250.5 to 252.9 ns and 400.5 to 401.7 ns
Vsense_sa2a SENSE_SA2A 0 0
Isense_sa2a 0 SENSE_SA2A 0
Vsense_sa2b SENSE_SA2B 0 0
Isense_sa2b 0 SENSE_SA2B PWL(0 0 252.8n 0 253.8n 40u 399.6n 40u 400.6n 0)
Vsense_sb1a SENSE_SB1A 0 0
Isense_sb1a 0 SENSE_SB1A 0
Vsense_sb1b SENSE_SB1B 0 0
Isense_sb1b 0 SENSE_SB1B PWL(0 200u 249.6n 200u 250.6n 0 401.6n 0 402.6n 200u)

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
