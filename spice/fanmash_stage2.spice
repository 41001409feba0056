* fanmash stage 2

.subckt fanmash_rings OUTP OUTN VCM TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMP4 TRIMP5 TRIMP6
+ TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 TRIMN6 IB_VTOI IB_VCO RP RN VDDA VSS

* V-to-I with its attenuator
xvtoi OUTP OUTN VCM IOUTP IOUTN IB_VTOI VDDA VSS fanmash_vtoi

* rings
xvco IOUTP IOUTN TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMP4 TRIMP5 TRIMP6
+ TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 TRIMN6 IB_VCO RP RN VDDA VSS fanmash_vco

* wire load estimates
cw_ioutp IOUTP VSS 5f
cw_ioutn IOUTN VSS 5f
cw_rp RP VSS 5f
cw_rn RN VSS 5f
.ends

.subckt fanmash_stage2 OUTP OUTN VCM CLK TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMP4 TRIMP5 TRIMP6
+ TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 TRIMN6 IB_VTOI IB_VCO Y2P Y2N VDDA VDDD VSS

xrings OUTP OUTN VCM TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMP4 TRIMP5 TRIMP6
+ TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 TRIMN6 IB_VTOI IB_VCO RP RN VDDA VSS fanmash_rings

* ring P quantizer
xsp1 CLK RP VSS VSS VDDD VDDD SP1 sky130_fd_sc_hd__dfxtp_1
xsp2 CLK SP1 VSS VSS VDDD VDDD SP2 sky130_fd_sc_hd__dfxtp_1
xxp SP1 SP2 VSS VSS VDDD VDDD Y2P sky130_fd_sc_hd__xor2_1

* ring N quantizer
xsn1 CLK RN VSS VSS VDDD VDDD SN1 sky130_fd_sc_hd__dfxtp_1
xsn2 CLK SN1 VSS VSS VDDD VDDD SN2 sky130_fd_sc_hd__dfxtp_1
xxn SN1 SN2 VSS VSS VDDD VDDD Y2N sky130_fd_sc_hd__xor2_1
.ends
