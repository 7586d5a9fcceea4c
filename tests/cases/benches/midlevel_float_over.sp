Midlevel case: float of 3.51 ns from SB1A off to SA2A on

.param vdd=3.0 iload=-350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 30k
Vclk CLK 0 0

Vmid MID 0 1.5
Vload MID LOAD 0
Iload LOAD 0 {iload}

* SB1A off at 300.5 ns, SA2A on at 304.01 ns
.subckt float_gates VSS
Vga2a GA2A VSS PWL(0 1.5 303.01n 1.5 304.51n 0)
Vga2b GA2B VSS 1.5
Vgb1a GB1A VSS PWL(0 3.0 300n 3.0 301.5n 1.5)
Vgb1b GB1B VSS 1.5
.ends
xdut 0 float_gates

.tran 0.01n {6*tclk} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/midlevel.inc

.end
