Fully-on resistance and resistance bound of the MID-side switches

* converter held in phase 1 of half A, MID at VDD/2
Vdd VDD 0 {vdd}
Vclk CLK 0 0
Vmid MID 0 {vdd/2}
xdut VDD 0 CLK MID lull_midrail

* gate drive of the switches under test
Vdrive DRIVE 0 0

* SA2 of half A, bottom plate 50 mV below MID
* The gate and plate nets are forced over their drivers, so the plate source
* carries the switch current alone. SB2 of the same half is held off.
ESA2 xdut.ga2a MID 0 DRIVE 1
Vsa2 xdut.cfa_b MID -50m
Vsb2_off xdut.gb2a 0 0

* SB1 of half B, top plate 50 mV above MID, with SA1 of the same half held off
ESB1 xdut.gb1b MID DRIVE 0 1
Vsb1 MID xdut.cfb_t -50m
Vsa1_off xdut.ga1b VDD 0

* one 10 um finger of each type at 1.5 V of drive, body on source
Vbias BIAS 0 50m
Vgate_p BIAS FINGER_P_G 1.5
XFINGER_P FINGER_P_D FINGER_P_G BIAS BIAS sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
Vfinger_p FINGER_P_D 0 0
Vgate_n FINGER_N_G 0 1.5
XFINGER_N FINGER_N_D FINGER_N_G 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
Vfinger_n BIAS FINGER_N_D 0

.dc Vdrive 0 {vdd/2} 5m

.control
run

* mark every figure unmeasured
let on_sa2 = -1e30
let on_sb1 = -1e30
let bound_sa2 = -1e30
let bound_sb1 = -1e30

* read the fully-on currents at the end of the sweep, VDD/2 of drive
let current_sa2 = i(vsa2)
let current_sb1 = i(vsb1)
let last = length(current_sa2) - 1
let on_sa2 = current_sa2[last]
let on_sb1 = current_sb1[last]
foreach figure on_sa2 on_sb1
  if $figure le 0
    echo "ERROR switch_ron: $figure is not positive"
    quit 1
  end
end

* find the drive at one tenth of the fully-on current
let tenth_sa2 = on_sa2/10
let tenth_sb1 = on_sb1/10
meas dc bound_sa2 when i(vsa2)=tenth_sa2 rise=1 > /dev/null
meas dc bound_sb1 when i(vsb1)=tenth_sb1 rise=1 > /dev/null

* stop on any figure left unmeasured
let missing = 0
foreach figure bound_sa2 bound_sb1
  if $figure lt -1e29
    echo "ERROR switch_ron: $figure not measured"
    let missing = missing + 1
  end
end
if missing gt 0
  quit 1
end

* print the figures
let ron_sa2_ohm = 0.05/on_sa2
let ron_sb1_ohm = 0.05/on_sb1
let bound_sa2_v = bound_sa2
let bound_sb1_v = bound_sb1
let finger_n = i(vfinger_n)
let finger_p = i(vfinger_p)
let ronw_n_kohm_um = 10*0.05/finger_n[0]/1000
let ronw_p_kohm_um = 10*0.05/finger_p[0]/1000
print ron_sa2_ohm
print ron_sb1_ohm
print bound_sa2_v
print bound_sb1_v
print ronw_n_kohm_um
print ronw_p_kohm_um
.endc

.end
