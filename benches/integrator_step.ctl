*ng_script
* overshoot and settling of the integrator state after the calibration drive
* The deck saves v(outp), v(outn) and the summing nodes v(xfb.xint.sump) and
* v(xfb.xint.sumn), and runs the transient to 400 ns with the drive ending at
* edge 13.

* drive ends at edge 13, the held level is the mean of the last 50 ns
let t_end = 167.5e-9
let state = v(outp) - v(outn)
let held = 0
meas tran held avg state from=350n to=400n
if abs(held) < 0.05
  echo "ERROR: no held level"
  quit 1
end
let sense = held/abs(held)

* overshoot beyond the held level after the drive
let beyond = sense*(state - held)
let peak_beyond = -1
meas tran peak_beyond max beyond from=$&t_end to=400n
if peak_beyond < -0.5
  echo "ERROR: overshoot measure failed"
  quit 1
end
let overshoot_pct = 100*max(peak_beyond, 0)/abs(held)

* last time outside 0.1% of the held level
let error = abs(state - held)/abs(held)
let t_settle = -1
meas tran t_settle when error=0.001 cross=last from=$&t_end to=400n
if t_settle < 0
  echo "ERROR: settling measure failed"
  quit 1
end
let settle_ns = 1e9*(t_settle - t_end)

* summing-node excursion over the run
let sum_diff = abs(v(xfb.xint.sump) - v(xfb.xint.sumn))
let sum_peak = -1
meas tran sum_peak max sum_diff from=0 to=400n
if sum_peak < 0
  echo "ERROR: summing-node measure failed"
  quit 1
end
let sum_peak_mv = 1000*sum_peak
let held_v = held
echo "held_v = $&held_v"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
echo "sum_peak_mv = $&sum_peak_mv"
