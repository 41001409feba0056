stage-2 lag known answer on ideal rings
.option num_threads=1

* ring P follows the state through a pure delay, ring N through a shorter
* delay and a pole, whose mean delay is the sum of the two
.param lagp=33n lagn_line=17n rn_pole=1k cn_pole=10p
.param lagn={lagn_line + rn_pole*cn_pole}
.param vdd=1.8 centre=20meg gainp=18.8meg gainn=-19.9meg

* state on the bench's lag timeline: reset offset, one fs1 period of drive
* from edge 43 to edge 51, an overshoot, then held to edge 108
vstate s 0 pwl(0 2m 542.5n 2m 642.5n 0.39 660n 0.405 690n 0.388 720n 0.39 1.36u 0.39)
vcm vcm 0 0.9
eoutp outp vcm s 0 0.5
eoutn outn vcm s 0 -0.5

* delayed copies through matched lossless lines
tp s 0 dp 0 z0=50 td={lagp}
rtp dp 0 50
tn s 0 dn_line 0 z0=50 td={lagn_line}
rtn dn_line 0 50
en dn_buffer 0 dn_line 0 1
rn dn_buffer dn {rn_pole}
cn dn 0 {cn_pole}

* ring phases in cycles, integrated on 1 F
bphp 0 php i = {centre} + {gainp}*v(dp)
cphp php 0 1
bphn 0 phn i = {centre} + {gainn}*v(dn)
cphn phn 0 1

* restored outputs: high while the phase is in the first half of a cycle
brp rp 0 v = {vdd/2}*(1 + tanh(50*sin(6.283185307179586*v(php))))
brn rn 0 v = {vdd/2}*(1 + tanh(50*sin(6.283185307179586*v(phn))))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(rp) v(rn)
tran 50p 1.36u 0 50p uic
wrdata stage2_lag_case.txt v(outp) v(outn) v(rp) v(rn)
quit 0
.endc
.end
