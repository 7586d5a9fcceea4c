Midlevel case: float open at the end of the run and window

.param vdd=3.0 iload=-350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 30k
Vclk CLK 0 0

Vmid MID 0 1.5
Vload MID LOAD 0
Iload LOAD 0 {iload}

* floats 300.5 to 302.5 ns and from 529 ns to the end
.subckt float_gates VSS
Vga2a GA2A VSS 1.5
Vga2b GA2B VSS 1.5
Vgb1a GB1A VSS PWL(0 3.0 300n 3.0 301.5n 1.5 303n 3.0 528.5n 3.0 530n 1.5)
Vgb1b GB1B VSS 1.5
.ends
xdut 0 float_gates

.tran 0.01n {6*tclk} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/midlevel.inc

.end
