* Start-up time and level after start-up

* take the clock period and check time from the deck
.csparam tclk={tclk}
.csparam tcheck={tcheck}

.control
* mark every figure unmeasured
* A meas that fails leaves its vector untouched, so these values show it.
let final_level = -1e30
let settle_time = -1e30
let deviation_max = -1e30

* average MID over the last whole clock period
* Every meas report goes to /dev/null, so that signoff reads only the
* figures printed at the end.
let run_stop = time[length(time) - 1]
let last_period = floor(run_stop/tclk)
let final_start = (last_period - 1)*tclk
let final_stop = last_period*tclk
meas tran final_level avg v(mid) from=final_start to=final_stop > /dev/null

* find when MID last enters 5 % of its final level
* The band is symmetric, so the same figure holds for MID pushed up by a
* sunk load. The supply ramp starts at t = 0, so the time is the figure.
if abs(final_level) lt 1e-3
  echo "ERROR startup: final MID level $&final_level V, no band to settle into"
  quit 1
end
let settle_error = abs(v(mid) - final_level)/abs(final_level)
meas tran settle_time when settle_error=0.05 cross=last > /dev/null
if settle_error[length(time) - 1] ge 0.05
  echo "ERROR startup: MID ends outside 5 % of its final level"
  quit 1
end

* measure the deviation over one clock period from tcheck
* The supply starts from 0 V, so the divisor is lifted where it is below
* 1 mV to avoid a division by zero outside the window.
let half_supply = v(vdd)/2
let divisor = half_supply + (half_supply lt 1e-3)
let deviation = 100*abs(v(mid) - half_supply)/divisor
let check_stop = tcheck + tclk
if run_stop lt check_stop - 1e-12
  echo "ERROR startup: run stops at $&run_stop s, before the check period ends"
  quit 1
end
meas tran deviation_max max deviation from=tcheck to=check_stop > /dev/null

* stop on any figure left unmeasured
let missing = 0
foreach figure final_level settle_time deviation_max
  if $figure lt -1e29
    echo "ERROR startup: $figure not measured"
    let missing = missing + 1
  end
end
if missing gt 0
  quit 1
end

* print the figures
let t95_us = 1e6*settle_time
let mid_dev_pct = deviation_max
print t95_us
print mid_dev_pct
.endc
