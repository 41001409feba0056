integrator loop gain, differential and common mode
.option num_threads=1
.include spice/fanmash_integrator.spice

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vrefp vrefp 0 1.5
vrefn vrefn 0 0.3
vbuf vbufsrc 0 0.9
rbuf vbufsrc vbuf 20

* The OTA's VCM pin has a source of its own, so the common-mode injection
* reaches the CMFB alone and not the attenuator or the DAC clamp.
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 20

* bias current into the pin, OTA and V-to-I fed by the bias cell
ibias vdda ibias 10u
xbias ibias ib_ota ib_vtoi vdda vdda vss fanmash_bias

* switch controls, conversion state
vinen in_en 0 {vdd}
vinenb in_enb 0 0
vcal cal 0 0
vcalb calb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

* input at VCM through its source impedance
rsrcp vbuf vinp 100
rsrcn vbuf vinn 100

* DAC converting, VREFP on DACP and VREFN on DACN
vdacd dac_d 0 {vdd}
vdacen dac_en 0 {vdd}
vdacclamp dac_clamp 0 0
xdac vrefp vrefn vbuf dac_d dac_en dac_clamp dacp dacn vdda vss fanmash_dac

* The phase logic's NOR latch has one state with P requested, but from a
* zero start Newton fails at ff, 125 C with the resistors high, so the N and
* C phases start off, as a transient from either state of the latch settles.
.nodeset v(xdac.an)=0 v(xdac.ac)=0 v(xdac.fbn)=0 v(xdac.fbc)=0

* integrator with its OTA gates opened for injection, on a supply of its own
* so that the OTA's current can be read
vddi vddi 0 {vdd}
xint vinp vinn dacp dacn vcm outp outn in_en in_enb cal calb rst rstb ib_ota vddi vss
+ sump sumn gatep gaten fanmash_integrator_core
vinjp gatep sump dc 0 ac 0
vinjn gaten sumn dc 0 ac 0
iinjp 0 gatep dc 0 ac 0
iinjn 0 gaten dc 0 ac 0

* DC path for the operating point only: 1e11 H across each C is a short at
* DC and open above 1 Hz. The full DAC current then flows in it, as it does
* in C at the same instant of conversion.
lfbp sump fbp 1e11
lfbn sumn fbn 1e11

* output offset for the swing points, 0 V for the loop figures
vswn outn fbp dc 0
vswp outp fbn dc 0

* next stage: attenuator and V-to-I, comparator evaluating
* The V-to-I outputs go to the supply in place of the rings' diodes.
xvtoi outp outn vbuf vdda vdda ib_vtoi vdda vss fanmash_vtoi
vcmpclk cmp_clk 0 {vdd}
xcmp outp outn cmp_clk cmp_q cmp_qb vdda vss fanmash_comparator

* The latch is bistable with its clock high, so the operating point is
* steered to one decision.
.nodeset v(xcmp.sn)=0 v(xcmp.rn)={vdd} v(cmp_q)={vdd} v(cmp_qb)=0

* wire loads of the feedback path
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_dacp dacp vss 5f
cw_dacn dacn vss 5f

.control
set num_threads=1
save v(vdda) v(outp) v(outn) v(sump) v(sumn) v(gatep) v(gaten) v(vcm) v(xint.xota.vs) v(xint.xota.tail) v(xint.xota.sub) i(vinjp) i(vinjn) i(vddi)
op
let supply = v(vdda)
set supply = "$&supply"
let tail = v(xint.xota.tail)
let vdiff = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
echo "op: tail $&tail V, out diff $&vdiff V, out cm $&vocm V"
let tail_headroom_mv = 1000*v(xint.xota.tail)
echo "tail_headroom_mv = $&tail_headroom_mv"
let startup_gate_mv = 1000*v(xint.xota.sub)
echo "startup_gate_mv = $&startup_gate_mv"

* OTA current from a short transient
* Shrink the DC paths for the transient, because the 1e11 H stalls the first step.
alter lfbp 1m
alter lfbn 1m
tran 1n 2u
let ivdd = -1
meas tran ivdd avg i(vddi) from=1u to=2u
if ivdd > -1e-6
  echo "ERROR: OTA supply current measure failed"
  quit 1
end
let ota_idd_ua = -1e6*ivdd
echo "ota_idd_ua = $&ota_idd_ua"

* differential loop gain in each configuration of the integrator
* The reset closes the loop through the switches alone, at a feedback factor
* near one, where conversion divides it by C against the gate capacitance.
alter lfbp 1e11
alter lfbn 1e11
set loop_start = 1
set loop_stop = 1g

* conversion, with the OTA gain read from the same run
set mode = conversion
set in_on = 1
set cal_on = 0
set rst_on = 0
set dac_on = 1
set clamp_on = 0
set pm_worst = 1000
source benches/loop_mode.ctl
let a0 = -1000
let gbw = -1
meas ac a0 find adb at=10
meas ac gbw when adb=0 fall=1
if (a0 < -999) or (gbw < 0)
  echo "ERROR: OTA gain measure failed"
  quit 1
end
let gbw_mhz = gbw/1e6
let dc_gain_db = a0
echo "loop peak $&tpk dB"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"

* calibration drive: Rcal and the DAC on the summing nodes
set mode = drive
set in_on = 0
set cal_on = 1
source benches/loop_mode.ctl

* hold entry, far end of Rdac clamped to VCM
set mode = clamp
set cal_on = 0
set dac_on = 0
set clamp_on = 1
source benches/loop_mode.ctl

* hold, every switch open
set mode = hold
set clamp_on = 0
source benches/loop_mode.ctl

* integrator reset, DAC disabled
set mode = reset
set rst_on = 1
source benches/loop_mode.ctl

* reset with the DAC clamp, as while RST_N is low
set mode = reset_clamp
set clamp_on = 1
source benches/loop_mode.ctl

* worst configuration for the row; the rest in conversion again
if $pm_worst > 999
  echo "ERROR: no configuration measured"
  quit 1
end
echo "worst margin in $mode_worst"
echo "pm_deg = $pm_worst"
set in_on = 1
set rst_on = 0
set dac_on = 1
set clamp_on = 0
source benches/switches.ctl

* common-mode loop, from the OTA's VCM pin to the sensed average
alter vcm acmag=1
ac dec 50 1 1g
let h = v(xint.xota.vs)/v(vcm)
let tcm = h/(1 - h)
let tcmdb = db(tcm)
let tcmph = 180*cph(tcm)/pi
let cmugf = -1
let cmphu = 1000
meas ac cmugf when tcmdb=0 fall=1
meas ac cmphu find tcmph when tcmdb=0 fall=1
if (cmugf < 0) or (cmphu > 999)
  echo "ERROR: common-mode loop measure failed"
  quit 1
end
let cm_pm_deg = 180 + cmphu
let cm_ugf_mhz = cmugf/1e6
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
alter vcm acmag=0

* DC gain with each output 0.45 V away from VCM, both signs
alter vinjp acmag=0.5
alter vinjn acmag=-0.5
foreach sign 1 -1
  let swing = 0.45*$sign
  let swing_neg = -swing
  alter vswp dc=$&swing
  alter vswn dc=$&swing_neg
  set side = pos
  if $sign < 0
    set side = neg
  end
  op
  let vdiff = v(outp) - v(outn)
  echo "op: out diff $&vdiff V"
  ac dec 10 1 100
  let asw = db((v(outp) - v(outn))/(v(gatep) - v(gaten)))
  let gain_swing = -1000
  meas ac gain_swing find asw at=10
  if gain_swing < -999
    echo "ERROR: swing gain measure failed"
    quit 1
  end
  let dc_gain_swing_{$side}_db = gain_swing
  echo "dc_gain_swing_{$side}_db = $&gain_swing"
end

* analysis time of the whole run, read by benches/cpu_time.py
rusage time
.endc
.end
