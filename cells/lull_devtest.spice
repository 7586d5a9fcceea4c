* lull_devtest: layout library test cell

* Two-stage driver in the VDD-to-MID domain, its two switches, and one
* PMOS in an n-well at MID. NMOS bodies are the isolated p-well at MID.
.subckt lull_devtest VDD VSS MID IN OUT GB BOT
XP1 A IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XN1 A IN MID MID sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
XP2 G A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2
XN2 G A MID MID sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2
XPS OUT G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=200 L=0.5 nf=16
XNS OUT G MID MID sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=16
XPM BOT GB MID MID sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2
.ends
