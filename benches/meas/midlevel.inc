* Mid-rail level, ripple, efficiency and float of MID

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
let float_max = -1e30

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

* read the sense currents of the switches next to MID
* The deck names them sense_sa2a, sense_sa2b, sense_sb1a and sense_sb1b,
* with sense_sa2_on and sense_sb1_on for a fully-on switch of each type.
let missing_senses = 0
foreach sense sa2a sa2b sb1a sb1b sa2_on sb1_on
  let current_$sense = -1e30
  let current_$sense = sense_$sense
  if length(current_$sense) lt length(time)
    echo "ERROR midlevel: no vector sense_$sense"
    let missing_senses = missing_senses + 1
  end
end
if missing_senses gt 0
  quit 1
end

* check the fully-on currents
foreach sense sa2_on sb1_on
  let lowest = vecmin(current_$sense)
  if lowest le 0
    echo "ERROR midlevel: fully-on current sense_$sense reaches $&lowest A"
    quit 1
  end
end

* take the largest current ratio over one tenth
* A switch counts as on while its replica carries at least one tenth of the
* fully-on replica current of its type, that is while its resistance is at
* most ten times the fully-on value. A negative margin means none of the
* four conducts, so MID floats on CH alone.
let ratio_sa2a = current_sa2a/current_sa2_on
let ratio_sa2b = current_sa2b/current_sa2_on
let ratio_sb1a = current_sb1a/current_sb1_on
let ratio_sb1b = current_sb1b/current_sb1_on
let ratio_sa2 = (ratio_sa2a + ratio_sa2b + abs(ratio_sa2a - ratio_sa2b))/2
let ratio_sb1 = (ratio_sb1a + ratio_sb1b + abs(ratio_sb1a - ratio_sb1b))/2
let margin = (ratio_sa2 + ratio_sb1 + abs(ratio_sa2 - ratio_sb1))/2 - 0.1

* find the longest float inside the window
* Crossing times are interpolated between time points, because the
* maximum step (tclk/100) is close to the float itself. The search jumps
* from one threshold crossing to the next, since a loop over every time
* point costs seconds in the control language.
let points = length(time)
let last = points - 1
let segment = vector(last)
let conducting = margin ge 0
let unchanged = 1 - abs(conducting[1,last] - conducting[0,last - 1])

* take the state at the start of the window
let point = floor(mean(time lt window_start)*points + 0.5)
if point lt 1
  let point = 1
  let level = margin[0]
else
  let fraction = (window_start - time[point - 1])/(time[point] - time[point - 1])
  let level = margin[point - 1] + fraction*(margin[point] - margin[point - 1])
end
let floating = level lt 0
let float_start = window_start
let float_max = 0

* walk the crossings up to the end of the window
let search = segment + 1e9*unchanged + 1e9*(segment lt point - 1)
let crossed = vecmin(search)
while crossed lt 1e8
  let before = time[crossed]
  if before ge window_stop
    break
  end
  let previous = margin[crossed]
  let present = margin[crossed + 1]
  let crossing = before + (time[crossed + 1] - before)*previous/(previous - present)
  if (present lt 0) ne floating
    if floating
      let float_stop = crossing
      if float_stop gt window_stop
        let float_stop = window_stop
      end
      if float_stop - float_start gt float_max
        let float_max = float_stop - float_start
      end
      let floating = 0
    else
      let float_start = crossing
      let floating = 1
    end
  end
  let search = search + 1e9*(segment le crossed)
  let crossed = vecmin(search)
end

* close a float still open at the end of the window
if floating
  if window_stop - float_start gt float_max
    let float_max = window_stop - float_start
  end
end

* stop on any figure left unmeasured
let missing = 0
foreach figure mid_max mid_min deviation_max mid_offset vdd_current vdd_power clk_power load_power float_max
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
let float_ns = 1e9*float_max
print mid_dev_pct
print ripple_mv
print mid_avg_mv
print idd_ua
print float_ns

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
