Midlevel case: float that starts with SB1B turning off

.param vdd=3.0 iload=-350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 30k
Vclk CLK 0 0

Vmid MID 0 1.5
Vload MID LOAD 0
Iload LOAD 0 {iload}

* SB1B off at 320.5 ns, SA2B on at 322.2 ns
.subckt float_gates VSS
Vga2a GA2A VSS 1.5
Vga2b GA2B VSS PWL(0 1.5 321.2n 1.5 322.7n 0)
Vgb1a GB1A VSS 1.5
Vgb1b GB1B VSS PWL(0 3.0 320n 3.0 321.5n 1.5)
.ends
xdut 0 float_gates

.tran 0.01n {6*tclk} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/midlevel.inc

.end
