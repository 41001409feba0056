v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fanmash_ota} -600 -1100 0 0 0.6 0.6 {}
C {devices/ipin.sym} -600 -1000 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -980 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -600 -960 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -600 -940 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -600 -920 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -600 -900 0 0 {name=p6 lab=IBP}
C {devices/iopin.sym} -600 -880 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -600 -860 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -700 0 0 {name=MB1
W=4
L=2
nf=1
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
C {devices/lab_pin.sym} -280 -730 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -320 -700 0 0 {name=l2 lab=IBP}
C {devices/lab_pin.sym} -280 -670 0 1 {name=l3 lab=IBP}
C {devices/lab_pin.sym} -280 -700 0 1 {name=l4 lab=VDDA}
T {IBP diode, 10 uA sunk by the bias block} -210 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -500 0 0 {name=MB2
W=4
L=2
nf=1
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
C {devices/lab_pin.sym} -280 -530 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l6 lab=IBP}
C {devices/lab_pin.sym} -280 -470 0 1 {name=l7 lab=NB}
C {devices/lab_pin.sym} -280 -500 0 1 {name=l8 lab=VDDA}
T {1:1 copy into the NMOS reference} -210 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MB3
W=12
L=3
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
C {devices/lab_pin.sym} -280 -330 0 1 {name=l9 lab=NB}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l12 lab=VSS}
T {NMOS unit, 10 uA, low Vov for tail headroom} -210 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -100 0 0 {name=MB4
W=60
L=4
nf=12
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
C {devices/lab_pin.sym} -280 -130 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l15 lab=PB}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l16 lab=VDDA}
T {diode for the fixed load part, 20 uA} -210 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MB5
W=12
L=3
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 70 0 1 {name=l17 lab=PB}
C {devices/lab_pin.sym} -320 100 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} -280 130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -280 100 0 1 {name=l20 lab=VSS}
T {two NMOS units feed MB4} -210 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 300 0 0 {name=MB6
W=4
L=2
nf=1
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
C {devices/lab_pin.sym} -280 270 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} -320 300 0 0 {name=l22 lab=IBP}
C {devices/lab_pin.sym} -280 330 0 1 {name=l23 lab=VCN}
C {devices/lab_pin.sym} -280 300 0 1 {name=l24 lab=VDDA}
T {10 uA into the cascode replica, returned through the tail} -210 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 500 0 0 {name=MB7
W=10
L=0.5
nf=1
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
C {devices/lab_pin.sym} -280 470 0 1 {name=l25 lab=VCN}
C {devices/lab_pin.sym} -320 500 0 0 {name=l26 lab=VCN}
C {devices/lab_pin.sym} -280 530 0 1 {name=l27 lab=XC}
C {devices/lab_pin.sym} -280 500 0 1 {name=l28 lab=VSS}
T {replica of M1C at the same current density, so VCN - Vgs tracks the cascode} -210 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 700 0 0 {name=RL
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 670 0 1 {name=l29 lab=XC}
C {devices/lab_pin.sym} -300 730 0 1 {name=l30 lab=TAIL}
C {devices/lab_pin.sym} -320 700 0 0 {name=l31 lab=VSS}
T {sets Vds of M1 and M2 to 10 uA x RL, about 0.25 V, from the tail upwards} -240 660 0 0 0.25 0.25 {}
T {VCN rides on TAIL, so the input pair keeps its Vds over input common mode and corner} -300 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M0
W=12
L=3
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l32 lab=TAIL}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l33 lab=NB}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l35 lab=VSS}
T {tail, 90 uA: 80 uA for the pair plus the 10 uA of the cascode bias} 490 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -500 0 0 {name=M1
W=90
L=1.5
nf=18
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
C {devices/lab_pin.sym} 220 -530 0 1 {name=l36 lab=C1}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l37 lab=INP}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l38 lab=TAIL}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l39 lab=VSS}
T {lvt NMOS input, enough tail headroom at 0.9 V common mode. A quarter of the first cut's area: its gate capacitance loads the summing node and, through C, the output, and the flicker it adds stays inside the noise row} 290 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -500 0 0 {name=M2
W=90
L=1.5
nf=18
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
C {devices/lab_pin.sym} 620 -530 0 1 {name=l40 lab=C2}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l41 lab=INN}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l42 lab=TAIL}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l43 lab=VSS}
T {matched to M1} 690 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -650 0 0 {name=M1C
W=40
L=0.5
nf=4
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
C {devices/lab_pin.sym} 220 -680 0 1 {name=l44 lab=D1}
C {devices/lab_pin.sym} 180 -650 0 0 {name=l45 lab=VCN}
C {devices/lab_pin.sym} 220 -620 0 1 {name=l46 lab=C1}
C {devices/lab_pin.sym} 220 -650 0 1 {name=l47 lab=VSS}
T {cascode: takes the gds of M1 off D1, the main gain step over the first cut} 290 -690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -650 0 0 {name=M2C
W=40
L=0.5
nf=4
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
C {devices/lab_pin.sym} 620 -680 0 1 {name=l48 lab=D2}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l49 lab=VCN}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l50 lab=C2}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l51 lab=VSS}
T {matched to M1C} 690 -690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -800 0 0 {name=M3A
W=86
L=4
nf=18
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
C {devices/lab_pin.sym} 120 -830 0 1 {name=l52 lab=VDDA}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l53 lab=PB}
C {devices/lab_pin.sym} 120 -770 0 1 {name=l54 lab=D1}
C {devices/lab_pin.sym} 120 -800 0 1 {name=l55 lab=VDDA}
T {fixed part of the load, about 29 uA, so M3B carries 10 uA and the CMFB sits at VCM; long L and low Vov keep the gain at ff, 125 C} 190 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -800 0 0 {name=M3B
W=10
L=2
nf=2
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
C {devices/lab_pin.sym} 320 -830 0 1 {name=l56 lab=VDDA}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l57 lab=CMFB}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l58 lab=D1}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l59 lab=VDDA}
T {CMFB part of the load, 10 uA, 1:2 with MC3; short and small, so the CMFB node pole stays high} 390 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -800 0 0 {name=M4A
W=86
L=4
nf=18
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
C {devices/lab_pin.sym} 620 -830 0 1 {name=l60 lab=VDDA}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l61 lab=PB}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l62 lab=D2}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l63 lab=VDDA}
T {matched to M3A} 690 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -800 0 0 {name=M4B
W=10
L=2
nf=2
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
C {devices/lab_pin.sym} 820 -830 0 1 {name=l64 lab=VDDA}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l65 lab=CMFB}
C {devices/lab_pin.sym} 820 -770 0 1 {name=l66 lab=D2}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l67 lab=VDDA}
T {matched to M3B} 890 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -800 0 0 {name=M5
W=160
L=2
nf=16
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
C {devices/lab_pin.sym} 1120 -830 0 1 {name=l68 lab=VDDA}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l69 lab=D1}
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l70 lab=OUTP}
C {devices/lab_pin.sym} 1120 -800 0 1 {name=l71 lab=VDDA}
T {second stage, 150 uA, gm sets the second pole} 1190 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -800 0 0 {name=M6
W=160
L=2
nf=16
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
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l72 lab=VDDA}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l73 lab=D2}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l74 lab=OUTN}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l75 lab=VDDA}
T {matched to M5} 1690 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=M7
W=12
L=3
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l76 lab=OUTP}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l77 lab=NB}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l79 lab=VSS}
T {output sink, NMOS units} 1190 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M8
W=12
L=3
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l80 lab=OUTN}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l81 lab=NB}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l83 lab=VSS}
T {matched to M7} 1690 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 -600 0 0 {name=RZ1
L=3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l84 lab=D1}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l85 lab=Z1}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l86 lab=VSS}
T {nulling resistor, above 1/gm5: the left-half-plane zero sits near the integrator's output pole and holds the margin at ff, 125 C; a longer one flattens the loop at ss, -40 C} 960 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -450 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 900 -480 0 1 {name=l87 lab=Z1}
C {devices/lab_pin.sym} 900 -420 0 1 {name=l88 lab=OUTP}
T {Miller capacitor, about 3.6 pF: sets GBW with gm1 and splits the poles against the integrator load} 960 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 -600 0 0 {name=RZ2
L=3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -630 0 1 {name=l89 lab=D2}
C {devices/lab_pin.sym} 1400 -570 0 1 {name=l90 lab=Z2}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l91 lab=VSS}
T {matched to RZ1} 1460 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -450 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -480 0 1 {name=l92 lab=Z2}
C {devices/lab_pin.sym} 1400 -420 0 1 {name=l93 lab=OUTN}
T {matched to CC1} 1460 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -700 0 0 {name=RS1
L=500.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -730 0 1 {name=l94 lab=OUTP}
C {devices/lab_pin.sym} 2100 -670 0 1 {name=l95 lab=VS}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l96 lab=VSS}
T {output average, 500 k keeps the load light} 2160 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -500 0 0 {name=RS2
L=500.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -530 0 1 {name=l97 lab=OUTN}
C {devices/lab_pin.sym} 2100 -470 0 1 {name=l98 lab=VS}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l99 lab=VSS}
T {matched to RS1} 2160 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -700 0 0 {name=CS1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -730 0 1 {name=l100 lab=OUTP}
C {devices/lab_pin.sym} 2400 -670 0 1 {name=l101 lab=VS}
T {feed-forward zero in the CM loop} 2460 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -500 0 0 {name=CS2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -530 0 1 {name=l102 lab=OUTN}
C {devices/lab_pin.sym} 2400 -470 0 1 {name=l103 lab=VS}
T {matched to CS1} 2460 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MC0
W=12
L=3
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l104 lab=CT}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l105 lab=NB}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l107 lab=VSS}
T {CMFB tail, 40 uA} 2190 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 100 0 0 {name=MC1
W=16
L=2
nf=1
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
C {devices/lab_pin.sym} 1920 70 0 1 {name=l108 lab=CMFB}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l109 lab=VS}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l110 lab=CT}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l111 lab=VSS}
T {senses the output average} 1990 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 100 0 0 {name=MC2
W=16
L=2
nf=1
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
C {devices/lab_pin.sym} 2320 70 0 1 {name=l112 lab=CMR}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l113 lab=VCM}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l114 lab=CT}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l115 lab=VSS}
T {reference side at VCM} 2390 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 400 0 0 {name=MC3
W=20
L=2
nf=4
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
C {devices/lab_pin.sym} 1920 370 0 1 {name=l116 lab=VDDA}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l117 lab=CMFB}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l118 lab=CMFB}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l119 lab=VDDA}
T {diode at 20 uA, M3B and M4B mirror it at half} 1990 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 400 0 0 {name=MC4
W=20
L=2
nf=4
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
C {devices/lab_pin.sym} 2320 370 0 1 {name=l120 lab=VDDA}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l121 lab=CMR}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l122 lab=CMR}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l123 lab=VDDA}
T {dummy diode balances MC1 and MC2} 2390 360 0 0 0.25 0.25 {}
T {Start-up. With the reset switches closed, DC states exist with the output common mode below} 2700 -1000 0 0 0.25 0.25 {}
T {the CMFB input range (both outputs near 0 V, or near 0.45 V at ff), where MC1 carries no current.} 2700 -970 0 0 0.25 0.25 {}
T {MR copies MC1 through MC3. Below half of its normal current SU falls, SUB rises and MS1, MS2} 2700 -940 0 0 0.25 0.25 {}
T {pull D1 and D2 down, which turns M5 and M6 on. In normal operation SUB is at VSS.} 2700 -910 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -800 0 0 {name=MR
W=4
L=2
nf=1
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
C {devices/lab_pin.sym} 2820 -830 0 1 {name=l124 lab=VDDA}
C {devices/lab_pin.sym} 2780 -800 0 0 {name=l125 lab=CMFB}
C {devices/lab_pin.sym} 2820 -770 0 1 {name=l126 lab=SU}
C {devices/lab_pin.sym} 2820 -800 0 1 {name=l127 lab=VDDA}
T {copy of MC3 at 1/5 of its width, about 4 uA} 2890 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -500 0 0 {name=MRS
W=2.4
L=3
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
C {devices/lab_pin.sym} 2820 -530 0 1 {name=l128 lab=SU}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=l129 lab=NB}
C {devices/lab_pin.sym} 2820 -470 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 2820 -500 0 1 {name=l131 lab=VSS}
T {sinks 2 uA, half of what MR gives in normal operation} 2890 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -800 0 0 {name=MSI
W=1
L=1
nf=1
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
C {devices/lab_pin.sym} 3120 -830 0 1 {name=l132 lab=VDDA}
C {devices/lab_pin.sym} 3080 -800 0 0 {name=l133 lab=SU}
C {devices/lab_pin.sym} 3120 -770 0 1 {name=l134 lab=SUB}
C {devices/lab_pin.sym} 3120 -800 0 1 {name=l135 lab=VDDA}
T {inverts SU, off in normal operation with Vsg near 0} 3190 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -500 0 0 {name=MSK
W=2.4
L=3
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
C {devices/lab_pin.sym} 3120 -530 0 1 {name=l136 lab=SUB}
C {devices/lab_pin.sym} 3080 -500 0 0 {name=l137 lab=NB}
C {devices/lab_pin.sym} 3120 -470 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 3120 -500 0 1 {name=l139 lab=VSS}
T {holds SUB at VSS with 2 uA} 3190 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=MS1
W=2
L=0.5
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
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l140 lab=D1}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l141 lab=SUB}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l142 lab=K1}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l143 lab=VSS}
T {start-up switch on D1, standard Vt for low leakage} 2890 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -300 0 0 {name=MS2
W=2
L=0.5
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
C {devices/lab_pin.sym} 3120 -330 0 1 {name=l144 lab=D2}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l145 lab=SUB}
C {devices/lab_pin.sym} 3120 -270 0 1 {name=l146 lab=K2}
C {devices/lab_pin.sym} 3120 -300 0 1 {name=l147 lab=VSS}
T {matched to MS1} 3190 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=MSL1
W=12
L=3
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l148 lab=K1}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l149 lab=NB}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l151 lab=VSS}
T {limits the pull-down to 40 uA, just above M3A, so the outputs do not overshoot to the rail at every corner} 2890 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -100 0 0 {name=MSL2
W=12
L=3
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -130 0 1 {name=l152 lab=K2}
C {devices/lab_pin.sym} 3080 -100 0 0 {name=l153 lab=NB}
C {devices/lab_pin.sym} 3120 -70 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 3120 -100 0 1 {name=l155 lab=VSS}
T {matched to MSL1} 3190 -140 0 0 0.25 0.25 {}
T {Cw*: estimated wire loads, sized by net length before layout} -300 700 0 0 0.25 0.25 {}
C {devices/capa.sym} -300 850 0 0 {name=Cw1
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 820 0 1 {name=l156 lab=D1}
C {devices/lab_pin.sym} -300 880 0 1 {name=l157 lab=VSS}
C {devices/capa.sym} -180 850 0 0 {name=Cw2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -180 820 0 1 {name=l158 lab=D2}
C {devices/lab_pin.sym} -180 880 0 1 {name=l159 lab=VSS}
C {devices/capa.sym} -60 850 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -60 820 0 1 {name=l160 lab=TAIL}
C {devices/lab_pin.sym} -60 880 0 1 {name=l161 lab=VSS}
C {devices/capa.sym} 60 850 0 0 {name=Cw4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 60 820 0 1 {name=l162 lab=NB}
C {devices/lab_pin.sym} 60 880 0 1 {name=l163 lab=VSS}
C {devices/capa.sym} 180 850 0 0 {name=Cw5
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 180 820 0 1 {name=l164 lab=CMFB}
C {devices/lab_pin.sym} 180 880 0 1 {name=l165 lab=VSS}
C {devices/capa.sym} 300 850 0 0 {name=Cw6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 820 0 1 {name=l166 lab=VS}
C {devices/lab_pin.sym} 300 880 0 1 {name=l167 lab=VSS}
C {devices/capa.sym} 420 850 0 0 {name=Cw7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 820 0 1 {name=l168 lab=PB}
C {devices/lab_pin.sym} 420 880 0 1 {name=l169 lab=VSS}
C {devices/capa.sym} 540 850 0 0 {name=Cw8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 540 820 0 1 {name=l170 lab=VCN}
C {devices/lab_pin.sym} 540 880 0 1 {name=l171 lab=VSS}
C {devices/capa.sym} 660 850 0 0 {name=Cw9
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 660 820 0 1 {name=l172 lab=C1}
C {devices/lab_pin.sym} 660 880 0 1 {name=l173 lab=VSS}
C {devices/capa.sym} 780 850 0 0 {name=Cw10
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 820 0 1 {name=l174 lab=C2}
C {devices/lab_pin.sym} 780 880 0 1 {name=l175 lab=VSS}
C {devices/capa.sym} 900 850 0 0 {name=Cw11
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 820 0 1 {name=l176 lab=SU}
C {devices/lab_pin.sym} 900 880 0 1 {name=l177 lab=VSS}
C {devices/capa.sym} 1020 850 0 0 {name=Cw12
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l178 lab=SUB}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l179 lab=VSS}
C {devices/capa.sym} 1140 850 0 0 {name=Cw13
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1140 820 0 1 {name=l180 lab=OUTP}
C {devices/lab_pin.sym} 1140 880 0 1 {name=l181 lab=VSS}
C {devices/capa.sym} 1260 850 0 0 {name=Cw14
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 820 0 1 {name=l182 lab=OUTN}
C {devices/lab_pin.sym} 1260 880 0 1 {name=l183 lab=VSS}
C {devices/capa.sym} 1380 850 0 0 {name=Cw15
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1380 820 0 1 {name=l184 lab=INP}
C {devices/lab_pin.sym} 1380 880 0 1 {name=l185 lab=VSS}
C {devices/capa.sym} 1500 850 0 0 {name=Cw16
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 820 0 1 {name=l186 lab=INN}
C {devices/lab_pin.sym} 1500 880 0 1 {name=l187 lab=VSS}
