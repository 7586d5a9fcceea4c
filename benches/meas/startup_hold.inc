* Level of MID after a start-up case

* take the clock period, clock start and check time from the deck
.csparam tclk={tclk}
.csparam tclkon={tclkon}
.csparam tcheck={tcheck}

.control
* mark every figure unmeasured
* A meas that fails leaves its vector untouched, so these values show it.
let final_level = -1e30
let deviation_max = -1e30
let settle_time = -1e30
let held_level = -1e30
let mid_min = -1e30
let mid_max = -1e30

* stop when the run ends before the check period does
let run_stop = time[length(time) - 1]
let check_stop = tcheck + tclk
if run_stop lt check_stop - 1e-12
  echo "ERROR startup_hold: run stops at $&run_stop s, before the check period ends"
  quit 1
end

* average MID and find its largest deviation from VDD/2 over one clock period from tcheck
* The supply starts from 0 V, so the divisor is lifted where it is below
* 1 mV to avoid a division by zero outside the window.
let half_supply = v(vdd)/2
let divisor = half_supply + (half_supply lt 1e-3)
let deviation = 100*abs(v(mid) - half_supply)/divisor
meas tran final_level avg v(mid) from=tcheck to=check_stop > /dev/null
meas tran deviation_max max deviation from=tcheck to=check_stop > /dev/null
meas tran mid_min min v(mid) from=0 to=check_stop > /dev/null
meas tran mid_max max v(mid) from=0 to=check_stop > /dev/null

* average MID over the last microsecond before the clock starts
if tclkon gt 2e-6
  let held_start = tclkon - 1e-6
  meas tran held_level avg v(mid) from=held_start to=tclkon > /dev/null
end

* find when MID last enters 5 % of its final level, for a MID that ends near VDD/2
if deviation_max lt 5
  let settle_error = abs(v(mid) - final_level)/abs(final_level)
  meas tran settle_time when settle_error=0.05 cross=last > /dev/null
end

* stop on a figure left unmeasured
let missing = 0
foreach figure final_level deviation_max mid_min mid_max
  if $figure lt -1e29
    echo "ERROR startup_hold: $figure not measured"
    let missing = missing + 1
  end
end
if tclkon gt 2e-6
  if held_level lt -1e29
    echo "ERROR startup_hold: held_level not measured"
    let missing = missing + 1
  end
end
if deviation_max lt 5
  if settle_time lt -1e29
    echo "ERROR startup_hold: settle_time not measured"
    let missing = missing + 1
  end
end
if missing gt 0
  quit 1
end

* print the figures
* A MID that ends outside the band gets a message in place of t95_us, so a
* hang shows in the log and no settling time is judged for it.
let mid_end_v = final_level
let mid_dev_pct = deviation_max
let mid_min_v = mid_min
let mid_max_v = mid_max
print mid_end_v
print mid_dev_pct
print mid_min_v
print mid_max_v
if tclkon gt 2e-6
  let mid_held_v = held_level
  print mid_held_v
end
if deviation_max lt 5
  let t95_us = 1e6*settle_time
  print t95_us
else
  echo "startup_hold: MID ends $&deviation_max % from VDD/2, outside the 5 % band"
end
.endc
