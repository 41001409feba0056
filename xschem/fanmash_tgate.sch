v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fanmash_tgate} -300 -400 0 0 0.6 0.6 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN
W=64
L=0.3
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {lvt, because standard-Vt devices barely conduct at 0.9 V at ss, -40 C, 1.7 V; L = 0.3 um for low off leakage at 125 C} 90 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP
W=96
L=0.7
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=B}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=A}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {lvt PMOS, shares the mid-rail conduction; L = 0.7 um keeps the off leakage near 0.2 nA at ff, 125 C} 90 160 0 0 0.25 0.25 {}
T {Cw*: estimated wire loads, sized by net length before layout} -300 400 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 500 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 470 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} -200 530 0 1 {name=l10 lab=VSS}
C {devices/capa.sym} -80 500 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -80 470 0 1 {name=l11 lab=B}
C {devices/lab_pin.sym} -80 530 0 1 {name=l12 lab=VSS}
