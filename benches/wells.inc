* Well junctions of lull_midrail

* junctions at the drawn areas
* Magic extracts no diode for the isolated p-well or the deep n-well, and
* with MID above VDD the p-well to deep n-well junction is what clamps MID.
* The n-wells of SA2 and of the lower output stages sit at MID, so their
* junction to the substrate is added too. Areas in um2 and perimeters in
* um, as drawn in build/gds/lull_midrail.gds.
.param pwell_area=1031.659 pwell_perim=134.36
.param dnwell_area=1184.295 dnwell_perim=143.16
.param nwell_mid_area=2114.656 nwell_mid_perim=377.28
Dpwell MID VDD well_pw2dn area={pwell_area} pj={pwell_perim}
Ddnwell VSS VDD well_ps2dn area={dnwell_area} pj={dnwell_perim}
Dnwell_mid VSS MID well_pd2nw area={nwell_mid_area} pj={nwell_mid_perim}

* junction models of the kit, less their series resistance
* The kit gives rs as 900e-12 per um2, so at these areas it is below 1e-12
* Ohm. The internal node it adds resolves the diode current only to about
* 0.3 mA and the operating point fails, so rs is left out. Every other
* value is copied from the kit file
* sky130A/libs.tech/combined/continuous/models_diodes.spice: well_pw2dn is
* the card diodeint of subcircuit sky130_fd_pr__model__parasitic__diode_pw2dn,
* well_ps2dn the card sky130_fd_pr__model__parasitic__diode_ps2dn_diode of
* subcircuit sky130_fd_pr__model__parasitic__diode_ps2dn, and well_pd2nw the
* card diodeint of subcircuit sky130_fd_pr__model__parasitic__diode_pd2nw.
.model well_pw2dn d
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 3.0
+ tref = 30
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
.model well_ps2dn d
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_dnw_sub_cj*1e-12}
+ mj = 0.49
+ pb = 0.5348
+ cjsw = {8.1664e-010*1e-6*sw_func_dnw_sub_cj}
+ mjsw = 0.20024
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 6.1049e-017
+ jsw = 8.1115e-016
+ n = 1.0791
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 1.0
+ tref = 30
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
.model well_pd2nw d
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_nw_pw_cj*1e-12}
+ mj = 0.4509
+ pb = 0.5348
+ cjsw = {5.822e-010*1e-6*sw_func_nw_pw_cj}
+ mjsw = 0.2433
+ php = 0.5348
+ cta = 0.00165
+ ctp = 0.0008
+ tpb = 0.0022563
+ tphp = 0.00165
+ js = 4.21e-018
+ jsw = 4.94e-018
+ n = 1.0791
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.848/sw_func_nw_pw_cj}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 5.2
+ tref = 30
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
