integrator step known answer on a second-order state
.option num_threads=1

* state: a ramp from ramp_start to the drive end at edge 13, through a
* second-order low-pass of natural frequency f0 and damping zeta
.param level=0.3 f0=40meg zeta=0.35 ramp_start=137.5n drive_end=167.5n
.param cs=1p ls={1/((6.283185307179586*f0)**2*cs)} rs={2*zeta*sqrt(ls/cs)}

* summing-node difference: a triangle of known peak after the drive end
.param sum_peak=20m

vx x 0 pwl(0 0 {ramp_start} 0 {drive_end} {level})
rs x xl {rs}
ls xl y {ls}
cs y 0 {cs}

* differential state around the common mode
vcm vcm 0 0.9
eoutp outp vcm y 0 0.5
eoutn outn vcm y 0 -0.5

* summing nodes at the names the bench probes
.subckt case_integrator vcm
vtri tri 0 pwl(0 0 167.5n 0 170n 1 175n 0)
esump sump vcm tri 0 {sum_peak/2}
esumn sumn vcm tri 0 {-sum_peak/2}
.ends
.subckt case_feedback vcm
xint vcm case_integrator
.ends
xfb vcm case_feedback

.control
set num_threads=1
save v(outp) v(outn) v(xfb.xint.sump) v(xfb.xint.sumn)
tran 20p 400n 0 200p
source benches/integrator_step.ctl
quit 0
.endc
.end
