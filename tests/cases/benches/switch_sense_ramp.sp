Switch sense case: gate ramps through the replicas at tt, 3.3 V and 27 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3
.temp 27

Vmid MID 0 {vdd/2}

* slow ramps of 10 mV/ns on half A, edges of 0.3 ns on half B
.subckt ramp_gates MID
Vga2a MID GA2A PWL(0 0 5n 0 170n 1.65)
Vgb1a GB1A MID PWL(0 0 5n 0 170n 1.65)
Vga2b MID GA2B PWL(0 0 5n 0 5.3n 1.65 100n 1.65 100.3n 0)
Vgb1b GB1B MID PWL(0 0 5n 0 5.3n 1.65 100n 1.65 100.3n 0)
.ends
xdut MID ramp_gates

.tran 1p 200n 0 10p

.control
run
.endc

.include $ROOT/benches/meas/switch_sense.inc

.control
* find the drive at which each replica crosses one tenth of the fully-on current
let drive_sa2a = v(mid) - v(xdut.ga2a)
let drive_sa2b = v(mid) - v(xdut.ga2b)
let drive_sb1a = v(xdut.gb1a) - v(mid)
let drive_sb1b = v(xdut.gb1b) - v(mid)
let tenth_sa2 = sense_sa2_on[0]/10
let tenth_sb1 = sense_sb1_on[0]/10
meas tran time_sa2a when sense_sa2a=tenth_sa2 rise=1 > /dev/null
meas tran time_sb1a when sense_sb1a=tenth_sb1 rise=1 > /dev/null
meas tran time_sa2b_on when sense_sa2b=tenth_sa2 rise=1 > /dev/null
meas tran time_sb1b_on when sense_sb1b=tenth_sb1 rise=1 > /dev/null
meas tran time_sa2b_off when sense_sa2b=tenth_sa2 fall=1 > /dev/null
meas tran time_sb1b_off when sense_sb1b=tenth_sb1 fall=1 > /dev/null
meas tran slow_sa2_v find drive_sa2a at=time_sa2a > /dev/null
meas tran slow_sb1_v find drive_sb1a at=time_sb1a > /dev/null
meas tran rise_sa2_v find drive_sa2b at=time_sa2b_on > /dev/null
meas tran rise_sb1_v find drive_sb1b at=time_sb1b_on > /dev/null
meas tran fall_sa2_v find drive_sa2b at=time_sa2b_off > /dev/null
meas tran fall_sb1_v find drive_sb1b at=time_sb1b_off > /dev/null

* print the drives
* A crossing that was not found leaves its drive undefined, so its line is missing.
print slow_sa2_v
print slow_sb1_v
print rise_sa2_v
print rise_sb1_v
print fall_sa2_v
print fall_sb1_v
.endc

.end
