# fanmash

fanmash is a self-calibrating dual-clock MASH delta-sigma modulator for SKY130. It is the current
and voltage sense channel of a motor-control and automotive power-stage chip, and aims at 72 dB
SNDR in a 156.25 kHz band.

A first-order continuous-time stage at fs1 = 10 MHz converts the input with a 1-bit quantizer.
Its integrator state, divided by 16, drives a second stage at fs2 = 80 MHz that has no feedback
DAC: two current-starved ring oscillators integrate the state as phase, and a DFF and an XOR on
each ring quantize it. The IP outputs both bitstreams. Recombined, the first stage's quantization
error cancels and the output carries second-order noise shaping at fs2. The cancellation holds
only while the second-stage gain is within 0.8% of its coefficient, so the IP measures the ring
gain against levels that its own integrator makes and trims it before it releases its output.
The architecture follows K. Maezawa, M. Sakou, W. Matsubara and T. Mizutani, "Dual-clock MASH
delta-sigma modulator employing a frequency modulated intermediate signal", section 3.

```
VINP/VINN - Rin - TG(IN_EN) -+- OTA + C (TG reset) -+- comparator - SR latch - retime DFF -+- Y1
VCM - Rcal - TG(CAL_R) ------+                      |                                      |
                             +---- Rdac -- DAC <----+--------------------------------------+
VREFP/VREFN -----------------------------+          +- attenuator /16 - V-to-I -+- ring P - DFF - DFF - XOR - Y2P
                                                                                +- ring N - DFF - DFF - XOR - Y2N
CLK (fs2) - Johnson divider /8 - CLK1, retime enable
```

## Recombination

With y1 the DAC state (+1 or -1) in each fs2 interval and y2P, y2N the XOR bits of the same
interval, the output in DAC units (full scale 0.8) is

    a[m] = sum over k of A_k y1[m - k]
    y[m] = 1/2 (a[m] + a[m-1]) + (8 / 0.375) ((y2P[m] - y2N[m]) - (y2P[m-1] - y2N[m-1]))

where 0.375 is the target change of the y2P - y2N density per state unit. A(z) is the alignment,
a fixed FIR at fs2 whose taps sum to one. It carries y1 through the integrator's response to a
DAC step and through stage 2's lag from the state to the ring outputs, so that the first term
lines up with what the rings saw. The taps are the same at every corner:

| k | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| A_k | 0 | 0 | 0.0558 | 0.4624 | 0.5342 | -0.0515 | -0.0009 |

They are the stage-1 response (0.1394, 0.9469, -0.0848, -0.0015 of a step in the interval of the
DAC edge and the three after it, the mean of the calibration sequence's conversion records at tt,
ss_cold and ff_hot) followed by a 32.5 ns lag (2.6 CLK periods, linearly interpolated), the middle
of what `stage2_lag` reads at the CI corners (`fanmash/dsp.py`). With ideal parts A(z) = 1. The
intervals are bounded by the rising CLK edges: y1[m] is the retimed decision that holds from edge
m - 1 to edge m, and y2P[m], y2N[m] are the XOR outputs that hold from edge m to edge m + 1 and
report whether each ring's sampled level changed between edges m - 1 and m. Every mean, fit or spectrum
is taken after a sinc3 decimator by 8 (`fanmash/dsp.py`).

## Calibration logic

`rtl/fanmash_cal.sv` calibrates the rings after reset and on every rising RECAL. It opens the
input switches, makes levels A and B with the integrator's own DAC current, counts each ring's
XOR pulses at both levels, searches the seven trim bits, and closes the input switches again
before it raises READY. It runs on the free-running CLK. RST_N is asserted asynchronously and
released through two flops, RECAL passes two flops and an edge detector, and only the two edge
counters are clock-gated, through the kit's `sky130_fd_sc_hd__dlclkp_1`, which is enabled from
the cycle before each count window to its end.

| Port | Direction | Description |
|---|---|---|
| CLK | input | fs2 = 80 MHz, free-running |
| RST_N | input | asynchronous reset, active low; its release starts a calibration |
| RECAL | input | asynchronous; a rising edge starts a calibration, also during one |
| Y2P, Y2N | input | the rings' XOR bits from the core, launched on CLK |
| MODE_CONV | output | DAC follows the quantizer (conversion) |
| IN_EN | output | input switches closed |
| INT_RST | output | integrator reset |
| CAL_R | output | Rcal switches closed |
| CAL_DRIVE, CAL_DIR | output | DAC driven by the calibration, up (level A) or down (level B) |
| CAL_CLAMP | output | far end of Rdac clamped to VCM |
| TRIM[6:0] | output | ring P's code, and the kept code once READY is high |
| TRIM_SPLIT | output | ring N runs one code above ring P |
| TRIM_N[6:0] | output | ring N's code, TRIM + TRIM_SPLIT |
| READY | output | calibration done, streams valid |

Every output is registered on CLK. While RST_N is low, INT_RST and CAL_CLAMP are high and every
other output is low. Each level takes 16466 CLK cycles, counted from its first:

| Cycles | Controls |
|---|---|
| 0 to 7 | INT_RST (CAL_CLAMP also in cycles 6 and 7) |
| 8 | CAL_CLAMP |
| 9 to 16 | CAL_R and CAL_DRIVE, CAL_DIR high for level A (one fs1 period of drive) |
| 17 | CAL_CLAMP |
| 18 to 81 | hold, every switch open (64 cycles of settling) |
| 82 to 16465 | hold, and the cycles with Y2P high and with Y2N high are counted (16384 cycles) |

A trial runs level A and then level B at one code, both rings at TRIM. Ring P's part of
C_A - C_B is its count at A less its count at B, ring N's part the reverse, and a code is below
the target when C_A - C_B <= 12288. The trials climb through codes 0, 31, 94 and 127 until one
is above the target, so that no trial runs a ring at more than about twice the swing that the
target needs, and then halve the bracket. The counts rise with the code, so a trial that counts
less than the last code below the target has a ring folded above fs2/2 and is taken as above.
Once the bracket is closed at c and c + 1, the per-ring parts of both codes give the count of
the split setting (ring N at c + 1) without a trial of its own, and the nearest of c, c + 1/2
and c + 1 to the target is kept, the lower on a tie. This is the setting that
`fanmash/trim.py` returns, which the transistor benches and the model use. Each trial's
decision is taken in the first cycles of the next integrator reset, so TRIM changes only while
INT_RST is high. After the last trial the logic runs the 8 reset cycles once more with the kept
setting on TRIM, TRIM_SPLIT and TRIM_N, then closes the input switches and hands the DAC back to
the quantizer in the same cycle, and raises READY one fs1 period (8 cycles) later. A trial takes
32932 cycles (412 us). A calibration takes nine trials (3.7 ms) for any kept code from 32 to 124,
and 4 to 10 trials (1.65 to 4.12 ms) over the whole range. RECAL must stay high for at least two
CLK periods, because its synchroniser samples it on CLK.

## Results

Every figure below but the window spread, which names its own run, comes from the whole
`signoff run signoff/fanmash.toml` of commit 670408b in a clean clone (the `.ci/run` of that
commit; its circuit is that of e5aee6f, and every figure of that earlier run reads the same but
the OTA phase margin, which the bench now reads in every configuration of the integrator) and names the
bench that printed it; the table is made by reading that run's
`build/signoff/fanmash/spec/values.csv`. The VCO core is its merged extraction in every
bench that holds it, every other block is its schematic, and the model rows come from the model on
parameters that those benches simulate at the corner. Mismatch rows draw fixed-seed samples at tt.
The calibration logic's rows come from its RTL in Icarus (`cal_rtl`) and from its routed layout
(`cal_flow`). Rows marked listed stand in `signoff/pending`.

| Row (limit) | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Model SNDR, -6 dBFS at 20 kHz in fs1/64 (at least 72 dB; stretch 76) | `model` | 76.27 | 76.58 | 75.93 |
| DC mean at +0.4 FS, last 64 of 67 fs1 cycles after release, one window (+-2% FS) | `dc_pos` | +0.09 | -0.32 | -0.24 |
| The same, each of the 198 windows of 64 fs1 cycles in a 261-cycle record (`long_record` on the tree of 2111257, 200 ps step) | `long_record` | -0.46 to +0.41 | -0.49 to +0.28 | -0.40 to +0.43 |
| DC mean at -0.4 FS, last 64 of 67 fs1 cycles after release, one window (+-2% FS) | `dc_neg` | +0.14 | +0.09 | -0.35 |
| DC mean at +0.4 FS, 3 mismatch samples (+-2% FS) | `dc_pos` | +0.01, -0.07, -0.07 | | |
| Sine amplitude at 0.4 FS, fs1/64 (+-2% FS) | `sine` | -0.27 | | |
| Pulse density, model less transistors, +0.4 FS (+-0.5% FS, listed) | `dc_pos` | -0.44 | -0.71 | -0.38 |
| The same, -0.4 FS (+-0.5% FS, listed) | `dc_neg` | +1.74 | +1.75 | -0.07 |
| Supply current, VDDA and VDDD (at most 2 mA) | `dc_pos` | 0.68 |  |  |
| Stage-2 gain against the conversion unit at the kept code (+-0.8%) | `calibration` | -0.25 | -0.26 | +0.25 |
| The same, 5 mismatch samples (+-0.8%) | `calibration` | +0.01, +0.11, +0.30, -0.30, +0.36 |  |  |
| Untrimmed gain error at code 64 (reported) | `calibration` | +10.8 | -19.0 | +48.3 |
| Linearity of fP - fN (at most 1.5% of span) | `linearity` | 0.032 | 0.015 | 0.023 |
| OTA phase margin, worst configuration of the integrator (at least 55 deg, listed) | `ota_loop` | 63.8 | 59.4 | 51.0 |
| CMFB phase margin (at least 45 deg) | `ota_loop` | 80.7 | 84.7 | 77.1 |
| Stage-1 noise at 125 C, from .noise (at most 40 uVrms) | `noise` | 29.3 | 30.9 | 27.6 |
| Start-up after a supply ramp (at most 5 us) | `startup` | 1.49 | 1.62 | 1.39 |
| Model slope less closed form, a = 1 and a = 2 (+-3 dB/dec) | `model_ideal` | -0.20, +0.44 |  |  |
| Calibration logic against the model, failed cases of 23 (at most 0) | `cal_rtl` | 0 | 0 | 0 |
| Unknown outputs after reset, Icarus (at most 0) | `cal_rtl` | 0 |  |  |
| Routing violations, stock flow on sky130hd (at most 0) | `cal_flow` | 0 |  |  |
| Setup and hold slack, slow Liberty, 5% derate (at least 0 ns) | `cal_flow` | 1.04, 0.31 |  |  |
| Setup and hold slack, fast Liberty, 5% derate (at least 0 ns) | `cal_flow` | 6.47, 0.13 |  |  |
| Gain over 1.7 to 1.9 V, code kept (+-0.8%, project) | `calibration` | -0.60 | +0.24 | -0.35 |
| Level against the conversion unit (+-0.3%, project) | `calibration` | +0.01 | +0.20 | -0.11 |
| The same, 5 mismatch samples (+-0.3%, project) | `calibration` | -0.11, -0.08, -0.05, +0.01, -0.08 |  |  |
| Stage-2 gain in the +0.4 FS record (+-0.8%, project) | `dc_pos` | +0.38 | +0.20 | +0.13 |
| Stage-2 gain in the -0.4 FS record (+-0.8%, project) | `dc_neg` | +0.37 | +0.18 | +0.14 |
| Stage-2 lag less the alignment's (+-3.125 ns, project, listed) | `stage2_lag` | -1.60 | -3.95 | +5.29 |
| The same, 5 mismatch samples (+-3.125 ns, project) | `stage2_lag` | -1.44, -1.07, -2.49, -0.94, -1.17 |  |  |
| Alignment error of the +0.4 FS record (+-0.25 CLK periods, project, listed) | `dc_pos` | -0.115 | -0.340 | +0.265 |
| The same, -0.4 FS record (+-0.25 CLK periods, project, listed) | `dc_neg` | -0.215 | -0.150 | +0.330 |
| Ring crossings missing from the XOR stream, +0.4 FS record (+-2, project) | `dc_pos` | 0 | 0 | 0 |
| The same, -0.4 FS record (+-2, project) | `dc_neg` | 0 | 0 | 0 |
| Kept code (8 to 119, project) | `calibration` | 54 + 1/2 | 86 + 1/2 | 33 |
| The same, 5 mismatch samples (8 to 119, project) | `calibration` | 54, 54, 55, 54, 56 |  |  |
| Slower ring at -1.875 units (at least 4 MHz, project) | `linearity` | 5.12 | 6.33 | 6.08 |
| Faster ring at +1.875 units (at most 36 MHz, project) | `linearity` | 33.4 | 34.5 | 34.3 |
| Shortest phase of a ring output (at least 12.5 ns, project) | `linearity` | 14.71 | 14.09 | 14.28 |
| State overshoot after the drive (at most 10%, project) | `integrator_step` | 4.9 | 2.0 | 6.4 |
| Settling to 0.1% after the drive (at most 60 ns, project) | `integrator_step` | 29.0 | 29.2 | 27.1 |

That CI run failed on its planted OTA fault alone: `ota_miller_cap` halves the Miller capacitors
to make `ota_phase_margin` fail, and that row already fails in the integrator reset, so the fault
can catch nothing and now stands in `signoff/pending`. Every failing row of fanmash was listed
there, the two other planted faults (one in a circuit, one in the calibration logic) were caught,
and vco ended `SIGNOFF PASS vco`. The rows that miss are the OTA phase margin in the integrator
reset (51.0 degrees at ff_hot), the stage-2 lag against the alignment's 32.5 ns (-3.95 and +5.29
ns at ss_cold and ff_hot), the DC records' alignment error that follows from it, and the
pulse-density agreement at -0.4 FS (tt and ss_cold) and at +0.4 FS (ss_cold). Before the merged
extraction's capacitors were sorted, Magic wrote them in an order that changed from one build to
the next, and two clean clones of the same circuit (the CI runs of 623e63c and 698f493) read
`agreement_pos` at ss_cold as +0.43 and -0.72% FS and the DC records' alignment error up to 0.12
CLK period apart. Those rows' margins are smaller than what rounding alone moves
(`doc/failures.rst`).

The same CI run took 39 minutes 31 seconds of wall time on 8 cores with the machine otherwise
idle, with 15701 s of bench CPU time in fanmash and 244 s in vco, which ran beside it. The longest
bench run was `dc_pos` at ss_cold, 966 s of CPU time; a whole-core DC or sine run takes 641 to 966
s, a model run 361 to 427 s, a `stage2_lag` run 86 to 92 s, a linearity run 350 to 482 s, a
`cal_rtl` run 129 to 149 s and the `cal_flow` run 418 s. The same circuit's run of e5aee6f took
12476 s in fanmash on a machine of the same kind. CI prints the CPU time of every bench run
and its own wall time.

The drawn VCO core (`layout/fanmash_vco.tcl`) and V-to-I (`layout/fanmash_vtoi.tcl`) are DRC
clean in the kit's KLayout deck and Magic's full rules and match their schematics in LVS.
`make layout` also writes their extractions with parallel devices merged (161 devices for the
core, against about 2850 MOS in a flat extraction, and 40 for the V-to-I). The V-to-I's P and N
attenuator units alternate in one row of 32 with a dummy at each end and each side's divider
unit next to the centre, the pair is drawn M1, M2, RS, M2, M1 about its degeneration, and the
tails, the NMOS diode and the PMOS mirror are interleaved between dummies. It measures 56.1 by
81.0 um (`doc/vtoi_layout.png`). `signoff run signoff/vco.toml` passes DRC, LVS, extraction and
the planted layout fault, and its drawn row `vco_linearity_drawn`, on both extracted blocks,
reads 0.011, 0.045 and 0.059% of span at tt, ss_cold and ff_hot in a run of commit dfcabaf.

Every bench of `signoff/fanmash.toml` simulates the extracted VCO core, but still the V-to-I's
schematic with its estimated wire loads (`spice/fanmash_vtoi_wires.spice`). With the V-to-I's
extraction in the whole core (`signoff sim` of `dc_pos`, `dc_neg` and `stage2_lag` on commit
070b0e5, the circuit of 623e63c with that one change), the figures read as follows at tt,
ss_cold and ff_hot.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `dc_pos` / `dc_neg` error, % FS | +-2 | -0.16 / +0.14 | -0.32 / +0.09 | -0.24 / -0.35 |
| stage-2 gain error at +0.4 / -0.4 FS, % | +-0.8 | +0.37 / +0.35 | +0.13 / +0.10 | +0.22 / +0.23 |
| missed ring crossings at +0.4 / -0.4 FS | +-2 | 0 / 0 | 0 / 1 | 0 / 0 |
| alignment error at +0.4 / -0.4 FS, CLK periods | +-0.25 | +0.01 / +0.015 | 0.00 / -0.095 | +0.37 / +0.53 |
| model less rings at +0.4 / -0.4 FS, % FS | +-0.5 | -0.33 / +1.67 | -0.69 / +1.87 | -0.36 / -0.08 |
| supply current at +0.4 FS, mA | 2 | 0.68 | 0.70 | 0.70 |
| stage-2 lag, ns (alignment 32.5) | +-3.125 | 33.1 | 30.8 | 39.7 |

Stage 2's lag is 1.9 to 2.2 ns longer than with the schematic, mostly from the coupling between
the interleaved P and N attenuator units, and the +0.4 FS agreement at ss_cold, met with the
schematic, misses. The one missed crossing at ss_cold and -0.4 FS is a flop that the simulator
flipped inside one 500 ps time step, not a crossing that the circuit lost. The extraction stays
out of the whole core until the attenuator is redrawn (`doc/failures.rst`, `signoff/pending`).

Outside CI, `make long-record` on the tree of commit 4bb2e94 (extracted VCO core, every other
block its schematic, 200 ps step limit) recorded 261 fs1 cycles at +0.4 FS at each corner, and
its figures read as follows with the fixed alignment. The model column runs `fanmash/model.py`
on the same record length with the run's own ring centres and gains, unit, stage-1 response and
the lag that the record's stage-2 term follows.

| Long record, +0.4 FS, 261 fs1 cycles | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cancellation of stage 1's in-band error, one Blackman bin (dB) | 49.1 | 43.4 | 51.2 |
| The same over every bin to fs1/32 (dB, target 43) | 45.8 | 42.4 | 39.8 |
| Part of the residual in phase with stage 1's error (dB) | 46.6 | 51.9 | 47.4 |
| Part in quadrature (dB) | 53.6 | 42.9 | 40.7 |
| Best-fit stage-2 coefficient over nominal, every bin | 0.998 | 0.999 | 1.004 |
| Stage 2's lag less the alignment's (CLK periods) | -0.085 | -0.32 | +0.255 |
| Model on the same record, every bin (dB) | 39.0 | 39.0 | 40.8 |

Unaligned, the same streams cancel 25.4, 26.1 and 24.8 dB in one bin. The 43 dB target is missed
at ss_cold and ff_hot, where the residual is mostly in quadrature: stage 2's lag there is 4 ns
from the alignment's, the spread that `stage2_lag` shows (`doc/failures.rst`). The in-phase part,
a gain or level error, lies 46.6 dB or more below stage 1's error at every corner. The model and
the transistors agree within 3 dB only at ff_hot (-6.8, -3.4 and +1.0 dB): the model's five-bin
figure moves from 34.8 to 39.5 dB with the rings' starting phases alone on the tt parameters
(scratch runs), so on 261 cycles it sits on stage 2's own quantization tones, which the
transistors' record does not show to the same degree (`doc/failures.rst`).

The datasheet for integrators is `doc/datasheet.rst`, with its plots made by `make plots`
(`doc/plots.py`) from a sign-off run folder. The rows that are not met stand in `signoff/pending`,
each with its reason.

## Benches

| Bench | Circuit | What it prints |
|---|---|---|
| `dc_pos`, `dc_neg` | whole core | trim search, then +-0.4 FS for 67 fs1 cycles after 4 of warm-up: `error_pct_fs`, the mean of the last 64 outputs after sinc3, `gain_error_pct` (stage-2 gain against the record's own conversion unit), `conversion_unit_v`, `level_error_pct`, `idd_ma` (VDDA and VDDD), `swing_peak_units` (peak state in the record's own unit), `density` (y2P - y2N over the last 512 intervals), `density_rings` (the same from the ring crossings over 512 intervals that end 16 before the record, without the XOR stream's one-count steps at the window's ends), `density_model` and `density_error_pct_fs` (the model's density on the run's own ring centres, gains, unit and stage-1 response, less `density_rings`, in % of one pulse per CLK cycle), `alignment_error_periods` (the lag that the record's stage-2 term follows behind the recorded state, less the alignment's), `response_0` to `response_3` (stage-1 response), `xor_missed_edges` (crossings of a ring output in the record less the ones of its XOR stream, the larger of the two rings) |
| `sine` | whole core | trim search, then 0.4 FS at fs1/64: `amplitude_error_pct_fs`, `swing_peak_units` (peak state in the calibration level's unit) |
| `calibration` | feedback and ring path | trim search, then a 16-period conversion record at +0.25 FS: `gain_error_pct` (stage-2 gain at the kept code against the conversion unit), `level_error_pct` (level against the unit), `count_error_pct` (counts against their target), `untrimmed_error_pct` at code 64, `gain_error_supply_pct` over 1.7 to 1.9 V with the code kept, drift 20 K either side, `response_0` to `response_3` and `response_centroid` (share of a DAC step that lands in each fs2 interval from the step on) |
| `linearity` | feedback and ring path | trim search, then nine held states from -1.875 to +1.875 units, each measured over three periods of the slower ring: `deviation_pct_span` of fP - fN, each ring's own deviation, `fmin_mhz`, `fmax_mhz`, `phase_min_ns` |
| `startup` | whole core | supplies and references ramp from zero in 1 us: `settle_us` until the integrator common mode is within 20 mV of VCM and both rings run |
| `ota_loop` | integrator with its DAC, attenuator and V-to-I, comparator and bias | differential loop margin by double injection in each configuration of the integrator (`pm_conversion_deg`, `pm_drive_deg`, `pm_clamp_deg`, `pm_hold_deg`, `pm_reset_deg`, `pm_reset_clamp_deg`) and the worst of them as `pm_deg`, the CMFB loop margin in conversion, the OTA's DC gain and current |
| `noise` | the same | input-referred noise to 156.25 kHz at 125 C, with the resistor and OTA parts; an estimate from `.noise`, because ngspice has no periodic noise analysis |
| `integrator_step` | feedback path with its loads | one calibration level: `overshoot_pct` and `settle_ns` after the drive ends, `sum_peak_mv` |
| `stage2_lag` | feedback and ring path | the search's first trial, then at the code it predicts the integrator in reset, one fs1 period of drive to level A and 56 cycles of hold: `lag_p_ns`, `lag_n_ns`, `lag_ns` (delay from the state to each ring's phase, fitted on the ring edges with the drive and 150 ns after it left out) and `lag_error_ns` against the alignment's 32.5 ns |
| `model` | feedback and ring path, OTA loop, comparator and noise decks at the corner | the model on those parameters (each ring's centre, gain against code and cubic, the unit, level and stage-1 response, the lag, OTA gain, comparator offset, noise density, 10 ps jitter), calibrated by the same search and aligned by the fixed A(z): `sndr_db` and `sndr_TERM_db` with each term alone |
| `long_record` | whole core, outside CI | 261 fs1 cycles at +0.4 FS at a 200 ps step: cancellation of stage 1's in-band error in one bin and over every bin to fs1/32 (`cancellation_bins_db`) with its parts in phase and in quadrature, the alignment error, and the same figures from the model on the record's length and the run's own parameters (`model_...`) |
| `cal_rtl` | feedback and ring path for two trials, then the calibration logic (`rtl/fanmash_cal.sv`) in Icarus | each ring's centre, centre per code and gain at r = 1 and the trim's fixed part from the trials at code 0 and the predicted code (`centre_p_mhz`, `gain_p_mhz_per_unit`, `trim_fixed_units` and the same for ring N); 23 cases on a count source whose rings follow the model on those parameters (the nominal case, the target at fractions of a code step from code 5 to 121, both ends of the range, a ring that folds at code 64, RECAL after READY and inside a count window, reset released at random CLK phases and in the middle of a calibration), each checked on the logic's outputs against the sequence and the model's kept setting: `failures` (each failed case is listed by name), `cases`, the nominal case's `code`, `split`, `trials` and `calibration_ms`, `folded_windows` (count windows with a ring above fs2/2), and `unknown_outputs` (X or Z output bits at every CLK edge from just after an asynchronous reset out of an unknown state until 400 cycles after its release) |
| `model_ideal` | the model with ideal parts, no simulator | SNDR at fs2/fs1 = 4 to 64 for a = 1 and a = 2 with its closed-form value, `slope_a1_db_dec`, `slope_a2_db_dec` and `slope_error_a1_db_dec`, `slope_error_a2_db_dec` (model less closed form) |
| `cal_flow` | calibration logic, the kit's stock OpenROAD flow on sky130hd | the flow through detailed routing, then OpenSTA on the extracted layout with the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty alone and a 5% derate: `route_violations`, `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns` (worst over every path group, recovery and removal of the synchronised reset included), `cells` and `area_um2` (taps and fillers left out) |

The trim search runs the calibration's own sequence on counted level differences. Each trial
resets the integrator for 8 CLK cycles, drives the DAC up (level A) or down (level B) for
exactly one fs1 period with Rcal closed, clamps the DAC for one CLK cycle and holds. The counts
are taken from the ring edges in a 26-cycle window (20 cycles in the first trial, which only
predicts) that opens 75 ns into hold, and are scaled to
the 16384-cycle count window, because a full window of transistor simulation would take hours.
The first trial is at code 0, the lowest gain, so that no trial runs a ring faster than the
target needs. Each ring's part of the count difference (A_P - B_P for ring P, B_N - A_N for
ring N) depends on its own code alone, so the next two trials run the rings crossed over the
predicted code c and c + 1 (P at c with N at c + 1, then P at c + 1 with N at c), which gives the
counts at c, at c + 1 and at the half step. Where c and c + 1 do not bracket the target, each
further trial is predicted from the counts so far, strictly inside the bracket that they leave.
That returns the binary search's own code wherever the count rises with the code
(`tests/test_trim.py` checks it on 2000 rising curves), in three to five trials instead of nine;
the prediction takes the fixed part of the trim as 32.3 units, the value that the extracted core's
counts follow, which closes most searches in three.
The nearest of c, c + 1/2 (ring N one code higher) and c + 1 is kept. A ring above fs2/2, or
one with fewer than two whole periods in its window, stops the bench.

Every gain figure is referred to the conversion unit, the state change per fs1 period of full
DAC drive in conversion. It is found by regressing the state change of each fs2 interval of a
conversion record on the DAC drive of that interval and the 15 before it
(`fanmash/measure.py`). The whole-core benches run the search and the conversion in one ngspice
session on one netlist, so a mismatch sample is calibrated and measured on the same devices. On
a mismatch sample a bench computes only the figures that a row with samples reads.

`ota_start`, `level_edge`, `vco_sweep`, `vco_supply`, `vco_code`, `comparator`, `dac` and `bias`
are block benches for design work; no row reads them.

## Model

`fanmash/model.py` simulates the modulator at fs2 with its errors and noise. Stage 1 is the
continuous-time integrator over each fs2 interval, with the DAC two CLK cycles after the
comparator, the stage-1 response to a DAC edge as FIR taps, finite OTA gain as a leak, the
comparator offset, input-referred noise and clock jitter on every fs2 edge (on the DAC's pulse
widths and on the ring sampling instants). The two rings integrate the state after stage 2's lag,
each with its own centre, gain, trim and polynomial bend. A ring stops at zero frequency, and its
sampled XOR folds above fs2/2 by itself because the phase is integrated and sampled. The trim
comes from the calibration's own search (`fanmash/trim.py`) on counts at both levels, and the
output is recombined with an alignment FIR on y1 and read as a Blackman-Harris spectrum. You get
the SNDR with each error term alone and with all of them from `model.breakdown(params)`, and the
DC pulse density of y2P - y2N from `model.dc_density`.

An SNDR run records 65536 fs1 periods (6.55 ms) of a -6 dBFS sine at 19.99 kHz and takes about
1 s of CPU time. With ideal parts the model reads 78.3 dB at fs2 = 80 MHz and a = 2, against 80.8 dB
from the closed form, because the rings' quantization error is not quite white in band.

The `model` bench takes every parameter from block simulations at the corner, all on the
extracted VCO core and the schematics of the other blocks: each ring's centre, gain at code 0
and at the code that the search predicts, and cubic over five held states from -1.875 to +1.875
units; the conversion unit, the level against it and the stage-1 response from a conversion
record; the lag from the `stage2_lag` transient; the OTA's DC gain from `ota_loop`, the comparator's
offset from `comparator`, the input-referred noise from `noise` at the corner's temperature, and
10 ps rms of clock jitter. The model is then calibrated by the transistors' search and recombined
with the fixed A(z), while its stage 2 runs with the corner's own response and lag. The table
gives its SNDR with each term alone and with all of them (model, `signoff sim signoff/fanmash.toml
model --corner tt,ss_cold,ff_hot` on the tree of commit 4bb2e94).

| Term alone | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | 78.26 | 78.26 | 78.26 |
| ring centres and gains against code, trimmed by the search | 80.28 | 80.57 | 80.18 |
| ring cubics | 79.99 | 81.16 | 80.46 |
| OTA gain (88.3, 89.7 and 79.2 dB) | 77.83 | 78.79 | 78.28 |
| comparator offset | 78.26 | 78.26 | 78.26 |
| input noise (24.5, 22.4 and 27.6 uVrms) | 77.48 | 77.47 | 76.85 |
| clock jitter 10 ps rms | 76.50 | 76.50 | 76.50 |
| level against the unit (-0.03, +0.01 and -0.13%) | 79.61 | 78.56 | 78.85 |
| stage-1 response, aligned by the fixed A(z) | 79.46 | 79.14 | 78.75 |
| stage-2 lag (31.8, 28.1 and 36.9 ns against 32.5), aligned by the fixed A(z) | 78.58 | 77.85 | 78.18 |
| all (`sndr_db`) | 77.09 | 76.33 | 76.70 |

The figures move by about 1 dB from one tone to the next, because the rings' quantization error
is tonal; a term whose figure lies above the ideal one has broken up a tone. The closed form
(`model.noise_power`) gives the in-band noise with ideal parts. Stage 2's error of 1/12 count^2
passes through (N/G2)(1 - z^-1)^2 with G2 = 0.75/a, so the SNDR rises 30 dB/dec with fs2/fs1.
At a = 1 the rings stop or fold wherever the state passes 4/3 units, and the counts that they
lose are taken over stage 1's own state. The sweep (`model_ideal`) drives 0.85 FS near
fs1/128, where a = 1 overloads on most sine peaks. Its slope falls to about 6 dB/dec there,
against 20 dB/dec in section 4 of Maezawa et al., because the mean counts lost stay in band at every
fs2/fs1. `signoff sim signoff/fanmash.toml model_ideal` on commit 7bd5421 read slopes of 5.73 and
30.44 dB/dec for a = 1 and a = 2 against 5.92 and 30.00 dB/dec from the closed form (model). The
overload part of the closed form is evaluated over the model's own stage-1 state, not in closed
form, so the a = 1 row compares the model's rings with a count of what they lose.

## Using it

You need `signoff`, ngspice 45 with its shared library, xschem and the SKY130 kit under
`PDK_ROOT`, as installed on the project's machines, plus Python 3 with the packages in
`requirements.txt`. Only a run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that every failure is on the pending list, `signoff/pending`, which gives a reason for each row.

Build the netlists and the layout and run the whole sign-off (the main job):

    make signoff

Run the tests of the measurement code:

    make test

While designing, run one bench at one corner:

    make bench BENCH=dc_pos CORNER=ss_cold

Outside CI, `make crossings` runs the shortest bench of each block at the crossings of the
ranges, the calibration and the ring range with their mismatch samples at slow and hot and at
fast and cold, and stage 2's lag at every crossing (results in `doc/crossings.rst`; `JOBS` sets
the cores), and `make long-record` runs the long conversion records.
`make layout` draws the VCO core and the V-to-I and writes their merged extractions, and
`make doc/layout.png` and `make doc/vtoi_layout.png` plot them.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: OTA, switch, comparator, DAC, V-to-I, VCO, bias |
| `layout/` | the Magic scripts of the VCO core and the V-to-I, their merged extraction and the plot script |
| `spice/` | integrator, stage 1, stage 2 and core, hand-written above the leaf cells |
| `rtl/` | the calibration logic in SystemVerilog |
| `flow/` | the calibration logic's configuration and constraints for the stock OpenROAD flow |
| `benches/` | ngspice decks and the whole-core benches (`modulator.py`) |
| `fanmash/` | recombination, decimator, trim search, waveform measurements |
| `signoff/` | the modulator's configuration, the VCO core's of kind analog, the locked limits and the pending list |
| `crossings/` | the configuration that adds the crossings of the ranges as corners |
| `doc/` | design review, design failures, crossings, layout plot |
| `tests/` | tests of the measurement code and the netlist writer, the known-answer cases and the planted faults |
