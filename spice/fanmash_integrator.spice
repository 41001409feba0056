* fanmash integrator

* Rin, Rdac and Rcal are res_high_po_1p41 segments. A 1p41 segment measures
* 221 Ohm of head plus 230.66 Ohm/um of body (L + 0.247 um) at tt, so
* L = 42.22 um gives 10 kOhm and L = 33.53 um gives 8 kOhm. Four in series
* make Rin = Rcal = 40 kOhm and Rdac = 32 kOhm.
* C is six cap_mim_m3_1 plates of 27.8 um x 27.8 um: 2.0 fF/um2 area and
* 0.15 fF/um edge give 1.5625 pF each, 9.375 pF in all at tt.

* loop core with the OTA gates brought out
* GATEP and GATEN are tied to SUMP and SUMN by fanmash_integrator. The loop
* benches open them there to inject in series with the OTA inputs.
.subckt fanmash_integrator_core VINP VINN DACP DACN VCM OUTP OUTN IN_EN IN_ENB CAL CALB RST RSTB IBP VDDA VSS
+ SUMP SUMN GATEP GATEN
xota GATEP GATEN OUTP OUTN VCM IBP VDDA VSS fanmash_ota

* input resistors and switches
xrip1 VINP rip1 VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xrip2 rip1 rip2 VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xrip3 rip2 rip3 VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xrip4 rip3 rip VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xsip rip SUMP IN_EN IN_ENB VDDA VSS fanmash_tgate
xrin1 VINN rin1 VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xrin2 rin1 rin2 VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xrin3 rin2 rin3 VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xrin4 rin3 rin VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xsin rin SUMN IN_EN IN_ENB VDDA VSS fanmash_tgate

* DAC resistors
xrdp1 DACP rdp1 VSS sky130_fd_pr__res_high_po_1p41 l=33.53
xrdp2 rdp1 rdp2 VSS sky130_fd_pr__res_high_po_1p41 l=33.53
xrdp3 rdp2 rdp3 VSS sky130_fd_pr__res_high_po_1p41 l=33.53
xrdp4 rdp3 SUMP VSS sky130_fd_pr__res_high_po_1p41 l=33.53
xrdn1 DACN rdn1 VSS sky130_fd_pr__res_high_po_1p41 l=33.53
xrdn2 rdn1 rdn2 VSS sky130_fd_pr__res_high_po_1p41 l=33.53
xrdn3 rdn2 rdn3 VSS sky130_fd_pr__res_high_po_1p41 l=33.53
xrdn4 rdn3 SUMN VSS sky130_fd_pr__res_high_po_1p41 l=33.53

* DAC current filter
* A 330 fF cap three quarters down each Rdac gives the DAC current a time
* constant of about 2 ns. A current that stops within 1 ns, as at the end of
* a calibration drive, drains the summing node faster than the loop follows,
* and the state overshot its held level by 10%. The cap must be empty when
* the one-cycle clamp opens, or what it still holds moves the level, so it
* sits near the summing node where it holds little and is no larger.
xcdp rdp3 VSS sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 mf=1 m=1
xcdn rdn3 VSS sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 mf=1 m=1

* calibration resistors, copies of Rin
xrcp1 VCM rcp1 VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xrcp2 rcp1 rcp2 VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xrcp3 rcp2 rcp3 VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xrcp4 rcp3 rcp VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xscp rcp SUMP CAL CALB VDDA VSS fanmash_tgate
xrcn1 VCM rcn1 VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xrcn2 rcn1 rcn2 VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xrcn3 rcn2 rcn3 VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xrcn4 rcn3 rcn VSS sky130_fd_pr__res_high_po_1p41 l=42.22
xscn rcn SUMN CAL CALB VDDA VSS fanmash_tgate

* integrating capacitors and reset switches
xcip SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 mf=6 m=6
xcin SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 mf=6 m=6
xsrp SUMP OUTN RST RSTB VDDA VSS fanmash_tgate
xsrn SUMN OUTP RST RSTB VDDA VSS fanmash_tgate

* summing-node wiring, estimate
cwsp SUMP VSS 10f
cwsn SUMN VSS 10f
.ends fanmash_integrator_core

.subckt fanmash_integrator VINP VINN DACP DACN VCM OUTP OUTN IN_EN IN_ENB CAL CALB RST RSTB IBP VDDA VSS
xcore VINP VINN DACP DACN VCM OUTP OUTN IN_EN IN_ENB CAL CALB RST RSTB IBP VDDA VSS
+ SUMP SUMN SUMP SUMN fanmash_integrator_core
.ends fanmash_integrator
