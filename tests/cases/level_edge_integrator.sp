level edge known answer on an ideal integrator
.option num_threads=1

* drive length in CLK cycles and direction (1 up, 0 down)
.param cycles=8
.param up=1

* state change per CLK cycle of drive, edge charge with the drive's sign at
* its end, and an offset of either sign's run at the reset release
.param step=50m edge=6m offset=20m
.param cs=1p

* drive as the bench's control source, at unit height
vdrive drive 0 pwl(0 0 61.25n 0 61.35n 1 {61.25n + cycles*12.5n} 1 {61.35n + cycles*12.5n} 0)

* unit-area pulses of 1 ns: the edge after the drive, the offset at reset
vedge pedge 0 pwl(0 0 {61.35n + cycles*12.5n} 0 {61.85n + cycles*12.5n} 2e9 {62.35n + cycles*12.5n} 0)
voffset poffset 0 pwl(0 0 48.85n 0 49.35n 2e9 49.85n 0)

* ideal integrator: the state is the charge on cs
bint 0 y i = {(2*up - 1)*cs}*({step/12.5n}*v(drive) + {edge}*v(pedge)) + {cs*offset}*v(poffset)
cs y 0 {cs}
rleak y 0 1e15

* differential state around the common mode
vcm vcm 0 0.9
eoutp outp vcm y 0 0.5
eoutn outn vcm y 0 -0.5

.control
set num_threads=1
save v(outp) v(outn)
source benches/level_edge.ctl
quit 0
.endc
.end
