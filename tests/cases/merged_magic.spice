* Magic-style extraction of a two-device cell, for the merged netlist test

.subckt fanmash_vco
X0 OUT IN VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.0725 ps=0.79 w=0.5 l=2 M=4
X1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 IN IN IN VDDA sky130_fd_pr__pfet_01v8 ad=0.0725 pd=0.79 as=0 ps=0 w=0.5 l=2 M=12
X3 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=2.6 w=2.6
C0 OUT IN 0.3f
C1 OUT IN 0.7f
C2 OUT VSS 2.5f
C3 IN VDDA 0.2f
.ends
