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

    y[m] = 1/2 (y1[m] + y1[m-1]) + (8 / 0.375) ((y2P[m] - y2N[m]) - (y2P[m-1] - y2N[m-1]))

where 0.375 is the target change of the y2P - y2N density per state unit. Every mean, fit or
spectrum is taken after a sinc3 decimator by 8 (`fanmash/dsp.py`).

## Results

Every figure below comes from the transistor-level schematic (no layout is drawn yet), from the
whole `signoff run signoff/fanmash.toml` of commit 6aac73c in a clean clone, and names the bench
that printed it. Mismatch rows draw fixed-seed samples at tt.

| Row (specification's limit) | Bench | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| DC mean at +0.4 FS (+-2% FS) | `dc_pos` | -0.65 | -0.48 | -0.16 | met |
| DC mean at -0.4 FS (+-2% FS) | `dc_neg` | -0.11 | -0.03 | -0.11 | met |
| DC mean at +0.4 FS, 3 mismatch samples (+-2% FS) | `dc_pos` | -0.16, -0.16, -0.48 | | | met |
| Sine amplitude at 0.4 FS, fs1/64 (+-2% FS) | `sine` | +0.09 | | | met |
| Supply current, VDDA and VDDD (at most 2 mA) | `dc_pos` | 0.68 | | | met |
| Gain error at the selected code (+-0.8%) | `calibration` | +0.08 | -0.02 | +0.24 | met |
| The same, 5 mismatch samples (+-0.8%) | `calibration` | -0.02 to +0.34 | | | met |
| Untrimmed gain error at code 64 (reported) | `calibration` | +0.46 | -25.4 | +39.9 | stretch |
| Linearity of fP - fN (at most 1.5% of span) | `linearity` | 0.049 | 0.010 | 0.041 | met |
| OTA phase margin (at least 55 deg) | `ota_loop` | 83.6 | 106.1 | 63.5 | met |
| CMFB phase margin (at least 45 deg) | `ota_loop` | 76.6 | 83.9 | 69.6 | met |
| Stage-1 noise at 125 C, from .noise (at most 40 uVrms) | `noise` | 28.4 | 30.0 | 26.6 | met |
| Start-up after a supply ramp (at most 5 us) | `startup` | 1.40 | 1.53 | 1.33 | met |
| Gain error across 1.7 to 1.9 V, code kept (+-0.8%, the project's row) | `calibration` | +0.77 | +2.38 | -0.36 | pending |

Other figures of the same run: each ring alone deviates 1.5, 1.1 and 1.9% of span from a straight
line at tt, ss_cold and ff_hot (the difference that the recombination reads deviates 0.05% or
less), the rings run from 4.4 to 34.8 MHz across +-1.875 units at the selected code, the selected
codes are 63 + 1/2, 112 and 24 + 1/2, and the calibrated gain drifts -0.06%/K at tt (-0.058 at
ss_cold, -0.098 at ff_hot), which leaves a temperature window of 11.7 K either side of the
calibration temperature at tt after the residual. The longest bench run, `dc_pos` on its third mismatch
sample, took 2285 s of CPU time; a whole-core DC or sine run takes 2000 to 2285 s, a calibration
run about 1040 s and a linearity run about 1030 s. The whole CI run took 91 minutes on 8 cores,
against an aim of 30 minutes.

The rows of the model (SNDR, fs2/fs1 slopes, pulse-density agreement), the calibration logic and
its flow, the drawn VCO and the four planted faults are not built yet. They stand in
`signoff/pending` with their reasons, together with the supply row above.

## Benches

| Bench | Circuit | What it prints |
|---|---|---|
| `dc_pos`, `dc_neg` | whole core | trim search, then +-0.4 FS for 64 fs1 cycles: `error_pct_fs` after sinc3, `idd_ma` (VDDA and VDDD), `swing_peak_units` (peak differential state over the nominal 0.4 V unit, not the corner's own unit), `density` (y2P - y2N) |
| `sine` | whole core | trim search, then 0.4 FS at fs1/64: `amplitude_error_pct_fs` |
| `calibration` | feedback and ring path | trim search: `gain_error_pct` at the kept code, `untrimmed_error_pct` at code 64, `level_step_error_pct`, drift 20 K either side, `gain_error_supply_pct` over 1.7 to 1.9 V |
| `linearity` | feedback and ring path | trim search, then nine held states from -1.875 to +1.875 units: `deviation_pct_span` of fP - fN, each ring's own deviation, `fmin_mhz`, `fmax_mhz` |
| `startup` | whole core | supplies and references ramp from zero in 1 us: `settle_us` until the integrator common mode is within 20 mV of VCM and both rings run |
| `ota_loop` | integrator | differential and CMFB loop phase margins with the integrator loads |
| `noise` | integrator | input-referred noise to 156.25 kHz at 125 C, with the resistor and OTA parts; an estimate from `.noise`, because ngspice has no periodic noise analysis |

The trim search runs the calibration's own sequence: seven trial bits from the MSB down, then the
nearest of c, c + 1/2 (ring N one code higher) and c + 1. Each trial resets the integrator, drives
the DAC up (level A) or down (level B) for exactly one fs1 period with Rcal closed, clamps the DAC
for one CLK cycle and holds. The counts are taken from the ring edges in a 18-cycle window after
the hold has settled and scaled to the 16384-cycle count window, because a full window of
transistor simulation would take hours. The whole-core benches run the search and the conversion
in one ngspice session on one netlist, so a mismatch sample is calibrated and measured on the same
devices.

`ota_start`, `vco_sweep`, `vco_supply`, `comparator`, `dac` and `bias` are block benches for
design work; no row reads them. `vco_sweep` and `vco_supply` take the trim code as a parameter.

## Using it

You need `signoff`, ngspice 45 with its shared library, xschem and the SKY130 kit under
`PDK_ROOT`, as installed on the project's machines, plus Python 3 with the packages in
`requirements.txt`. Only a run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that every failure is on the pending list, `signoff/pending`, which gives a reason for each row.

Build the netlists and run the whole sign-off (the main job):

    make signoff

Run the tests of the measurement code:

    make test

While designing, run one bench at one corner:

    make bench BENCH=dc_pos CORNER=ss_cold

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: OTA, switch, comparator, DAC, V-to-I, VCO, bias |
| `spice/` | integrator, stage 1, stage 2 and core, hand-written above the leaf cells |
| `benches/` | ngspice decks and the whole-core benches (`modulator.py`) |
| `fanmash/` | recombination, decimator, trim search, waveform measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures |
| `tests/` | tests of the measurement code |
