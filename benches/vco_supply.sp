VCO gain against VDDA
.option num_threads=1

.param code=64
.param rsrc=100

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 10

* differential input around VCM, set from the control block
Vinp inp_s 0 0.9
Vinn inn_s 0 0.9
Rinp inp_s inp {rsrc}
Rinn inn_s inn {rsrc}

* bias pins, 10 uA sunk from each
Ibv ibv 0 10u
Rbv ibv 0 10meg
Ibc ibc 0 10u
Rbc ibc 0 10meg

* trim code on both rings
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
Vt0 t0 0 {b0*vddd}
Vt1 t1 0 {b1*vddd}
Vt2 t2 0 {b2*vddd}
Vt3 t3 0 {b3*vddd}
Vt4 t4 0 {b4*vddd}
Vt5 t5 0 {b5*vddd}
Vt6 t6 0 {b6*vddd}

* device under test
Xvtoi inp inn vcm iinp iinn ibv vdda 0 fanmash_vtoi
Xvco iinp iinn t0 t1 t2 t3 t4 t5 t6 t0 t1 t2 t3 t4 t5 t6 ibc rp rn vdda 0 fanmash_vco

* next stage: one dfxtp_1 per ring at fs2
Vclk clk 0 PULSE(0 {vddd} 1n 100p 100p 6.15n 12.5n)
Xffp clk rp 0 0 vddd vddd qp sky130_fd_sc_hd__dfxtp_1
Xffn clk rn 0 0 vddd vddd qn sky130_fd_sc_hd__dfxtp_1

.ic v(xvco.p1)=0 v(xvco.n1)=0
.save v(rp) v(rn)

.control
set num_threads=1
let tstart = 0.3u
let cycles = 5
set nfail = 0

* gain from +-0.36 V (+-0.9 units) at 1.8 V, 1.7 V and 1.9 V on VDDA at every corner
foreach s 0 1 2
  let vs = 1.8
  if $s = 1
    let vs = 1.7
  end
  if $s = 2
    let vs = 1.9
  end
  alter vdda dc = $&vs
  foreach side 0 1
    let vdk = 0.72*$side - 0.36
    let vp = 0.9 + vdk/2
    let vn = 0.9 - vdk/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 0.2n 1.6u
    let half = vs/2
    let tp1 = 0
    let tp2 = 0
    let tn1 = 0
    let tn2 = 0
    meas tran tp1 trig at=0 targ v(rp) val=$&half rise=1 td=$&tstart
    meas tran tp2 trig at=0 targ v(rp) val=$&half rise=6 td=$&tstart
    meas tran tn1 trig at=0 targ v(rn) val=$&half rise=1 td=$&tstart
    meas tran tn2 trig at=0 targ v(rn) val=$&half rise=6 td=$&tstart
    if (tp1 = 0) or (tp2 = 0) or (tn1 = 0) or (tn2 = 0)
      let nf = $nfail + 1
      set nfail = "$&nf"
    end
    let fp = 0
    let fn = 0
    if (tp1 > 0) and (tp2 > 0)
      let fp = cycles/(tp2 - tp1)/1e6
    end
    if (tn1 > 0) and (tn2 > 0)
      let fn = cycles/(tn2 - tn1)/1e6
    end
    echo "vdda $&vs vin $&vdk fp $&fp fn $&fn"
    if $side = 0
      set fpl = "$&fp"
      set fnl = "$&fn"
    else
      let gpk = (fp - $fpl)/0.72*0.4
      let gnk = ($fnl - fn)/0.72*0.4
      set gp$s = "$&gpk"
      set gn$s = "$&gnk"
    end
  end
end

let gd0 = $gp0 + $gn0
let gd1 = $gp1 + $gn1
let gd2 = $gp2 + $gn2
let g0 = gd0/2
echo "gain_mhz_per_unit = $&g0"
let shlo = 100*(gd1/gd0 - 1)
let shhi = 100*(gd2/gd0 - 1)
let shlo_p = 100*($gp1/$gp0 - 1)
let shhi_p = 100*($gp2/$gp0 - 1)
let shlo_n = 100*($gn1/$gn0 - 1)
let shhi_n = 100*($gn2/$gn0 - 1)
echo "gain_shift_lo_pct = $&shlo"
echo "gain_shift_hi_pct = $&shhi"
echo "gain_shift_lo_p_pct = $&shlo_p"
echo "gain_shift_hi_p_pct = $&shhi_p"
echo "gain_shift_lo_n_pct = $&shlo_n"
echo "gain_shift_hi_n_pct = $&shhi_n"
echo "failed_measures = $nfail"
if $nfail > 0
  echo "ERROR: a frequency measure failed"
end
rusage time
.endc
.end
