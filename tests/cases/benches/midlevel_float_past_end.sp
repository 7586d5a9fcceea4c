Midlevel case: float ending after the window, in the step across its end

.param vdd=3.0 iload=-350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 30k
Vclk CLK 0 0

Vmid MID 0 1.5
Vload MID LOAD 0
Iload LOAD 0 {iload}

* float 520 to 532 ns, run to 7 periods with steps of up to tclk/10
Vsense_sa2a SENSE_SA2A 0 0
Isense_sa2a 0 SENSE_SA2A 0
Vsense_sa2b SENSE_SA2B 0 0
Isense_sa2b 0 SENSE_SA2B 0
Vsense_sb1a SENSE_SB1A 0 0
Isense_sb1a 0 SENSE_SB1A PWL(0 200u 519.1n 200u 520.1n 0 529n 0 559n 200u)
Vsense_sb1b SENSE_SB1B 0 0
Isense_sb1b 0 SENSE_SB1B 0

* fully-on currents
Vsense_sa2_on SENSE_SA2_ON 0 0
Isense_sa2_on 0 SENSE_SA2_ON 40u
Vsense_sb1_on SENSE_SB1_ON 0 0
Isense_sb1_on 0 SENSE_SB1_ON 200u

.tran 0.01n {7*tclk} 0 {tclk/10}

.control
run
.endc

.include $ROOT/tests/cases/benches/midlevel_sense_read.inc
.include $ROOT/benches/meas/midlevel.inc

.end
