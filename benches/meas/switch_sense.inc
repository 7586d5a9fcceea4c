* Sense replicas of the MID-side switches

* Each replica is one finger of its switch with 50 mV from drain to source
* and its body on its source, as the switch is drawn, so the ratio of two
* replica currents is the ratio of the switch conductances.

* replica bias
Vsense_bias SENSE_BIAS 0 50m

* copy the drive of SA2, source and n-well at the bias
ESENSE_SA2A SENSE_SA2A_G SENSE_BIAS xdut.ga2a MID 1
XSENSE_SA2A 0 SENSE_SA2A_G SENSE_BIAS SENSE_BIAS sky130_fd_pr__pfet_g5v0d10v5 W=21 L=0.5
ESENSE_SA2B SENSE_SA2B_G SENSE_BIAS xdut.ga2b MID 1
XSENSE_SA2B 0 SENSE_SA2B_G SENSE_BIAS SENSE_BIAS sky130_fd_pr__pfet_g5v0d10v5 W=21 L=0.5

* copy the drive of SB1, source and isolated p-well at ground
ESENSE_SB1A SENSE_SB1A_G 0 xdut.gb1a MID 1
XSENSE_SB1A SENSE_BIAS SENSE_SB1A_G 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=21 L=0.5
ESENSE_SB1B SENSE_SB1B_G 0 xdut.gb1b MID 1
XSENSE_SB1B SENSE_BIAS SENSE_SB1B_G 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=21 L=0.5

* hold one replica of each type fully on
* A gate swings by VDD/2 in its stacked domain, so VDD/2 is the full drive.
VSENSE_SA2_ON SENSE_BIAS SENSE_SA2_ON_G {vdd/2}
XSENSE_SA2_ON 0 SENSE_SA2_ON_G SENSE_BIAS SENSE_BIAS sky130_fd_pr__pfet_g5v0d10v5 W=21 L=0.5
VSENSE_SB1_ON SENSE_SB1_ON_G 0 {vdd/2}
XSENSE_SB1_ON SENSE_BIAS SENSE_SB1_ON_G 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=21 L=0.5

* keep the static drain current of every replica
* The terminal current of a replica also carries the displacement current of
* its gate, which on a switch edge is several times the current at the bound,
* so the model's own drain current is read instead of a 0 V source.
.save all
+ @m.xsense_sa2a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xsense_sa2b.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xsense_sb1a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xsense_sb1b.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xsense_sa2_on.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xsense_sb1_on.msky130_fd_pr__nfet_g5v0d10v5[id]

* name the sense currents for the measurement
* This block must follow the one that runs the simulation.
.control
let sense_sa2a = @m.xsense_sa2a.msky130_fd_pr__pfet_g5v0d10v5[id]
let sense_sa2b = @m.xsense_sa2b.msky130_fd_pr__pfet_g5v0d10v5[id]
let sense_sb1a = @m.xsense_sb1a.msky130_fd_pr__nfet_g5v0d10v5[id]
let sense_sb1b = @m.xsense_sb1b.msky130_fd_pr__nfet_g5v0d10v5[id]
let sense_sa2_on = @m.xsense_sa2_on.msky130_fd_pr__pfet_g5v0d10v5[id]
let sense_sb1_on = @m.xsense_sb1_on.msky130_fd_pr__nfet_g5v0d10v5[id]
.endc
