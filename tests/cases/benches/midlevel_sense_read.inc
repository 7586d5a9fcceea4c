* Sense currents of a case deck, named for the measurement

* This block must follow the one that runs the simulation.
.control
let sense_sa2a = i(vsense_sa2a)
let sense_sa2b = i(vsense_sa2b)
let sense_sb1a = i(vsense_sb1a)
let sense_sb1b = i(vsense_sb1b)
let sense_sa2_on = i(vsense_sa2_on)
let sense_sb1_on = i(vsense_sb1_on)
.endc
