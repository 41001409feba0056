stage-1 input-referred noise to 156.25 kHz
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

* differential input source, AC on the positive side only
vinp vinpsrc vbuf dc 0 ac 1
rsrcp vinpsrc vinp 100
rsrcn vbuf vinn 100

* DAC ends driven, 150 Ohm for the DAC switches
rdacp vrefp dacp 150
rdacn vrefn dacn 150

xint vinp vinn dacp dacn vcm outp outn in_en in_enb cal calb rst rstb ibp vdda vss fanmash_integrator

* DC path for the operating point only, open above 1 Hz
lfbp xint.sump outn 1e11
lfbn xint.sumn outp 1e11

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
echo "estimate: ngspice has no periodic noise, so this is a .noise of the integrator at one DAC state"
op
noise v(outp,outn) vinp dec 20 10 156.25k 1
* OTA devices, squared contributions
let ota2 = 0
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmb1.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmb3.msky130_fd_pr__nfet_01v8^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmb4.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmb5.msky130_fd_pr__nfet_01v8^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmb6.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmb7.msky130_fd_pr__nfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xm0.msky130_fd_pr__nfet_01v8^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xm2.msky130_fd_pr__nfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xm1c.msky130_fd_pr__nfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xm2c.msky130_fd_pr__nfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xm3a.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xm3b.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xm4a.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xm4b.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xm5.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xm6.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xm7.msky130_fd_pr__nfet_01v8^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xm8.msky130_fd_pr__nfet_01v8^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmc0.msky130_fd_pr__nfet_01v8^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmc3.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmc4.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmr.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmrs.msky130_fd_pr__nfet_01v8^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmsi.msky130_fd_pr__pfet_01v8_lvt^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmsk.msky130_fd_pr__nfet_01v8^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xms1.msky130_fd_pr__nfet_01v8^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xms2.msky130_fd_pr__nfet_01v8^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmsl1.msky130_fd_pr__nfet_01v8^2
let ota2 = ota2 + noise2.inoise_total.m.xint.xcore.xota.xmsl2.msky130_fd_pr__nfet_01v8^2
let ota2 = ota2 + noise2.inoise_total_r.xint.xcore.xota.xrl.x0.rbody^2
let ota2 = ota2 + noise2.inoise_total_r.xint.xcore.xota.xrl.x0.rhead^2
let ota2 = ota2 + noise2.inoise_total_r.xint.xcore.xota.xrz1.x0.rbody^2
let ota2 = ota2 + noise2.inoise_total_r.xint.xcore.xota.xrz1.x0.rhead^2
let ota2 = ota2 + noise2.inoise_total_r.xint.xcore.xota.xrz2.x0.rbody^2
let ota2 = ota2 + noise2.inoise_total_r.xint.xcore.xota.xrz2.x0.rhead^2
let ota2 = ota2 + noise2.inoise_total_r.xint.xcore.xota.xrs1.x0.rbody^2
let ota2 = ota2 + noise2.inoise_total_r.xint.xcore.xota.xrs1.x0.rhead^2
let ota2 = ota2 + noise2.inoise_total_r.xint.xcore.xota.xrs2.x0.rbody^2
let ota2 = ota2 + noise2.inoise_total_r.xint.xcore.xota.xrs2.x0.rhead^2
* switches, squared contributions
let sw2 = 0
let sw2 = sw2 + noise2.inoise_total.m.xint.xcore.xsip.xmn.msky130_fd_pr__nfet_01v8_lvt^2
let sw2 = sw2 + noise2.inoise_total.m.xint.xcore.xsip.xmp.msky130_fd_pr__pfet_01v8_lvt^2
let sw2 = sw2 + noise2.inoise_total.m.xint.xcore.xsin.xmn.msky130_fd_pr__nfet_01v8_lvt^2
let sw2 = sw2 + noise2.inoise_total.m.xint.xcore.xsin.xmp.msky130_fd_pr__pfet_01v8_lvt^2
let sw2 = sw2 + noise2.inoise_total.m.xint.xcore.xscp.xmn.msky130_fd_pr__nfet_01v8_lvt^2
let sw2 = sw2 + noise2.inoise_total.m.xint.xcore.xscp.xmp.msky130_fd_pr__pfet_01v8_lvt^2
let sw2 = sw2 + noise2.inoise_total.m.xint.xcore.xscn.xmn.msky130_fd_pr__nfet_01v8_lvt^2
let sw2 = sw2 + noise2.inoise_total.m.xint.xcore.xscn.xmp.msky130_fd_pr__pfet_01v8_lvt^2
let sw2 = sw2 + noise2.inoise_total.m.xint.xcore.xsrp.xmn.msky130_fd_pr__nfet_01v8_lvt^2
let sw2 = sw2 + noise2.inoise_total.m.xint.xcore.xsrp.xmp.msky130_fd_pr__pfet_01v8_lvt^2
let sw2 = sw2 + noise2.inoise_total.m.xint.xcore.xsrn.xmn.msky130_fd_pr__nfet_01v8_lvt^2
let sw2 = sw2 + noise2.inoise_total.m.xint.xcore.xsrn.xmp.msky130_fd_pr__pfet_01v8_lvt^2
let tot = noise2.inoise_total
let input_uvrms = 1e6*tot
let input_ota_uvrms = 1e6*sqrt(ota2)
let input_switch_uvrms = 1e6*sqrt(sw2)
let input_res_uvrms = 1e6*sqrt(tot^2 - ota2 - sw2)
echo "input_uvrms = $&input_uvrms"
echo "input_res_uvrms = $&input_res_uvrms"
echo "input_ota_uvrms = $&input_ota_uvrms"
echo "input_switch_uvrms = $&input_switch_uvrms"
.endc
.end
