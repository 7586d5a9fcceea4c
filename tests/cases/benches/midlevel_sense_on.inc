* Sense currents of the MID-side switches, all fully on

Vsense_sa2a SENSE_SA2A 0 0
Isense_sa2a 0 SENSE_SA2A 40u
Vsense_sa2b SENSE_SA2B 0 0
Isense_sa2b 0 SENSE_SA2B 40u
Vsense_sb1a SENSE_SB1A 0 0
Isense_sb1a 0 SENSE_SB1A 200u
Vsense_sb1b SENSE_SB1B 0 0
Isense_sb1b 0 SENSE_SB1B 200u

Vsense_sa2_on SENSE_SA2_ON 0 0
Isense_sa2_on 0 SENSE_SA2_ON 40u
Vsense_sb1_on SENSE_SB1_ON 0 0
Isense_sb1_on 0 SENSE_SB1_ON 200u
