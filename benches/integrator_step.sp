integrator step on the feedback path, calibration drive
.option num_threads=1
.include spice/fanmash_integrator.spice
.include spice/fanmash_stage1.spice

* supplies through their source resistance
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.2
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.2
vss vss 0 0

* references and common mode from the reference buffer, decoupled
vrefp vrefp_s 0 1.5
rrefp vrefp_s vrefp 20
crefp vrefp 0 50p
vrefn vrefn_s 0 0.3
rrefn vrefn_s vrefn 20
crefn vrefn 0 50p
vcm vcm_s 0 0.9
rcm vcm_s vcm 20
ccm vcm 0 50p

* bias current into the pin
ibias vdda ibias 10u
xbias ibias ib_ota ib_vtoi vdda vdda vss fanmash_bias

* inputs at VCM through 50 Ohm
rinp vcm vinp 50
rinn vcm vinn 50

* 80 MHz clock with 100 ps edges, buffered as on the chip
vclk clk_s 0 pulse(0 {vddd} 4.95n 100p 100p 6.15n 12.5n)
rclk clk_s clk 50
xclk clk vss vss vddd vddd clkb sky130_fd_sc_hd__clkbuf_4

* Calibration controls, stepped mid-cycle and taken by the control flops at
* the next CLK edge (edge k at 5 ns + k 12.5 ns). Reset until edge 4, drive
* up with Rcal closed from edge 5 to edge 13, clamp to edge 14, then hold.
vrst rst_s 0 pwl(0 {vddd} 48.75n {vddd} 48.85n 0)
rrst rst_s int_rst 50
vdrive drive_s 0 pwl(0 0 61.25n 0 61.35n {vddd} 161.25n {vddd} 161.35n 0)
rdrive drive_s cal_drive 50
vdir dir_s 0 pwl(0 0 61.25n 0 61.35n {vddd} 161.25n {vddd} 161.35n 0)
rdir dir_s cal_dir 50
vcalr calr_s 0 pwl(0 0 61.25n 0 61.35n {vddd} 161.25n {vddd} 161.35n 0)
rcalr calr_s cal_r 50
vclamp clamp_s 0 pwl(0 {vddd} 61.25n {vddd} 61.35n 0 161.25n 0 161.35n {vddd} 173.75n {vddd} 173.85n 0)
rclamp clamp_s cal_clamp 50
vconv conv_s 0 0
rconv conv_s mode_conv 50
vinen inen_s 0 0
rinen inen_s in_en 50
vy1b y1b_s 0 0
ry1b y1b_s y1b 50

xfb vinp vinn vcm vrefp vrefn clkb y1b mode_conv cal_drive cal_dir cal_clamp cal_r int_rst
+ in_en ib_ota outp outn vdda vddd vss fanmash_feedback

* next stage: attenuator and V-to-I, comparator evaluating
* The V-to-I outputs go to the supply in place of the rings' diodes.
xvtoi outp outn vcm vdda vdda ib_vtoi vdda vss fanmash_vtoi
vcmpclk cmp_clk 0 {vdd}
xcmp outp outn cmp_clk cmp_q cmp_qb vdda vss fanmash_comparator
.nodeset v(xcmp.sn)=0 v(xcmp.rn)={vdd} v(cmp_q)={vdd} v(cmp_qb)=0

.control
set num_threads=1
save v(outp) v(outn) v(xfb.xint.sump) v(xfb.xint.sumn)
tran 20p 400n 0 200p

source benches/integrator_step.ctl

* analysis time of the whole run, read by benches/cpu_time.py
rusage time
.endc
.end
