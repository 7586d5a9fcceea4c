* lull_caparray: stacked MIM arrays of both flying capacitors and the hold capacitor

.subckt lull_caparray CFA_T CFA_B CFB_T CFB_B VDD MID VSS

* Flying capacitor of half A
XA1 CFA_T CFA_B sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=64
XA2 CFA_B CFA_T sky130_fd_pr__cap_mim_m3_2 W=25 L=25 m=64

* Flying capacitor of half B
XB1 CFB_T CFB_B sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=64
XB2 CFB_B CFB_T sky130_fd_pr__cap_mim_m3_2 W=25 L=25 m=64

* Hold capacitor, VDD to MID
XH1 MID VDD sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=16
XH2 VDD MID sky130_fd_pr__cap_mim_m3_2 W=25 L=25 m=16

* Hold capacitor, MID to VSS
XL1 MID VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=16
XL2 VSS MID sky130_fd_pr__cap_mim_m3_2 W=25 L=25 m=16

.ends
