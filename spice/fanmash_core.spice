* fanmash core

.include spice/fanmash_integrator.spice
.include spice/fanmash_stage1.spice
.include spice/fanmash_stage2.spice

.subckt fanmash_core VINP VINN VCM VREFP VREFN IBIAS CLK RST_N MODE_CONV CAL_DRIVE CAL_DIR
+ CAL_CLAMP CAL_R INT_RST IN_EN TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMP4 TRIMP5 TRIMP6
+ TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 TRIMN6 Y1 CLK1 Y2P Y2N VDDA VDDD VSS

* clock tree
xclk CLK VSS VSS VDDD VDDD CLKB sky130_fd_sc_hd__clkbuf_4

* Johnson divider by 8
xq0 CLKB Q3B RST_N VSS VSS VDDD VDDD Q0 sky130_fd_sc_hd__dfrtp_1
xq1 CLKB Q0 RST_N VSS VSS VDDD VDDD Q1 sky130_fd_sc_hd__dfrtp_1
xq2 CLKB Q1 RST_N VSS VSS VDDD VDDD Q2 sky130_fd_sc_hd__dfrtp_1
xq3 CLKB Q2 RST_N VSS VSS VDDD VDDD Q3 sky130_fd_sc_hd__dfrtp_1
xq3b Q3 VSS VSS VDDD VDDD Q3B sky130_fd_sc_hd__inv_1

* state 0111 lasts the cycle before the second edge after CLK1 rises
xq1b Q1 VSS VSS VDDD VDDD Q1B sky130_fd_sc_hd__inv_1
xphase Q0 Q1B VSS VSS VDDD VDDD RETIME_EN sky130_fd_sc_hd__nor2_1

* fs1 clock
xclk1 Q3 VSS VSS VDDD VDDD CLK1 sky130_fd_sc_hd__buf_2

* bias
xbias IBIAS IB_OTA IB_VTOI IB_VCO VDDA VSS fanmash_bias

* stages
xs1 VINP VINN VCM VREFP VREFN CLKB CLK1 RETIME_EN MODE_CONV CAL_DRIVE CAL_DIR CAL_CLAMP
+ CAL_R INT_RST IN_EN IB_OTA Y1 OUTP OUTN VDDA VDDD VSS fanmash_stage1
xs2 OUTP OUTN VCM CLKB TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMP4 TRIMP5 TRIMP6
+ TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 TRIMN6 IB_VTOI IB_VCO Y2P Y2N VDDA VDDD VSS
+ fanmash_stage2

* wire load estimates
cw_clkb CLKB VSS 20f
cw_clk1 CLK1 VSS 10f
.ends
