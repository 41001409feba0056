fanmash 1-bit resistive DAC
.option num_threads=1
.csparam vddc = {vdd}

* supply and references
vdda vdda 0 {vdd}
vrefp refp 0 1.5
rrefp refp vrefp 5
vrefn refn 0 0.3
rrefn refn vrefn 5
vvcm cm 0 0.9
rvcm cm vcm 5

* mode inputs from logic, 100 ps edges
vd dsrc 0 pwl(0 0 50n 0 50.1n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0
+ 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd} 800n {vdd} 800.1n 0)
rd dsrc d 500
ven ensrc 0 pwl(0 0 100n 0 100.1n {vdd} 900n {vdd} 900.1n 0)
ren ensrc en 500
vclamp clampsrc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 900n 0 900.1n {vdd} 912.5n {vdd} 912.6n 0)
rclamp clampsrc clamp 500

xdut vrefp vrefn vcm d en clamp outp outn vdda 0 fanmash_dac

* Rdac copies into the integrator's virtual ground
xrp outp sump 0 sky130_fd_pr__res_high_po W=1 L=97 mult=1 m=1
xrn outn sumn 0 sky130_fd_pr__res_high_po W=1 L=97 mult=1 m=1
vsump sump 0 0.9
vsumn sumn 0 0.9

.control
save i(vdda) i(vsump) i(vsumn) v(vrefp) v(vrefn) v(vcm) v(outp) v(outn) v(d)
save v(xdut.gp) v(xdut.gbp) v(xdut.gn) v(xdut.gbn) v(xdut.gc) v(xdut.gbc)
tran 20p 1500n
let vdd = vddc
let lo = 0.1*vdd
let hi = 0.9*vdd

* switch resistance, P phase at 390 ns and N phase at 490 ns
meas tran ip_p find i(vsump) at=390n
meas tran vp_p find v(outp) at=390n
meas tran rp_p find v(vrefp) at=390n
meas tran in_p find i(vsumn) at=390n
meas tran vn_p find v(outn) at=390n
meas tran rn_p find v(vrefn) at=390n
meas tran ip_n find i(vsump) at=490n
meas tran vp_n find v(outp) at=490n
meas tran rn_n find v(vrefn) at=490n
meas tran in_n find i(vsumn) at=490n
meas tran vn_n find v(outn) at=490n
meas tran rp_n find v(vrefp) at=490n
let ron_outp_refp = (rp_p - vp_p)/abs(ip_p)
let ron_outn_refn = (vn_p - rn_p)/abs(in_p)
let ron_outp_refn = (vp_n - rn_n)/abs(ip_n)
let ron_outn_refp = (rp_n - vn_n)/abs(in_n)
let ron_p = max(ron_outp_refp, ron_outn_refp)
let ron_n = max(ron_outp_refn, ron_outn_refn)
let ron_diff = max(abs(ron_outp_refp - ron_outp_refn), abs(ron_outn_refp - ron_outn_refn))
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"
echo "ron_diff_ohm = $&ron_diff"

* break-before-make: old phase fully off (NMOS gate below 10%, PMOS gate above 90%)
* to new phase starting on (NMOS gate above 10% or PMOS gate below 90%)
meas tran off_c1 when v(xdut.gc)=lo fall=1 td=90n
meas tran off_c2 when v(xdut.gbc)=hi rise=1 td=90n
meas tran on_p1 when v(xdut.gp)=lo rise=1 td=90n
meas tran on_p2 when v(xdut.gbp)=hi fall=1 td=90n
let gap_cp = min(on_p1, on_p2) - max(off_c1, off_c2)
meas tran off_n1 when v(xdut.gn)=lo fall=1 td=490n
meas tran off_n2 when v(xdut.gbn)=hi rise=1 td=490n
meas tran on_p3 when v(xdut.gp)=lo rise=1 td=490n
meas tran on_p4 when v(xdut.gbp)=hi fall=1 td=490n
let gap_np = min(on_p3, on_p4) - max(off_n1, off_n2)
meas tran off_p1 when v(xdut.gp)=lo fall=1 td=590n
meas tran off_p2 when v(xdut.gbp)=hi rise=1 td=590n
meas tran on_n1 when v(xdut.gn)=lo rise=1 td=590n
meas tran on_n2 when v(xdut.gbn)=hi fall=1 td=590n
let gap_pn = min(on_n1, on_n2) - max(off_p1, off_p2)
meas tran off_n3 when v(xdut.gn)=lo fall=1 td=890n
meas tran off_n4 when v(xdut.gbn)=hi rise=1 td=890n
meas tran on_c1 when v(xdut.gc)=lo rise=1 td=890n
meas tran on_c2 when v(xdut.gbc)=hi fall=1 td=890n
let gap_nc = min(on_c1, on_c2) - max(off_n3, off_n4)
let bbm_gap = min(min(gap_cp, gap_np), min(gap_pn, gap_nc))*1e12
echo "bbm_gap_ps = $&bbm_gap"

* charge-equivalent DAC edge against the D pin crossing, rising at 500 ns, falling at 600 ns
meas tran t_rise when v(d)=0.5*vdd rise=1 td=490n
meas tran t_fall when v(d)=0.5*vdd fall=1 td=590n
meas tran qp_rise integ i(vsump) from=490n to=580n
meas tran qn_rise integ i(vsumn) from=490n to=580n
meas tran qp_fall integ i(vsump) from=590n to=680n
meas tran qn_fall integ i(vsumn) from=590n to=680n
meas tran ip_before_rise avg i(vsump) from=480n to=490n
meas tran in_before_rise avg i(vsumn) from=480n to=490n
meas tran ip_after_rise avg i(vsump) from=580n to=590n
meas tran in_after_rise avg i(vsumn) from=580n to=590n
let i_before = ip_before_rise - in_before_rise
let i_after = ip_after_rise - in_after_rise
let edge_rise = (i_after*580n - i_before*490n - (qp_rise - qn_rise))/(i_after - i_before)
let edge_fall = (i_before*680n - i_after*590n - (qp_fall - qn_fall))/(i_before - i_after)
let delay_rise = (edge_rise - t_rise)*1e12
let delay_fall = (edge_fall - t_fall)*1e12
let skew = delay_rise - delay_fall
echo "edge_delay_rise_ps = $&delay_rise"
echo "edge_delay_fall_ps = $&delay_fall"
echo "edge_skew_ps = $&skew"
let step_ua = abs(i_after - i_before)*1e6
echo "step_diff_ua = $&step_ua"

* clamp at 900 ns for one CLK cycle, then hold
meas tran vp_clamp find v(outp) at=912n
meas tran vn_clamp find v(outn) at=912n
meas tran vcm_clamp find v(vcm) at=912n
let clamp_err = max(abs(vp_clamp - vcm_clamp), abs(vn_clamp - vcm_clamp))*1e3
echo "clamp_err_mv = $&clamp_err"
meas tran qp_hold integ i(vsump) from=913n to=1000n
meas tran qn_hold integ i(vsumn) from=913n to=1000n
let hold_charge = max(abs(qp_hold), abs(qn_hold))*1e15
echo "hold_charge_fc = $&hold_charge"
meas tran ip_leak avg i(vsump) from=1400n to=1500n
meas tran in_leak avg i(vsumn) from=1400n to=1500n
let hold_leak = max(abs(ip_leak), abs(in_leak))*1e9
echo "hold_leak_na = $&hold_leak"

* supply current while D toggles every 100 ns
meas tran idd_avg avg i(vdda) from=100n to=900n
let idd = -idd_avg*1e6
echo "idd_ua = $&idd"
.endc
.end
