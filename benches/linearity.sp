V-to-I and VCO linearity
.option num_threads=1

.param code=64
.param vd=0
.param rsrc=100
.param span=0.9

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 10

* differential input around VCM
Vinp inp_s 0 {0.9 + vd/2}
Vinn inn_s 0 {0.9 - vd/2}
Rinp inp_s inp {rsrc}
Rinn inn_s inn {rsrc}

* sweep span, read back by the control block
Vspan spanref 0 {span}
Rspan spanref 0 1meg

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

* device under test, with ammeters on the V-to-I outputs
Xvtoi inp inn vcm ioutp_v ioutn_v ibv vdda 0 fanmash_vtoi
Vmp iinp ioutp_v 0
Vmn iinn ioutn_v 0
Xvco iinp iinn t0 t1 t2 t3 t4 t5 t6 t0 t1 t2 t3 t4 t5 t6 ibc rp rn vdda 0 fanmash_vco

* next stage: one dfxtp_1 per ring at fs2
Vclk clk 0 PULSE(0 {vddd} 1n 100p 100p 6.15n 12.5n)
Xffp clk rp 0 0 vddd vddd qp sky130_fd_sc_hd__dfxtp_1
Xffn clk rn 0 0 vddd vddd qn sky130_fd_sc_hd__dfxtp_1

.ic v(xvco.p1)=0 v(xvco.n1)=0
.save v(rp) v(rn) v(vdda) i(vdda) i(vmp) i(vmn)

.control
set num_threads=1
let span = @vspan[dc]
let tstart = 0.3u
let cycles = 5
set nfail = 0
set fplist = ( )
set fnlist = ( )
set xlist = ( )

* centre first, then nine points across the span and +-0.72 V for the range
foreach k 4 0 1 2 3 5 6 7 8 9 10
  if $k < 9
    let vdk = span*($k/4 - 1)
  else
    let vdk = -0.72 + 1.44*($k - 9)
  end
  alterparam vd = $&vdk
  reset

  * size the run for the slower ring from the centre frequency, and run once more if a ring was slower still
  let fguess = 8e6
  if $k <> 4
    let fguess = $f0m - 26e6*abs(vdk)
  end
  if fguess < 2.5e6
    let fguess = 2.5e6
  end
  let tstop = tstart + (cycles + 1.5)/fguess
  set tries = 0
  set done = 0
  while $done = 0
    tran 0.2n $&tstop
    let half = mean(v(vdda))/2
    let tp1 = 0
    let tp2 = 0
    let tn1 = 0
    let tn2 = 0
    meas tran tp1 when v(rp)=$&half rise=1 td=$&tstart
    meas tran tp2 when v(rp)=$&half rise=6 td=$&tstart
    meas tran tn1 when v(rn)=$&half rise=1 td=$&tstart
    meas tran tn2 when v(rn)=$&half rise=6 td=$&tstart
    set done = 1
    if (tp1 = 0) or (tp2 = 0) or (tn1 = 0) or (tn2 = 0)
      if $tries = 0
        set tries = 1
        set done = 0
        let tstop = tstart + (cycles + 1.5)/1.2e6
        reset
      else
        let nf = $nfail + 1
        set nfail = "$&nf"
      end
    end
  end
  set tstopk = "$&tstop"

  * a ring slower than 1.2 MHz counts as stopped
  let fp = 0
  let fn = 0
  if (tp1 > 0) and (tp2 > 0)
    let fp = cycles/(tp2 - tp1)/1e6
  end
  if (tn1 > 0) and (tn2 > 0)
    let fn = cycles/(tn2 - tn1)/1e6
  end
  if $k < 9
    echo "vin_$k = $&vdk"
    echo "fp_$k = $&fp"
    echo "fn_$k = $&fn"
    set fplist = ( $fplist $&fp )
    set fnlist = ( $fnlist $&fn )
    set xlist = ( $xlist $&vdk )
  end
  if $k = 4
    let f0 = (fp + fn)/2
    echo "f0_mhz = $&f0"
    let f0hz = f0*1e6
    set f0m = "$&f0hz"
    meas tran iavg avg i(vdda) from=$&tstart to=$tstopk
    meas tran ipair_p avg i(vmp) from=$&tstart to=$tstopk
    meas tran ipair_n avg i(vmn) from=$&tstart to=$tstopk
    let idd = -iavg*1e6
    let ipair = (ipair_p + ipair_n)*1e6
    echo "idd_ua = $&idd"
    echo "ipair_ua = $&ipair"
  end
  if $k = 9
    set fp9 = "$&fp"
    set fn9 = "$&fn"
  end
  if $k = 10
    let fr = vector(4)
    let fr[0] = $fp9
    let fr[1] = $fn9
    let fr[2] = fp
    let fr[3] = fn
    let fmin = vecmin(fr)
    let fmax = vecmax(fr)
    echo "fmin_mhz = $&fmin"
    echo "fmax_mhz = $&fmax"
  end
end

* straight-line fits
let xv = vector(9)
let fpv = vector(9)
let fnv = vector(9)
let i = 0
foreach v $xlist
  let xv[i] = $v
  let i = i + 1
end
let i = 0
foreach v $fplist
  let fpv[i] = $v
  let i = i + 1
end
let i = 0
foreach v $fnlist
  let fnv[i] = $v
  let i = i + 1
end
let fdv = fpv - fnv
let xm = mean(xv)
let sxx = mean((xv - xm)*(xv - xm))
let sp = mean((xv - xm)*(fpv - mean(fpv)))/sxx
let sn = mean((xv - xm)*(fnv - mean(fnv)))/sxx
let sd = mean((xv - xm)*(fdv - mean(fdv)))/sxx
let gp = sp*0.4
let gn = -sn*0.4
echo "gain_p_mhz_per_unit = $&gp"
echo "gain_n_mhz_per_unit = $&gn"
let rp_dev = fpv - mean(fpv) - sp*(xv - xm)
let rn_dev = fnv - mean(fnv) - sn*(xv - xm)
let rd_dev = fdv - mean(fdv) - sd*(xv - xm)
let devp = 100*vecmax(abs(rp_dev))/(vecmax(fpv) - vecmin(fpv))
let devn = 100*vecmax(abs(rn_dev))/(vecmax(fnv) - vecmin(fnv))
let devd = 100*vecmax(abs(rd_dev))/(vecmax(fdv) - vecmin(fdv))
echo "check_deviation_p_pct = $&devp"
echo "check_deviation_n_pct = $&devn"
echo "check_deviation_diff_pct = $&devd"
echo "failed_measures = $nfail"
if $nfail > 0
  echo "ERROR: a frequency measure failed"
end
rusage time
.endc
.end
