Noload case: resistor and pulsed current from VDD, triangular MID

.param vdd=3.3
.param tclk={1/11.2896meg} nsettle=2 nmeasure=4

* 100 uA in 33 kOhm and a 1 mA pulse of a quarter period
Vdd VDD 0 {vdd}
Rdd VDD 0 33k
Ipulse VDD 0 PULSE(0 1m 0 0.1n 0.1n {tclk/4} {tclk})

* MID 2 mV above VDD/2 on average with 10 mV peak-to-peak
Vmid MID 0 PULSE({vdd/2 - 0.003} {vdd/2 + 0.007} 0 {tclk/2 - 0.5p} {tclk/2 - 0.5p} 1p {tclk})

.tran 0.01n {(nsettle + nmeasure)*tclk} 0 0.1n

.control
run
.endc

.include $ROOT/benches/meas/noload.inc

.end
