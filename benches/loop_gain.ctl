*ng_script
* integrator loop gain by double injection at the OTA gates
* The deck provides vinjp/vinjn in series from SUMP/SUMN to GATEP/GATEN and
* iinjp/iinjn from ground into GATEP/GATEN, all at zero AC, and sets
* loop_start and loop_stop in Hz.

* inject voltage differentially
alter vinjp acmag=0.5
alter vinjn acmag=-0.5
ac dec 50 $loop_start $loop_stop
let tv = -(v(sump) - v(sumn))/(v(gatep) - v(gaten))
let aota = (v(outp) - v(outn))/(v(gatep) - v(gaten))
set voltage_plot = $curplot
alter vinjp acmag=0
alter vinjn acmag=0

* inject current differentially
* i(vinj) is the part of the injected current that flows from the gate into
* the summing node, so the current ratio is +ir/(1 - ir).
alter iinjp acmag=0.5
alter iinjn acmag=-0.5
ac dec 50 $loop_start $loop_stop
let ir = i(vinjp) - i(vinjn)
let ti = ir/(1 - ir)
let tv = {$voltage_plot}.tv
let aota = {$voltage_plot}.aota
alter iinjp acmag=0
alter iinjn acmag=0

* combine, then find the crossing
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let adb = db(aota)
let ugf = -1
let phu = 1000
let tpk = -1000
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac tpk max tdb
let loop_failed = 0
if ugf < 0
  let loop_failed = 1
end
if phu > 999
  let loop_failed = 1
end
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
