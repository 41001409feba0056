fanmash comparator with retiming DFF load
.option num_threads=1
.csparam vddc = {vdd}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* inputs at 0.9 V common mode through 1 kOhm, the 1 mV step alternates sign every CLK cycle
vcmp cmp 0 0.9
vofsp ofsp cmp dc 0
vsigp sigp ofsp pulse(-0.5m 0.5m 10n 100p 100p 99.9n 200n)
rinp sigp inp 1k
vcmn cmn 0 0.9
vofsn ofsn cmn dc 0
vsign sign ofsn pulse(0.5m -0.5m 10n 100p 100p 99.9n 200n)
rinn sign inn 1k

* 10 MHz CLK, high evaluates, and the 80 MHz clock of the DFF
vclk clksrc 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rclk clksrc clk 200
vclkd clkdsrc 0 pulse(0 {vdd} 3n 100p 100p 6.15n 12.5n)
rclkd clkdsrc clkd 200

xdut inp inn clk q qb vdda 0 fanmash_comparator
xdff clkd q 0 0 vddd vddd qd sky130_fd_sc_hd__dfxtp_1
cqd qd 0 2f

.control
save v(q) v(clk) i(vdda)
let vdd = vddc
set vhalf = "$&vdd"

* find the trip point from the first decision after reset
set lo = -0.05
set hi = 0.05
let step = 0
while step < 15
  let mid = ($lo + $hi)/2
  let half = mid/2
  alter @vofsp[dc] = half
  alter @vofsn[dc] = -half
  tran 50p 95n
  let q_trace = v(q)
  let q_first = q_trace[length(q_trace) - 1]
  if q_first > vddc/2
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy tran1
  let step = step + 1
end
let offset = ($lo + $hi)/2 + 1m
let offset_mv = offset*1e3
echo "offset_mv = $&offset_mv"

* alternate 1 mV around the trip point
let half = offset/2
alter @vofsp[dc] = half
alter @vofsn[dc] = -half
tran 20p 700n
let high = 0.9*vdd
let low = 0.1*vdd
let mid = 0.5*vdd
meas tran rise_1 trig v(clk) val=mid rise=1 td=240n targ v(q) val=high rise=1 td=240n
meas tran fall_1 trig v(clk) val=mid rise=1 td=340n targ v(q) val=low fall=1 td=340n
meas tran rise_2 trig v(clk) val=mid rise=1 td=440n targ v(q) val=high rise=1 td=440n
meas tran fall_2 trig v(clk) val=mid rise=1 td=540n targ v(q) val=low fall=1 td=540n
let resolve = max(max(rise_1, fall_1), max(rise_2, fall_2))*1e9
echo "resolve_ns = $&resolve"
meas tran idd_avg avg i(vdda) from=200n to=600n
let idd = -idd_avg*1e6
echo "idd_ua = $&idd"

* full-scale inputs, 0.45 V and 1.35 V on either side, every decision must be right
destroy all
alter @vsigp[pulse] = [ -0.45 0.45 10n 100p 100p 99.9n 200n ]
alter @vsign[pulse] = [ 0.45 -0.45 10n 100p 100p 99.9n 200n ]
tran 50p 500n
linearize v(q)
let errors = 0
let cycle = 0
while cycle < 5
  let q_big = v(q)[1900 + cycle*2000]
  let expect = 1 - cycle + 2*floor(cycle/2)
  if abs(q_big/vddc - expect) > 0.5
    let errors = errors + 1
  end
  let cycle = cycle + 1
end
echo "full_scale_errors = $&errors"
.endc
.end
