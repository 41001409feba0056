loop gain known answer on a two-pole macromodel
.option num_threads=1

* integrator values as in the IP, ideal parts
.param rin=40k rsrc=100 rdac=32k rsw=150 cint=9.375p cwire=10f cgate=3p

* two-pole OTA: DC gain, gain-bandwidth and second pole
.param a0=1e4 gbw=40meg fp2=60meg
.param r1=1meg c1={a0/(6.283185307179586*gbw*r1)} r2=1k c2={1/(6.283185307179586*fp2*r2)}

* input and DAC ends at AC ground through their source resistance
rsp vinp 0 {rsrc}
rsn vinn 0 {rsrc}
rswp dacp 0 {rsw}
rswn dacn 0 {rsw}

* integrator around the macromodel
rinp vinp sump {rin}
rinn vinn sumn {rin}
rdacp dacp sump {rdac}
rdacn dacn sumn {rdac}
cip sump outn {cint}
cin sumn outp {cint}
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
op
source benches/loop_gain.ctl
if loop_failed > 0
  echo "ERROR: loop-gain measure failed"
  quit 1
end
meas ac a0 find adb at=10
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&a0"
quit 0
.endc
.end
