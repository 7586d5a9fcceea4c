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
.subckt float_gates VSS
Vga2a GA2A VSS 1.5
Vga2b GA2B VSS PWL(0 1.5 251.9n 1.5 253.4n 0 400n 0 401.5n 1.5)
Vgb1a GB1A VSS 1.5
Vgb1b GB1B VSS PWL(0 3.0 250n 3.0 251.5n 1.5 400.7n 1.5 402.2n 3.0)
.ends
xdut 0 float_gates

.tran 0.01n {6*tclk} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/midlevel.inc

.end
