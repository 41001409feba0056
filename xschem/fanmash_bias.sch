v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=IB_OTA}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=IB_VTOI}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=IB_VCO}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
T {Self-biased wide-swing cascode mirror. IBIAS drops I*R across R1 to set the cascode gate.} -400 -480 0 0 0.15 0.15 {}
T {VDDA is unused here.} -400 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=gate}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {R1: 23 kOhm, 0.23 V keeps the mirror
devices above saturation} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MC0
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l4 lab=gate}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 lab=x0}
C {devices/lab_pin.sym} 340 0 0 1 {name=l7 lab=VSS}
T {cascode: wide for low overdrive, L=1 for
output resistance} 260 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M0
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l8 lab=x0}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 lab=gate}
C {devices/lab_pin.sym} 660 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l11 lab=VSS}
T {mirror: L=2 for matching and 0.15 V
overdrive} 580 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MC1
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l12 lab=IB_OTA}
C {devices/lab_pin.sym} 940 0 0 0 {name=l13 lab=IBIAS}
C {devices/lab_pin.sym} 980 30 0 1 {name=l14 lab=x1}
C {devices/lab_pin.sym} 980 0 0 1 {name=l15 lab=VSS}
T {cascode: wide for low overdrive, L=1 for
output resistance} 900 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M1
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l16 lab=x1}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l19 lab=VSS}
T {mirror: L=2 for matching and 0.15 V
overdrive} 1220 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MC2
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l20 lab=IB_VTOI}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l21 lab=IBIAS}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l22 lab=x2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l23 lab=VSS}
T {cascode: wide for low overdrive, L=1 for
output resistance} 1540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l24 lab=x2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=gate}
C {devices/lab_pin.sym} 20 330 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l27 lab=VSS}
T {mirror: L=2 for matching and 0.15 V
overdrive} -60 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=MC3
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 270 0 1 {name=l28 lab=IB_VCO}
C {devices/lab_pin.sym} 300 300 0 0 {name=l29 lab=IBIAS}
C {devices/lab_pin.sym} 340 330 0 1 {name=l30 lab=x3}
C {devices/lab_pin.sym} 340 300 0 1 {name=l31 lab=VSS}
T {cascode: wide for low overdrive, L=1 for
output resistance} 260 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=M3
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 270 0 1 {name=l32 lab=x3}
C {devices/lab_pin.sym} 620 300 0 0 {name=l33 lab=gate}
C {devices/lab_pin.sym} 660 330 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 660 300 0 1 {name=l35 lab=VSS}
T {mirror: L=2 for matching and 0.15 V
overdrive} 580 345 0 0 0.15 0.15 {}
C {devices/capa.sym} 960 300 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 270 0 1 {name=l36 lab=gate}
C {devices/lab_pin.sym} 960 330 0 1 {name=l37 lab=VSS}
T {wire load estimate} 900 345 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 300 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l38 lab=IBIAS}
C {devices/lab_pin.sym} 1280 330 0 1 {name=l39 lab=VSS}
T {wire load estimate} 1220 345 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 300 0 0 {name=Cw3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l40 lab=x0}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l41 lab=VSS}
T {wire load estimate} 1540 345 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 600 0 0 {name=Cw4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 570 0 1 {name=l42 lab=x1}
C {devices/lab_pin.sym} 0 630 0 1 {name=l43 lab=VSS}
T {wire load estimate} -60 645 0 0 0.15 0.15 {}
C {devices/capa.sym} 320 600 0 0 {name=Cw5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 570 0 1 {name=l44 lab=x2}
C {devices/lab_pin.sym} 320 630 0 1 {name=l45 lab=VSS}
T {wire load estimate} 260 645 0 0 0.15 0.15 {}
C {devices/capa.sym} 640 600 0 0 {name=Cw6
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 570 0 1 {name=l46 lab=x3}
C {devices/lab_pin.sym} 640 630 0 1 {name=l47 lab=VSS}
T {wire load estimate} 580 645 0 0 0.15 0.15 {}
