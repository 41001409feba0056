integrator loop gain, differential and common mode
.option num_threads=1
.include spice/fanmash_integrator.spice

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 50
vbuf vbufsrc 0 0.9
rbuf vbufsrc vbuf 50
vrefp vrefp 0 1.5
vrefn vrefn 0 0.3
ibias ibp vss 10u
rbias ibp vss 10meg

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

* DAC ends driven up, 150 Ohm for the DAC switches
rdacp vrefp dacp 150
rdacn vrefn dacn 150

* integrator with its OTA gates opened for injection
xint vinp vinn dacp dacn vcm outp outn in_en in_enb cal calb rst rstb ibp vdda vss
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

* attenuator and comparator loads
xrap1 outp tapp vss sky130_fd_pr__res_high_po_0p69 l=316.9
xrap2 tapp vbuf vss sky130_fd_pr__res_high_po_0p69 l=20.09
xran1 outn tapn vss sky130_fd_pr__res_high_po_0p69 l=316.9
xran2 tapn vbuf vss sky130_fd_pr__res_high_po_0p69 l=20.09
ctapp tapp 0 20f
ctapn tapn 0 20f
ccmpp outp 0 30f
ccmpn outn 0 30f

.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn) v(gatep) v(gaten) v(vcm) v(xint.xota.vs) v(xint.xota.tail) v(xint.xota.sub) i(vinjp) i(vinjn) i(vdda)
op
let tail = v(xint.xota.tail)
let vdiff = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
echo "op: tail $&tail V, out diff $&vdiff V, out cm $&vocm V"
let tail_headroom_mv = 1000*v(xint.xota.tail)
echo "tail_headroom_mv = $&tail_headroom_mv"
let startup_gate_mv = 1000*v(xint.xota.sub)
echo "startup_gate_mv = $&startup_gate_mv"

* supply current, from a short transient
* Shrink the DC paths for the transient, because the 1e11 H stalls the first step.
alter lfbp 1m
alter lfbn 1m
tran 1n 2u
meas tran ivdda avg i(vdda) from=1u to=2u
let ota_idd_ua = -1e6*ivdda
echo "ota_idd_ua = $&ota_idd_ua"

* differential loop, voltage injection
alter lfbp 1e11
alter lfbn 1e11
alter vinjp acmag=0.5
alter vinjn acmag=-0.5
ac dec 50 1 1g
let tv = -(v(sump) - v(sumn))/(v(gatep) - v(gaten))
let aota = (v(outp) - v(outn))/(v(gatep) - v(gaten))
* differential loop, current injection
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=-0.5
ac dec 50 1 1g
let ti = -(i(vinjp) - i(vinjn))/(1 - (i(vinjp) - i(vinjn)))
let tv = ac1.tv
let aota = ac1.aota
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
let adb = db(aota)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac a0 find adb at=10
meas ac gbw when adb=0 fall=1
meas ac tpk max tdb
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
let gbw_mhz = gbw/1e6
let dc_gain_db = a0
echo "loop peak $&tpk dB"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"

* common-mode loop, from the OTA's VCM pin to the sensed average
alter iinjp acmag=0
alter iinjn acmag=0
alter vcm acmag=1
ac dec 50 1 1g
let h = v(xint.xota.vs)/v(vcm)
let tcm = h/(1 - h)
let tcmdb = db(tcm)
let tcmph = 180*cph(tcm)/pi
meas ac cmugf when tcmdb=0 fall=1
meas ac cmphu find tcmph when tcmdb=0 fall=1
let cm_pm_deg = 180 + cmphu
let cm_ugf_mhz = cmugf/1e6
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"

* DC gain with each output 0.45 V away from VCM, both signs
alter vcm acmag=0
alter vinjp acmag=0.5
alter vinjn acmag=-0.5
alter vswp dc=0.45
alter vswn dc=-0.45
op
let vdiff = v(outp) - v(outn)
echo "op: out diff $&vdiff V"
ac dec 10 1 100
let asw = db((v(outp) - v(outn))/(v(gatep) - v(gaten)))
meas ac gain_pos find asw at=10
let dc_gain_swing_pos_db = gain_pos
echo "dc_gain_swing_pos_db = $&dc_gain_swing_pos_db"
alter vswp dc=-0.45
alter vswn dc=0.45
op
let vdiff = v(outp) - v(outn)
echo "op: out diff $&vdiff V"
ac dec 10 1 100
let asw = db((v(outp) - v(outn))/(v(gatep) - v(gaten)))
meas ac gain_neg find asw at=10
let dc_gain_swing_neg_db = gain_neg
echo "dc_gain_swing_neg_db = $&dc_gain_swing_neg_db"
.endc
.end
