VCO trim code needed at one corner
.option num_threads=1

.param codep=64
.param coden=64
.param vd=0
.param rsrc=100
.param fixed=32
.param unitscale=1

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 10

* differential state around VCM
Vinp inp_s 0 {0.9 + vd/2}
Vinn inn_s 0 {0.9 - vd/2}
Rinp inp_s inp {rsrc}
Rinn inn_s inn {rsrc}

* fixed trim units and unit scale, read back by the control block
Vfixed fixedref 0 {fixed}
Rfixed fixedref 0 1meg
Vscale scaleref 0 {unitscale}
Rscale scaleref 0 1meg

* bias pins, 10 uA sunk from each
Ibv ibv 0 10u
Rbv ibv 0 10meg
Ibc ibc 0 10u
Rbc ibc 0 10meg

* one Rdac segment and one integrator plate, to scale the state unit
Vr rseg 0 dc 0 ac 1
Xr rseg 0 0 sky130_fd_pr__res_high_po_1p41 l=33.53
Vc cplate 0 dc 0 ac 1
Xc cplate 0 sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 mf=1 m=1

* trim codes, one per ring
.param p0={floor(codep/1)-2*floor(codep/2)}
.param p1={floor(codep/2)-2*floor(codep/4)}
.param p2={floor(codep/4)-2*floor(codep/8)}
.param p3={floor(codep/8)-2*floor(codep/16)}
.param p4={floor(codep/16)-2*floor(codep/32)}
.param p5={floor(codep/32)-2*floor(codep/64)}
.param p6={floor(codep/64)-2*floor(codep/128)}
.param n0={floor(coden/1)-2*floor(coden/2)}
.param n1={floor(coden/2)-2*floor(coden/4)}
.param n2={floor(coden/4)-2*floor(coden/8)}
.param n3={floor(coden/8)-2*floor(coden/16)}
.param n4={floor(coden/16)-2*floor(coden/32)}
.param n5={floor(coden/32)-2*floor(coden/64)}
.param n6={floor(coden/64)-2*floor(coden/128)}
Vtp0 tp0 0 {p0*vddd}
Vtp1 tp1 0 {p1*vddd}
Vtp2 tp2 0 {p2*vddd}
Vtp3 tp3 0 {p3*vddd}
Vtp4 tp4 0 {p4*vddd}
Vtp5 tp5 0 {p5*vddd}
Vtp6 tp6 0 {p6*vddd}
Vtn0 tn0 0 {n0*vddd}
Vtn1 tn1 0 {n1*vddd}
Vtn2 tn2 0 {n2*vddd}
Vtn3 tn3 0 {n3*vddd}
Vtn4 tn4 0 {n4*vddd}
Vtn5 tn5 0 {n5*vddd}
Vtn6 tn6 0 {n6*vddd}

* device under test
Xvtoi inp inn vcm iinp iinn ibv vdda 0 fanmash_vtoi
Xvco iinp iinn tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 ibc rp rn vdda 0 fanmash_vco

* next stage: one dfxtp_1 per ring at fs2
Vclk clk 0 PULSE(0 {vddd} 1n 100p 100p 6.15n 12.5n)
Xffp clk rp 0 0 vddd vddd qp sky130_fd_sc_hd__dfxtp_1
Xffn clk rn 0 0 vddd vddd qn sky130_fd_sc_hd__dfxtp_1

.ic v(xvco.p1)=0 v(xvco.n1)=0
.save v(rp) v(rn) i(vr) i(vc)

.control
set num_threads=1
let fixed = @vfixed[dc]
let half = @vdda[dc]/2
let target = 15
let cycles = 3
let rise2 = 2 + cycles
let fstop = 0.8e6

* vectors kept across analyses live in the constant plot
foreach name vdddc vpk vnk level rdac cint unitscale unit ctry fguess k vdk tstop fp fn dplus dminus fslow g cnext cpred cneed step margin_low margin_high cuse cup j cj fest xj fslowest ffastest
  let $name = 0
end
let codes = vector(4)
let gains = vector(4)
let xs = vector(5)
let fmins = vector(5)
let fmaxs = vector(5)
let slow12 = vector(2)
let vdddc = @vddd[dc]

* scale the state unit by Rdac*C against tt (0.379 V there, from conversion records)
* Rdac*C alone reads 4.9% low at ss_cold and 1.9% high at ff_hot against conversion
* records. Apply that residual by the cap corner, which goes with the process corner
* at every corner and crossing run here.
ac lin 1 1meg 1meg
let rdac = 1/real(i(vr))
let cint = imag(i(vc))/(2*pi*1e6)
let unitscale = @vscale[dc]
if abs(cint) > 1.02*1.56241e-12
  let unitscale = unitscale*1.049
end
if abs(cint) < 0.98*1.56241e-12
  let unitscale = unitscale*0.9816
end
let unit = unitscale*0.379*(8000.08*1.56241e-12)/(abs(rdac)*abs(cint))
echo "rdac_segment_ohm = $&rdac"
echo "cint_plate_f = $&cint"
echo "unit_v = $&unit"
destroy all

* Codes and states are set with alter, because a reset reparses the kit for 12 s.
* search: code 64, a prediction from r = (fixed + code)/denominator, then two adjacent codes
let ctry = 64
let fguess = 12e6
let k = 0
while k < 4
  foreach side 1 -1
    let vdk = $side*unit
    let vpk = 0.9 + vdk/2
    let vnk = 0.9 - vdk/2
    alter vinp dc = $&vpk
    alter vinn dc = $&vnk
    foreach bit 0 1 2 3 4 5 6
      let level = vdddc*(floor(ctry/2^$bit) - 2*floor(ctry/2^($bit + 1)))
      alter vtp$bit dc = $&level
      alter vtn$bit dc = $&level
    end
    let tstop = (rise2 + 0.5)/(0.8*fguess)
    set tries = 0
    set done = 0
    while $done = 0
      tran 0.2n $&tstop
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
          set tries = 1
          set done = 0
          let tstop = (rise2 + 0.5)/fstop
          destroy all
        end
      end
    end
    let fp = 0
    let fn = 0
    if (tp1 > 0) and (tp2 > 0)
      let fp = cycles/(tp2 - tp1)
    end
    if (tn1 > 0) and (tn2 > 0)
      let fn = cycles/(tn2 - tn1)
    end
    if $side = 1
      let dplus = fp - fn
      let fslow = fn
    else
      let dminus = fp - fn
      let fslow = fp
    end
    destroy all
  end
  let g = (dplus - dminus)/2/1e6
  let codes[k] = ctry
  let gains[k] = g
  echo "search code $&ctry gain $&g MHz per unit"
  if fslow > 1e6
    let fguess = fslow
  end

  * next code to try
  if k = 0
    let cnext = floor((fixed + ctry)*target/g - fixed + 0.5)
    if cnext = ctry
      let cnext = ctry + 1
    end
  end
  if k = 1
    let cpred = codes[0] + (target - gains[0])*(codes[1] - codes[0])/(gains[1] - gains[0])
    let cnext = floor(cpred)
  end
  if k = 2
    let cnext = ctry + 1
  end
  if cnext < 0
    let cnext = 0
  end
  if cnext > 126
    if k < 2
      let cnext = 126
    else
      let cnext = 127
    end
  end
  let ctry = cnext
  let k = k + 1
end

* code needed between the two adjacent codes, and the step there
let cneed = codes[2] + (target - gains[2])*(codes[3] - codes[2])/(gains[3] - gains[2])
let step = 100*(gains[3]/gains[2] - 1)
echo "code_needed = $&cneed"
echo "step_pct = $&step"
let margin_low = cneed - 8
let margin_high = 119 - cneed
echo "code_margin_low = $&margin_low"
echo "code_margin_high = $&margin_high"

* rings at the needed code across the conversion range, then at +-1 unit four codes up
let cuse = floor(cneed + 0.5)
if cuse > 127
  let cuse = 127
end
if cuse < 0
  let cuse = 0
end
let cup = cuse + 4
if cup > 127
  let cup = 127
end
let xs[0] = 0
let xs[1] = 1.875
let xs[2] = -1.875
let xs[3] = 1
let xs[4] = -1
let j = 0
while j < 5
  let vdk = xs[j]*unit
  let cj = cuse
  if j > 2
    let cj = cup
  end
  let vpk = 0.9 + vdk/2
  let vnk = 0.9 - vdk/2
  alter vinp dc = $&vpk
  alter vinn dc = $&vnk
  foreach bit 0 1 2 3 4 5 6
    let level = vdddc*(floor(cj/2^$bit) - 2*floor(cj/2^($bit + 1)))
    alter vtp$bit dc = $&level
    alter vtn$bit dc = $&level
  end
  let fest = fguess
  if j > 0
    let fest = 0.25*fguess
  end
  let tstop = (rise2 + 0.5)/(0.8*fest)
  set tries = 0
  set done = 0
  while $done = 0
    tran 0.2n $&tstop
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
        set tries = 1
        set done = 0
        let tstop = (rise2 + 0.5)/fstop
        destroy all
      end
    end
  end
  let fp = 0
  let fn = 0
  if (tp1 > 0) and (tp2 > 0)
    let fp = cycles/(tp2 - tp1)/1e6
  end
  if (tn1 > 0) and (tn2 > 0)
    let fn = cycles/(tn2 - tn1)/1e6
  end
  let xj = xs[j]
  echo "code $&cj units $&xj fp $&fp fn $&fn MHz"
  if j = 0
    echo "f0p_mhz = $&fp"
    echo "f0n_mhz = $&fn"
    let fguess = 1e6*(fp + fn)/2
  end
  let fmins[j] = fp
  let fmaxs[j] = fp
  if fn < fp
    let fmins[j] = fn
  else
    let fmaxs[j] = fn
  end
  destroy all
  let j = j + 1
end

let slow12[0] = fmins[1]
let slow12[1] = fmins[2]
let fslowest = vecmin(slow12)
let ffastest = vecmax(fmaxs)
echo "code_used = $&cuse"
echo "fslow_min_mhz = $&fslowest"
echo "ffast_max_mhz = $&ffastest"
if fslowest = 0
  echo "ERROR: a ring stopped at 1.875 units"
end
rusage time
.endc
.end
