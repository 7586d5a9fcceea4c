* Tracking of MID under a supply ripple

* take the clock period and the ripple from the deck
.csparam tclk={tclk}
.csparam nsettle={nsettle}
.csparam ncycles={ncycles}
.csparam tripple={tripple}
.csparam ripple={ripple}

.control
* check the run against the ripple
* The resampled run can end up to one step early, so the end is read here.
let ripple_start = nsettle*tclk
let ripple_stop = ripple_start + ncycles*tripple
let run_stop = time[length(time) - 1]
if ripple le 0
  echo "ERROR tracking: the deck's ripple of $&ripple V is not positive"
  quit 1
end
if ripple_start lt tclk
  echo "ERROR tracking: the ripple starts at $&ripple_start s, less than one clock period into the run"
  quit 1
end
if run_stop lt ripple_stop - 1e-12
  echo "ERROR tracking: run stops at $&run_stop s, before the ripple ends"
  quit 1
end

* take MID against VDD/2
let offset = -1e30
let offset = v(mid) - v(vdd)/2
if length(offset) lt length(time)
  echo "ERROR tracking: no vector v(mid)"
  quit 1
end
let supply = v(vdd)

* integrate on the points of the run and resample the integral
* The running integral is smooth where MID has sharp edges, so a uniform
* step lets the window ends be read from it by index with little error.
* Vectors made before this line stay in the plot of the run.
let running = integ(offset)
linearize running supply

* mark every figure unmeasured
* A meas that fails leaves its vector untouched, so these values show it.
let supply_max = -1e30
let supply_min = -1e30
let base_end = -1e30
let base_start = -1e30

* place the ripple in the run
let ripple_start = nsettle*tclk
let ripple_stop = ripple_start + ncycles*tripple
let points = length(time)
let last = points - 1

* check that the supply carries the ripple
* Every meas report goes to /dev/null, so that signoff reads only the
* figures printed at the end.
meas tran supply_max max supply from=ripple_start to=ripple_stop > /dev/null
meas tran supply_min min supply from=ripple_start to=ripple_stop > /dev/null
let swing = supply_max - supply_min
if abs(swing - ripple) gt 0.1*ripple
  echo "ERROR tracking: VDD swings $&swing V during the ripple, not $&ripple V"
  quit 1
end

* check the step against the clock period
let step = time[1] - time[0]
let per_period = tclk/step
if per_period lt 20
  echo "ERROR tracking: analysis step $&step s leaves fewer than 20 points per clock period"
  quit 1
end
let whole = floor(per_period)
let fraction = per_period - whole

* average over one clock period ending at every point
let integral_end = running[whole + 1, last]
let integral_start = (1 - fraction)*running[1, last - whole] + fraction*running[0, last - whole - 1]
let sliding = (integral_end - integral_start)/tclk
let ends = time[whole + 1, last]

* take the average of the last period before the ripple
let base_time = ripple_start - tclk
meas tran base_start find running at=base_time > /dev/null
meas tran base_end find running at=ripple_start > /dev/null
if base_start lt -1e29 or base_end lt -1e29
  echo "ERROR tracking: no average of MID before the ripple"
  quit 1
end
let base = (base_end - base_start)/tclk

* find the largest change in both senses while the ripple runs
let inside = (ends ge ripple_start)*(ends le ripple_stop)
if vecmax(inside) lt 1
  echo "ERROR tracking: no averaging window ends inside the ripple"
  quit 1
end
let change = sliding - base
let rise = vecmax(change*inside - 1e9*(1 - inside))
let fall = vecmin(change*inside + 1e9*(1 - inside))

* print the figures
let track_err_mv = 1000*(abs(rise) + abs(fall) + abs(abs(rise) - abs(fall)))/2
let track_rise_mv = 1000*rise
let track_fall_mv = 1000*fall
let track_base_mv = 1000*base
let vdd_pp_mv = 1000*swing
print track_err_mv
print track_rise_mv
print track_fall_mv
print track_base_mv
print vdd_pp_mv
.endc
