* Supply current and level of MID without a load

* take the window from the deck
.csparam tclk={tclk}
.csparam nsettle={nsettle}
.csparam nmeasure={nmeasure}

.control
* mark every figure unmeasured
* A meas that fails leaves its vector untouched, so these values show it.
let vdd_current = -1e30
let mid_offset = -1e30
let mid_max = -1e30
let mid_min = -1e30

* place the window on whole clock periods
let window_start = nsettle*tclk
let window_stop = (nsettle + nmeasure)*tclk
let run_stop = time[length(time) - 1]
if run_stop lt window_stop - 1e-12
  echo "ERROR noload: run stops at $&run_stop s, before the window ends"
  quit 1
end

* take MID against VDD/2
let offset = -1e30
let offset = v(mid) - v(vdd)/2
if length(offset) lt length(time)
  echo "ERROR noload: no vector v(mid)"
  quit 1
end

* measure the supply current and MID
* Every meas report goes to /dev/null, so that signoff reads only the
* figures printed at the end. The deck must name its supply source Vdd.
meas tran vdd_current avg i(vdd) from=window_start to=window_stop > /dev/null
meas tran mid_offset avg offset from=window_start to=window_stop > /dev/null
meas tran mid_max max v(mid) from=window_start to=window_stop > /dev/null
meas tran mid_min min v(mid) from=window_start to=window_stop > /dev/null

* stop on any figure left unmeasured
let missing = 0
foreach figure vdd_current mid_offset mid_max mid_min
  if $figure lt -1e29
    echo "ERROR noload: $figure not measured"
    let missing = missing + 1
  end
end
if missing gt 0
  quit 1
end

* stop on a supply that takes current in
if vdd_current ge 0
  let taken = -1e6*vdd_current
  echo "ERROR noload: supply current $&taken uA is not positive"
  quit 1
end

* print the figures
let idd_ua = -1e6*vdd_current
let mid_avg_mv = 1000*mid_offset
let ripple_mv = 1000*(mid_max - mid_min)
print idd_ua
print mid_avg_mv
print ripple_mv
.endc
