Midlevel case: floats before the window and across its start

.param vdd=3.0 iload=-350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 30k
Vclk CLK 0 0

Vmid MID 0 1.5
Vload MID LOAD 0
Iload LOAD 0 {iload}

* floats 100 to 110 ns and 172 to 180.5 ns
.subckt float_gates VSS
Vga2a GA2A VSS 1.5
Vga2b GA2B VSS 1.5
Vgb1a GB1A VSS PWL(0 3.0 99.5n 3.0 101n 1.5 109n 1.5 110.5n 3.0 171.5n 3.0 173n 1.5 179.5n 1.5 181n 3.0)
Vgb1b GB1B VSS 1.5
.ends
xdut 0 float_gates

.tran 0.01n {6*tclk} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/midlevel.inc

.end
