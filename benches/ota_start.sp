integrator start-up from a supply ramp, reset held for 2 us
.option num_threads=1
.include spice/fanmash_integrator.spice

* supplies, references and bias ramp from 0 over 1 us; ramp=0 starts them at their full value
.param ramp=1
vdda vddasrc 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
rdda vddasrc vdda 0.2
vss vss 0 0
vcm vcmsrc 0 pwl(0 {0.9*(1-ramp)} 1u 0.9)
rcm vcmsrc vcm 50
vrefp vrefp 0 pwl(0 {1.5*(1-ramp)} 1u 1.5)
vrefn vrefn 0 pwl(0 {0.3*(1-ramp)} 1u 0.3)
ibias ibp vss pwl(0 {10u*(1-ramp)} 1u 10u)
rbias ibp vss 10meg

* reset until 2 us, input switches closed, calibration switches open
vrst rstsrc 0 pwl(0 {vdd*(1-ramp)} 1u {vdd} 2u {vdd} 2.001u 0)
rrst rstsrc rst 100
vrstb rstbsrc 0 pwl(0 0 2u 0 2.001u {vdd})
rrstb rstbsrc rstb 100
vinen inensrc 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
rinen inensrc in_en 100
vinenb in_enb 0 0
vcal cal 0 0
vcalb calbsrc 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
rcalb calbsrc calb 100

* inputs at VCM
rsrcp vcm vinp 50
rsrcn vcm vinn 50

* DAC ends at VREFP and VREFN through 150 Ohm. From 2.1 us they swap every
* 100 ns, the idle pattern, so the integrator stays in range after reset.
vdacp dacpsw vrefp pulse(0 -1.2 2.1u 1n 1n 99n 200n)
rdacp dacpsw dacp 150
vdacn dacnsw vrefn pulse(0 1.2 2.1u 1n 1n 99n 200n)
rdacn dacnsw dacn 150

xint vinp vinn dacp dacn vcm outp outn in_en in_enb cal calb rst rstb ibp vdda vss fanmash_integrator

* attenuator and comparator loads
xrap1 outp tapp vss sky130_fd_pr__res_high_po_0p69 l=316.9
xrap2 tapp vcm vss sky130_fd_pr__res_high_po_0p69 l=20.09
xran1 outn tapn vss sky130_fd_pr__res_high_po_0p69 l=316.9
xran2 tapn vcm vss sky130_fd_pr__res_high_po_0p69 l=20.09
ccmpp outp 0 30f
ccmpn outn 0 30f

* outputs and summing nodes low at the start. With the ramp the supplies are
* 0 V then as well, so this only matters for the last run.
.ic v(outp)=0 v(outn)=0 v(xint.sump)=0 v(xint.sumn)=0

.control
set num_threads=1
save v(outp) v(outn) v(vcm)

* Settling is taken inside the reset phase. The common-mode kick when the
* reset switches open is printed on its own.

* supply ramp from an operating point at 0 V
tran 2n 4u
let cmerr = abs((v(outp) + v(outn))/2 - v(vcm))
let outcm = (v(outp) + v(outn))/2
meas tran tset_ramp when cmerr=0.02 cross=last from=0 to=1.99u
meas tran kick_ramp max cmerr from=2u to=4u
meas tran cm_ramp find outcm at=4u
meas tran rcm_ramp find outcm at=1.95u
let settle_us = 1e6*tset_ramp
let release_kick_mv = 1000*kick_ramp
let out_cm_v = cm_ramp
echo "settle_us = $&settle_us"
echo "out_cm_v = $&out_cm_v"
echo "release_kick_mv = $&release_kick_mv"
let reset_cm_v = rcm_ramp
echo "reset_cm_v = $&reset_cm_v"

* supply ramp with every node at 0 V
tran 2n 4u uic
let cmerr = abs((v(outp) + v(outn))/2 - v(vcm))
let outcm = (v(outp) + v(outn))/2
meas tran tset_uic when cmerr=0.02 cross=last from=0 to=1.99u
meas tran kick_uic max cmerr from=2u to=4u
meas tran cm_uic find outcm at=4u
meas tran rcm_uic find outcm at=1.95u
let settle_uic_us = 1e6*tset_uic
let release_kick_uic_mv = 1000*kick_uic
let out_cm_uic_v = cm_uic
echo "settle_uic_us = $&settle_uic_us"
echo "out_cm_uic_v = $&out_cm_uic_v"
echo "release_kick_uic_mv = $&release_kick_uic_mv"
let reset_cm_uic_v = rcm_uic
echo "reset_cm_uic_v = $&reset_cm_uic_v"

* supplies up at 0 s, outputs and summing nodes held low by .ic for the operating point
alterparam ramp=0
reset
tran 2n 4u
let cmerr = abs((v(outp) + v(outn))/2 - v(vcm))
let outcm = (v(outp) + v(outn))/2
meas tran tset_low when cmerr=0.02 cross=last from=0 to=1.99u
meas tran kick_low max cmerr from=2u to=4u
meas tran cm_low find outcm at=4u
meas tran rcm_low find outcm at=1.95u
let settle_low_us = 1e6*tset_low
let release_kick_low_mv = 1000*kick_low
let out_cm_low_v = cm_low
echo "settle_low_us = $&settle_low_us"
echo "out_cm_low_v = $&out_cm_low_v"
echo "release_kick_low_mv = $&release_kick_low_mv"
let reset_cm_low_v = rcm_low
echo "reset_cm_low_v = $&reset_cm_low_v"
.endc
.end
