Midlevel case: float that starts with SA2A turning off

.param vdd=3.0 iload=-350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 30k
Vclk CLK 0 0

Vmid MID 0 1.5
Vload MID LOAD 0
Iload LOAD 0 {iload}

* SA2A off at 350.5 ns, SB1A on at 353.25 ns
.subckt float_gates VSS
Vga2a GA2A VSS PWL(0 0 350n 0 351.5n 1.5)
Vga2b GA2B VSS 1.5
Vgb1a GB1A VSS PWL(0 1.5 352.25n 1.5 353.75n 3.0)
Vgb1b GB1B VSS 1.5
.ends
xdut 0 float_gates

.tran 0.01n {6*tclk} 0 {tclk/100}

.control
run
.endc

.include $ROOT/benches/meas/midlevel.inc

.end
