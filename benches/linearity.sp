V-to-I and VCO linearity
.option num_threads=1

.param code=64
.param vd=0
.param rsrc=100
.param span=0.5
.param unit=0.4

* supplies, with an ammeter on each block
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vav vdda vdda_vtoi 0
Vac vdda vdda_vco 0
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 10

* differential input around VCM
Vinp inp_s 0 {0.9 + vd/2}
Vinn inn_s 0 {0.9 - vd/2}
Rinp inp_s inp {rsrc}
Rinn inn_s inn {rsrc}

* sweep half range and state unit, read back by the control block
Vspan spanref 0 {span}
Rspan spanref 0 1meg
Vunit unitref 0 {unit}
Runit unitref 0 1meg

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
Xvtoi inp inn vcm iinp iinn ibv vdda_vtoi 0 fanmash_vtoi
Xvco iinp iinn t0 t1 t2 t3 t4 t5 t6 t0 t1 t2 t3 t4 t5 t6 ibc rp rn vdda_vco 0 fanmash_vco

* next stage: one dfxtp_1 per ring at fs2
Vclk clk 0 PULSE(0 {vddd} 1n 100p 100p 6.15n 12.5n)
Xffp clk rp 0 0 vddd vddd qp sky130_fd_sc_hd__dfxtp_1
Xffn clk rn 0 0 vddd vddd qn sky130_fd_sc_hd__dfxtp_1

.ic v(xvco.p1)=0 v(xvco.n1)=0
.save v(rp) v(rn) i(vdda) i(vav) i(vac)

.control
set num_threads=1
let span = @vspan[dc]
let unit = @vunit[dc]
let half = @vdda[dc]/2
let cycles = 3
let rise2 = 2 + cycles
let fstop = 1.2e6
set stopped = 0
let gain_guess = 30e6
let f0hz = 12e6

* centre first, then outwards, so each run is sized from the points before it
foreach k 4 3 5 2 6 1 7 0 8
  let vdk = span*($k/4 - 1)
  alterparam vd = $&vdk
  reset

  * window for the slower ring: one settling cycle, then the counted ones
  let fest = f0hz - gain_guess*abs(vdk)
  if fest < 2e6
    let fest = 2e6
  end
  let tstop = (rise2 + 0.5)/(0.8*fest)
  set tries = 0
  set done = 0
  while $done = 0
    tran 0.2n $&tstop
    * analysis time of this point, summed by benches/cpu_time.py
    rusage time
    let tp1 = 0
    let tp2 = 0
    let tn1 = 0
    let tn2 = 0
    meas tran tp1 trig at=0 targ v(rp) val=$&half rise=2
    meas tran tp2 trig at=0 targ v(rp) val=$&half rise=$&rise2
    meas tran tn1 trig at=0 targ v(rn) val=$&half rise=2
    meas tran tn2 trig at=0 targ v(rn) val=$&half rise=$&rise2
    set done = 1
    if (tp2 = 0) or (tn2 = 0)
      if $tries = 0
        * retry once with a window long enough for the stop limit
        set tries = 1
        set done = 0
        let tstop = (rise2 + 0.5)/fstop
        reset
      end
    end
  end

  * a ring without its counted edges in that window is stopped
  let fp = 0
  let fn = 0
  if (tp1 > 0) and (tp2 > 0)
    let fp = cycles/(tp2 - tp1)/1e6
  end
  if (tn1 > 0) and (tn2 > 0)
    let fn = cycles/(tn2 - tn1)/1e6
  end
  if (fp = 0) or (fn = 0)
    let ns = $stopped + 1
    set stopped = "$&ns"
  end
  echo "vin_$k = $&vdk"
  echo "fp_$k = $&fp"
  echo "fn_$k = $&fn"
  set fp_$k = "$&fp"
  set fn_$k = "$&fn"

  * centre frequency and supply currents over whole ring periods
  if $k = 4
    let f0 = (fp + fn)/2
    echo "f0_mhz = $&f0"
    let f0hz = f0*1e6
    let ta = tp1
    let tb = tp2
    meas tran iall avg i(vdda) from=$&ta to=$&tb
    meas tran ivtoi avg i(vav) from=$&ta to=$&tb
    meas tran ivco avg i(vac) from=$&ta to=$&tb
    let idd = -iall*1e6
    let idd_vtoi = ivtoi*1e6
    let idd_vco = ivco*1e6
    echo "idd_ua = $&idd"
    echo "idd_vtoi_ua = $&idd_vtoi"
    echo "idd_vco_ua = $&idd_vco"
  end

  * update the gain guess from the slower ring
  if $k <> 4
    let fslow = fp
    if fn < fp
      let fslow = fn
    end
    if fslow > 0
      let gain_guess = (f0hz - fslow*1e6)/abs(vdk)
    end
  end
end

* range at the sweep ends
let fends = vector(4)
let fends[0] = $fp_0
let fends[1] = $fn_0
let fends[2] = $fp_8
let fends[3] = $fn_8
let fmin = vecmin(fends)
let fmax = vecmax(fends)
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"

* slopes of the straight-line fits, per state unit
let xv = vector(9)
let fpv = vector(9)
let fnv = vector(9)
set fplist = ( $fp_0 $fp_1 $fp_2 $fp_3 $fp_4 $fp_5 $fp_6 $fp_7 $fp_8 )
set fnlist = ( $fn_0 $fn_1 $fn_2 $fn_3 $fn_4 $fn_5 $fn_6 $fn_7 $fn_8 )
let i = 0
foreach f $fplist
  let xv[i] = span*(i/4 - 1)
  let fpv[i] = $f
  let i = i + 1
end
let i = 0
foreach f $fnlist
  let fnv[i] = $f
  let i = i + 1
end
let xm = mean(xv)
let sxx = mean((xv - xm)*(xv - xm))
let gp = unit*mean((xv - xm)*(fpv - mean(fpv)))/sxx
let gn = -unit*mean((xv - xm)*(fnv - mean(fnv)))/sxx
echo "gain_p_mhz_per_unit = $&gp"
echo "gain_n_mhz_per_unit = $&gn"

echo "stopped_points = $stopped"
if $stopped > 0
  echo "ERROR: a ring stopped at $stopped sweep points"
end
.endc
.end
