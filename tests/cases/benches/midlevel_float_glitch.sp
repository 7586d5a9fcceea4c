Midlevel case: SB1B dips below the threshold and back, then nearly so

.param vdd=3.0 iload=-350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 30k
Vclk CLK 0 0

Vmid MID 0 1.5
Vload MID LOAD 0
Iload LOAD 0 {iload}

* SB1B drive 0.5 V at 301 ns (float 300.5 to 301.5 ns), 1.05 V from 451 to 455 ns
.subckt float_gates VSS
Vga2a GA2A VSS 1.5
Vga2b GA2B VSS 1.5
Vgb1a GB1A VSS 1.5
Vgb1b GB1B VSS PWL(0 3.0 300n 3.0 301n 2.0 302n 3.0 450n 3.0 451n 2.55 455n 2.55 456n 3.0)
.ends
xdut 0 float_gates

.tran 0.01n {6*tclk} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/midlevel.inc

.end
