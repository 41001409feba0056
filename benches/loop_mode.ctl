*ng_script
* integrator loop gain in one switch configuration
* The deck sets mode, supply (V), the switch states in_on, cal_on, rst_on,
* dac_on and clamp_on (0 or 1) and pm_worst, and provides what loop_gain.ctl
* needs. pm_worst and mode_worst keep the smallest margin so far.

source benches/switches.ctl

* operating point, then the loop
op
let vdiff = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
echo "op $mode: out diff $&vdiff V, out cm $&vocm V"
source benches/loop_gain.ctl
if loop_failed > 0
  echo "ERROR: loop-gain measure failed in $mode"
  quit 1
end
echo "pm_{$mode}_deg = $&pm_deg"
echo "ugf_{$mode}_mhz = $&ugf_mhz"
if pm_deg < $pm_worst
  set pm_worst = "$&pm_deg"
  set mode_worst = $mode
end
