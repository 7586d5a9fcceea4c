Midlevel case: float read by hand, MID at 1.4 V

.param vdd=3.0 iload=-350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 30k
Vclk CLK 0 0

Vmid MID 0 1.4
Vload MID LOAD 0
Iload LOAD 0 {iload}

* SB1A falls from 200 to 202 ns, SA2A from 201 to 204 ns
.subckt float_gates VSS
Vga2a GA2A VSS PWL(0 1.4 201n 1.4 204n 0)
Vga2b GA2B VSS 1.4
Vgb1a GB1A VSS PWL(0 3.0 200n 3.0 202n 1.4)
Vgb1b GB1B VSS 1.4
.ends
xdut 0 float_gates

.tran 0.01n {6*tclk} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/midlevel.inc

.end
