* lull_midrail two-phase interleaved 2:1 mid-rail converter

* full-domain logic
.subckt lull_inv_1 A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends

.subckt lull_inv_dly A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
.ends

.subckt lull_inv_4 A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
.ends

.subckt lull_inv_8 A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5
.ends

.subckt lull_nor2 A B Y VDD VSS
XPA X A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5
XPB Y B X VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5
XNA Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XNB Y B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends

* output stages, upper domain (MID to VDD) with the NMOS in the isolated p-well at MID
.subckt lull_drvh_a IN OUT VDD MID
XP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 m=2
XN OUT IN MID MID sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 m=2
.ends

.subckt lull_drvh_b IN OUT VDD MID
XP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
XN OUT IN MID MID sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
.ends

* output stages, lower domain (VSS to MID), supplied from MID directly
.subckt lull_drvl_a IN OUT MID VSS
XP OUT IN MID MID sky130_fd_pr__pfet_g5v0d10v5 W=25 L=0.5 m=2
XN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
.ends

.subckt lull_drvl_b IN OUT MID VSS
XP OUT IN MID MID sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5
XN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
.ends

* one half: four switches around the flying capacitor
.subckt lull_half GA1 GA2 GB1 GB2 CT CB VDD MID VSS
XSA1 CT GA1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=21 L=0.5 m=20
XSA2 CB GA2 MID MID sky130_fd_pr__pfet_g5v0d10v5 W=21 L=0.5 m=20
XSB1 CT GB1 MID MID sky130_fd_pr__nfet_g5v0d10v5 W=21 L=0.5 m=6
XSB2 CB GB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=21 L=0.5 m=6
.ends

.subckt lull_midrail VDD VSS CLK MID
* clock input and non-overlap generator
XI0 CLK CKB VDD VSS lull_inv_1
XI1 CKB CK VDD VSS lull_inv_1
XN1 CK P2D P1N VDD VSS lull_nor2
XN2 CKB P1D P2N VDD VSS lull_nor2
XD10 P1N D10 VDD VSS lull_inv_dly
XD11 D10 D11 VDD VSS lull_inv_dly
XD12 D11 D12 VDD VSS lull_inv_dly
XD13 D12 P1D VDD VSS lull_inv_dly
XD20 P2N D20 VDD VSS lull_inv_dly
XD21 D20 D21 VDD VSS lull_inv_dly
XD22 D21 D22 VDD VSS lull_inv_dly
XD23 D22 P2D VDD VSS lull_inv_dly

* phase buffers
XB10 P1N P1X VDD VSS lull_inv_1
XB11 P1X P1 VDD VSS lull_inv_4
XB12 P1 P1B VDD VSS lull_inv_8
XB20 P2N P2X VDD VSS lull_inv_1
XB21 P2X P2 VDD VSS lull_inv_4
XB22 P2 P2B VDD VSS lull_inv_8

* half A drivers and switches, SA on phase 1
XHA1 P1 GA1A VDD MID lull_drvh_a
XHA2 P1 GA2A MID VSS lull_drvl_a
XHA3 P2B GB1A VDD MID lull_drvh_b
XHA4 P2B GB2A MID VSS lull_drvl_b
XHA GA1A GA2A GB1A GB2A CFA_T CFA_B VDD MID VSS lull_half

* half B drivers and switches, SA on phase 2
XHB1 P2 GA1B VDD MID lull_drvh_a
XHB2 P2 GA2B MID VSS lull_drvl_a
XHB3 P1B GB1B VDD MID lull_drvh_b
XHB4 P1B GB2B MID VSS lull_drvl_b
XHB GA1B GA2B GB1B GB2B CFB_T CFB_B VDD MID VSS lull_half

* flying capacitors and hold capacitor, stacked MIM units of 25 um
XCA1 CFA_T CFA_B sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=54
XCA2 CFA_B CFA_T sky130_fd_pr__cap_mim_m3_2 W=25 L=25 m=54
XCB1 CFB_T CFB_B sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=54
XCB2 CFB_B CFB_T sky130_fd_pr__cap_mim_m3_2 W=25 L=25 m=54
XCH1 MID VDD sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=18
XCH2 VDD MID sky130_fd_pr__cap_mim_m3_2 W=25 L=25 m=18
XCL1 MID VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=18
XCL2 VSS MID sky130_fd_pr__cap_mim_m3_2 W=25 L=25 m=18
.ends
