* Mid-rail level, ripple and efficiency

* take the window and load from the deck
.csparam tclk={tclk}
.csparam nsettle={nsettle}
.csparam nmeasure={nmeasure}
.csparam iload={iload}

.control
* mark every figure unmeasured
* A meas that fails leaves its vector untouched, so these values show it.
let mid_max = -1e30
let mid_min = -1e30
let deviation_max = -1e30
let mid_offset = -1e30
let vdd_current = -1e30
let vdd_power = -1e30
let clk_power = -1e30
let load_power = -1e30

* place the window on whole clock periods
let window_start = nsettle*tclk
let window_stop = (nsettle + nmeasure)*tclk
let run_stop = time[length(time) - 1]
if run_stop lt window_stop - 1e-12
  echo "ERROR midlevel: run stops at $&run_stop s, before the window ends"
  quit 1
end

* measure MID against VDD/2
* Every meas report goes to /dev/null, so that signoff reads only the
* figures printed at the end.
let half_supply = v(vdd)/2
let deviation = 100*abs(v(mid) - half_supply)/half_supply
let offset = v(mid) - half_supply
meas tran deviation_max max deviation from=window_start to=window_stop > /dev/null
meas tran mid_max max v(mid) from=window_start to=window_stop > /dev/null
meas tran mid_min min v(mid) from=window_start to=window_stop > /dev/null
meas tran mid_offset avg offset from=window_start to=window_stop > /dev/null

* measure supply, clock and load power
* The deck must name its sources Vdd, Vclk and Vload (0 V in series with
* the load), because power is taken from their branch currents.
let supply_power = -v(vdd)*i(vdd)
let clock_power = -v(clk)*i(vclk)
let delivered_power = v(mid)*i(vload)
meas tran vdd_current avg i(vdd) from=window_start to=window_stop > /dev/null
meas tran vdd_power avg supply_power from=window_start to=window_stop > /dev/null
meas tran clk_power avg clock_power from=window_start to=window_stop > /dev/null
meas tran load_power avg delivered_power from=window_start to=window_stop > /dev/null

* stop on any figure left unmeasured
let missing = 0
foreach figure mid_max mid_min deviation_max mid_offset vdd_current vdd_power clk_power load_power
  if $figure lt -1e29
    echo "ERROR midlevel: $figure not measured"
    let missing = missing + 1
  end
end
if missing gt 0
  quit 1
end

* print the figures
let mid_dev_pct = deviation_max
let ripple_mv = 1000*(mid_max - mid_min)
let mid_avg_mv = 1000*mid_offset
let idd_ua = -1e6*vdd_current
print mid_dev_pct
print ripple_mv
print mid_avg_mv
print idd_ua

* print efficiency for a drawn load only
* A sunk load pushes power into MID, and the ratio then means nothing.
if iload gt 0
  let input_power = vdd_power + clk_power
  if input_power le 0
    echo "ERROR midlevel: input power $&input_power W is not positive"
    quit 1
  end
  let eff_pct = 100*load_power/input_power
  print eff_pct
end
.endc
