v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VSS}
T {StrongARM latch, buffers and NOR SR latch. SN falls when INP > INN, which sets Q.} -400 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTAIL
W=4
L=0.15
nf=1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tail: 4u gives 1 mV resolution well
under 10 ns at ss} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MINP
W=4
L=0.3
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
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=dip}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {input pair: L=0.3 for offset, 4u keeps
kickback small} 260 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MINN
W=4
L=0.3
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
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=din}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {input pair: L=0.3 for offset, 4u keeps
kickback small} 580 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MLNP
W=2
L=0.15
nf=1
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
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=SN}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=RN}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=dip}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {latch NMOS: minimum L for regeneration
speed} 900 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MLNN
W=2
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=RN}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=SN}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=din}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {latch NMOS: minimum L for regeneration
speed} 1220 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MLPP
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=RN}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=SN}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDDA}
T {latch PMOS: restores the high side to
VDDA} 1540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MLPN
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=SN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=RN}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=VDDA}
T {latch PMOS: restores the high side to
VDDA} -60 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 300 0 0 {name=MRSTSN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 270 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 300 300 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 340 330 0 1 {name=l31 lab=SN}
C {devices/lab_pin.sym} 340 300 0 1 {name=l32 lab=VDDA}
T {reset: precharges within the 50 ns low
phase} 260 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 300 0 0 {name=MRSTRN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 270 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 620 300 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 660 330 0 1 {name=l35 lab=RN}
C {devices/lab_pin.sym} 660 300 0 1 {name=l36 lab=VDDA}
T {reset: precharges within the 50 ns low
phase} 580 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 300 0 0 {name=MRSTDIP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 270 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 940 300 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 980 330 0 1 {name=l39 lab=dip}
C {devices/lab_pin.sym} 980 300 0 1 {name=l40 lab=VDDA}
T {reset: precharges within the 50 ns low
phase} 900 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 300 0 0 {name=MRSTDIN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l43 lab=din}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l44 lab=VDDA}
T {reset: precharges within the 50 ns low
phase} 1220 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPSET
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l46 lab=SN}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l47 lab=set}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l48 lab=VDDA}
T {buffer: the latch outputs see the same
load whatever the SR state, which avoids
a memory offset} 1540 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNSET
W=0.5
L=0.15
nf=1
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=set}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=SN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {buffer: the latch outputs see the same
load whatever the SR state, which avoids
a memory offset} -60 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=MPRST
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 570 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 300 600 0 0 {name=l54 lab=RN}
C {devices/lab_pin.sym} 340 630 0 1 {name=l55 lab=reset}
C {devices/lab_pin.sym} 340 600 0 1 {name=l56 lab=VDDA}
T {buffer: the latch outputs see the same
load whatever the SR state, which avoids
a memory offset} 260 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MNRST
W=0.5
L=0.15
nf=1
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
C {devices/lab_pin.sym} 660 570 0 1 {name=l57 lab=reset}
C {devices/lab_pin.sym} 620 600 0 0 {name=l58 lab=RN}
C {devices/lab_pin.sym} 660 630 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 660 600 0 1 {name=l60 lab=VSS}
T {buffer: the latch outputs see the same
load whatever the SR state, which avoids
a memory offset} 580 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=MPQA
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 570 0 1 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} 940 600 0 0 {name=l62 lab=reset}
C {devices/lab_pin.sym} 980 630 0 1 {name=l63 lab=uq}
C {devices/lab_pin.sym} 980 600 0 1 {name=l64 lab=VDDA}
T {SR latch NOR: drives the DFF D pin and
the other NOR} 900 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=MPQB
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l65 lab=uq}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l66 lab=QB}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l67 lab=Q}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l68 lab=VDDA}
T {SR latch NOR: drives the DFF D pin and
the other NOR} 1220 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MNQA
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1620 570 0 1 {name=l69 lab=Q}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l70 lab=reset}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l72 lab=VSS}
T {SR latch NOR: drives the DFF D pin and
the other NOR} 1540 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNQB
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 20 870 0 1 {name=l73 lab=Q}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=QB}
C {devices/lab_pin.sym} 20 930 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 lab=VSS}
T {SR latch NOR: drives the DFF D pin and
the other NOR} -60 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 900 0 0 {name=MPQBA
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 870 0 1 {name=l77 lab=VDDA}
C {devices/lab_pin.sym} 300 900 0 0 {name=l78 lab=set}
C {devices/lab_pin.sym} 340 930 0 1 {name=l79 lab=uqb}
C {devices/lab_pin.sym} 340 900 0 1 {name=l80 lab=VDDA}
T {SR latch NOR: mirror of the Q side} 260 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 900 0 0 {name=MPQBB
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 870 0 1 {name=l81 lab=uqb}
C {devices/lab_pin.sym} 620 900 0 0 {name=l82 lab=Q}
C {devices/lab_pin.sym} 660 930 0 1 {name=l83 lab=QB}
C {devices/lab_pin.sym} 660 900 0 1 {name=l84 lab=VDDA}
T {SR latch NOR: mirror of the Q side} 580 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=MNQBA
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 980 870 0 1 {name=l85 lab=QB}
C {devices/lab_pin.sym} 940 900 0 0 {name=l86 lab=set}
C {devices/lab_pin.sym} 980 930 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 980 900 0 1 {name=l88 lab=VSS}
T {SR latch NOR: mirror of the Q side} 900 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 900 0 0 {name=MNQBB
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1300 870 0 1 {name=l89 lab=QB}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l90 lab=Q}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1300 900 0 1 {name=l92 lab=VSS}
T {SR latch NOR: mirror of the Q side} 1220 945 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 900 0 0 {name=Cw1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 870 0 1 {name=l93 lab=tail}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l94 lab=VSS}
T {wire load estimate} 1540 945 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1200 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l95 lab=dip}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l96 lab=VSS}
T {wire load estimate} -60 1245 0 0 0.15 0.15 {}
C {devices/capa.sym} 320 1200 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l97 lab=din}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l98 lab=VSS}
T {wire load estimate} 260 1245 0 0 0.15 0.15 {}
C {devices/capa.sym} 640 1200 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 1170 0 1 {name=l99 lab=SN}
C {devices/lab_pin.sym} 640 1230 0 1 {name=l100 lab=VSS}
T {wire load estimate} 580 1245 0 0 0.15 0.15 {}
C {devices/capa.sym} 960 1200 0 0 {name=Cw5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 1170 0 1 {name=l101 lab=RN}
C {devices/lab_pin.sym} 960 1230 0 1 {name=l102 lab=VSS}
T {wire load estimate} 900 1245 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 1200 0 0 {name=Cw6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l103 lab=Q}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l104 lab=VSS}
T {wire load estimate} 1220 1245 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 1200 0 0 {name=Cw7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l105 lab=QB}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l106 lab=VSS}
T {wire load estimate} 1540 1245 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1500 0 0 {name=Cw8
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l107 lab=set}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l108 lab=VSS}
T {wire load estimate} -60 1545 0 0 0.15 0.15 {}
C {devices/capa.sym} 320 1500 0 0 {name=Cw9
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l109 lab=reset}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l110 lab=VSS}
T {wire load estimate} 260 1545 0 0 0.15 0.15 {}
