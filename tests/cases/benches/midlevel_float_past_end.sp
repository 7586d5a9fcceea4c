Midlevel case: float ending after the window, in the step across its end

.param vdd=3.0 iload=-350u
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

Vdd VDD 0 {vdd}
Rdd VDD 0 30k
Vclk CLK 0 0

Vmid MID 0 1.5
Vload MID LOAD 0
Iload LOAD 0 {iload}

* float 520 to 532.667 ns, run to 7 periods with steps of up to tclk/10
.subckt float_gates VSS
Vga2a GA2A VSS 1.5
Vga2b GA2B VSS 1.5
Vgb1a GB1A VSS PWL(0 3.0 519.5n 3.0 521n 1.5 530n 1.5 534n 3.0)
Vgb1b GB1B VSS 1.5
.ends
xdut 0 float_gates

.tran 0.01n {7*tclk} 0 {tclk/10}

.control
run
.endc

.include $ROOT/benches/meas/midlevel.inc

.end
