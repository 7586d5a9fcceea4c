* MID-side gates held fully on

.subckt midlevel_gates_on MID
Vga2a MID GA2A 1.5
Vga2b MID GA2B 1.5
Vgb1a GB1A MID 1.5
Vgb1b GB1B MID 1.5
.ends
