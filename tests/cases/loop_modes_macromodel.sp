loop gain in two switch configurations on a two-pole macromodel
.option num_threads=1

* integrator values as in the IP, ideal parts, reset switch resistance rsw
.param rin=40k rsrc=100 rdac=32k rsw=200 cint=9.375p cwire=10f cgate=3p

* two-pole OTA: DC gain, gain-bandwidth and second pole
.param a0=1e4 gbw=40meg fp2=60meg
.param r1=1meg c1={a0/(6.283185307179586*gbw*r1)} r2=1k c2={1/(6.283185307179586*fp2*r2)}

* switch controls, as the IP's bench drives them; only the reset acts here
vinen in_en 0 1.8
vinenb in_enb 0 0
vcal cal 0 0
vcalb calb 0 1.8
vrst rst 0 0
vrstb rstb 0 1.8
vdacen dac_en 0 1.8
vdacclamp dac_clamp 0 0

* input and DAC ends at AC ground through their source resistance
rsp vinp 0 {rsrc}
rsn vinn 0 {rsrc}
rdsp dacp 0 100
rdsn dacn 0 100

* integrator around the macromodel, reset switches across C
rinp vinp sump {rin}
rinn vinn sumn {rin}
rdacp dacp sump {rdac}
rdacn dacn sumn {rdac}
cip sump outn {cint}
cin sumn outp {cint}
* each switch conducts 1/rsw with its control at 1.8 V and nothing at 0 V
brp sump outn i = v(sump, outn)*v(rst)/(1.8*rsw)
brn sumn outp i = v(sumn, outp)*v(rst)/(1.8*rsw)
cwsp sump 0 {cwire}
cwsn sumn 0 {cwire}

* OTA macromodel with its gate capacitance
cgp gatep 0 {cgate}
cgn gaten 0 {cgate}
g1 0 x1 gatep gaten {a0/r1}
rx1 x1 0 {r1}
cx1 x1 0 {c1}
g2 0 x2 x1 0 {1/r2}
rx2 x2 0 {r2}
cx2 x2 0 {c2}
eoutp outp 0 x2 0 0.5
eoutn outn 0 x2 0 -0.5

* injection at the gates, as in the loop bench
vinjp gatep sump dc 0 ac 0
vinjn gaten sumn dc 0 ac 0
iinjp 0 gatep dc 0 ac 0
iinjn 0 gaten dc 0 ac 0

.control
set num_threads=1
set loop_start = 1
set loop_stop = 1g
set supply = 1.8
set in_on = 1
set cal_on = 0
set dac_on = 1
set clamp_on = 0
set pm_worst = 1000

* first configuration
set mode = conversion
set rst_on = 0
source benches/loop_mode.ctl

* second configuration
set mode = reset
set rst_on = 1
source benches/loop_mode.ctl

echo "pm_deg = $pm_worst"
quit 0
.endc
.end
