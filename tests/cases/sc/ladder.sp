Ideal-switch ladder of the interleaved 2:1 converter

.param vdd=3.0 iload=350u cf=120p ch=80p rsa1=10 rsa2=10 rsb1=10 rsb2=10 tfloat=2n fsw=11.2896meg
.param tclk={1/fsw} ton={tclk/2 - tfloat} tedge=1p
.param nsettle=300 nmeasure=20

* supply and load
Vdd VDD 0 {vdd}
Iload MID 0 {iload}

* phase a closes SA1 and SA2 of half A and SB1 and SB2 of half B
Va PA 0 PULSE(0 1 0 {tedge} {tedge} {ton - tedge} {tclk})
Vb PB 0 PULSE(0 1 {tclk/2} {tedge} {tedge} {ton - tedge} {tclk})
.model sa1 sw vt=0.5 vh=0.1 ron={rsa1} roff=1e12
.model sa2 sw vt=0.5 vh=0.1 ron={rsa2} roff=1e12
.model sb1 sw vt=0.5 vh=0.1 ron={rsb1} roff=1e12
.model sb2 sw vt=0.5 vh=0.1 ron={rsb2} roff=1e12

* half A
SA1A VDD CFA_T PA 0 sa1
SA2A CFA_B MID PA 0 sa2
SB1A CFA_T MID PB 0 sb1
SB2A CFA_B 0 PB 0 sb2
CFA CFA_T CFA_B {cf}

* half B, half a period later
SA1B VDD CFB_T PB 0 sa1
SA2B CFB_B MID PB 0 sa2
SB1B CFB_T MID PA 0 sb1
SB2B CFB_B 0 PA 0 sb2
CFB CFB_T CFB_B {cf}

* hold capacitor split between the rails
CHH VDD MID {ch/2}
CHL MID 0 {ch/2}

.ic v(MID)={vdd/2} v(CFA_T)={vdd} v(CFA_B)={vdd/2} v(CFB_T)={vdd/2} v(CFB_B)=0

.tran 10p {(nsettle + nmeasure)*tclk} 0 20p

* hand the window to the control block
.csparam tclk={tclk}
.csparam nsettle={nsettle}
.csparam nmeasure={nmeasure}
.csparam vdd={vdd}

.control
run
let window_start = nsettle*tclk
let window_stop = (nsettle + nmeasure)*tclk
let offset = v(mid) - vdd/2
meas tran mid_average avg offset from=window_start to=window_stop > /dev/null
meas tran mid_high max offset from=window_start to=window_stop > /dev/null
meas tran mid_low min offset from=window_start to=window_stop > /dev/null
let droop_mv = 1000*mid_average
let ripple_mv = 1000*(mid_high - mid_low)
let high = abs(mid_high)
let low = abs(mid_low)
let deviation_mv = 500*(high + low + abs(high - low))
print droop_mv
print ripple_mv
print deviation_mv
.endc

.end
