fanmash datasheet
=================

fanmash is a self-calibrating dual-clock MASH delta-sigma modulator for SKY130. It converts a
differential voltage into two bitstreams, a first-order stream at fs1 = 10 MHz and a
second-order-shaped correction stream at fs2 = 80 MHz, which your digital filter recombines into a
signal with second-order noise shaping at fs2. It serves as the current and voltage sense channel
of a motor-control or automotive power stage and gives 72 dB SNDR or more in a 156.25 kHz band.

After reset, and again whenever you pulse RECAL, the IP measures the gain of its second stage
against levels that its own integrator makes, trims it to within a quarter of a trim step, and
then releases its output.

Block diagram
-------------

::

   VINP/VINN - Rin - TG(IN_EN) -+- OTA + C (TG reset) -+- comparator - SR latch - retime DFF -+- Y1
   VCM - Rcal - TG(CAL_R) ------+                      |                                      |
                                +---- Rdac -- DAC <----+--------------------------------------+
   VREFP/VREFN ---------------------------+            +- attenuator /16 - V-to-I -+- ring P - DFF - DFF - XOR - Y2P
                                                                                   +- ring N - DFF - DFF - XOR - Y2N
   CLK (fs2) - divider /8 - CLK1                 calibration logic: TRIM, TRIM_SPLIT, IN_EN, READY

The first stage is an active-RC integrator (two-stage Miller OTA with continuous-time common-mode
feedback, res_high_po resistors, cap_mim_m3_1 capacitors), a StrongARM comparator with an SR latch
and a 1-bit resistive DAC. Its integrator state, attenuated by 16, drives a source-degenerated
V-to-I and two five-stage current-starved ring oscillators. The ring phase integrates the state,
and a DFF pair and an XOR on each ring quantize it. A 7-bit binary trim scales each ring's gain.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA, VDDD, VSS
     - supply
     - analog and digital supply, 1.7 V to 1.9 V each, and ground
   * - VINP, VINN
     - input
     - differential input, 0.9 V common mode, 40 kOhm to virtual ground
   * - VREFP, VREFN
     - input
     - 1.5 V and 0.3 V from the chip's reference buffer, decoupled
   * - IBIAS
     - input
     - 10 uA into the pin
   * - CLK
     - input
     - fs2 = 80 MHz, free-running, 10 ps rms jitter or less
   * - RST_N
     - input
     - asynchronous reset, active low; its release starts a calibration
   * - RECAL
     - input
     - a rising edge starts a calibration, also during one; hold it high for at least two CLK
       periods
   * - Y1, CLK1
     - output
     - stage-1 bit and fs1 = CLK/8
   * - Y2P, Y2N
     - output
     - stage-2 bits at fs2, one for each ring
   * - READY
     - output
     - calibration done, streams valid
   * - TRIM[6:0], TRIM_SPLIT
     - output
     - the kept code, and whether ring N runs one code higher

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply, VDDA and VDDD
     - 1.7 V to 1.9 V
   * - Junction temperature
     - -40 C to 125 C
   * - Full scale
     - 1.2 V differential peak, 0.8 of the DAC's reference step
   * - Input common mode
     - 0.9 V
   * - Clock
     - 80 MHz; the timing of the calibration logic is closed at 80 MHz only

Electrical characteristics
--------------------------

Every figure below but the DC window spread, which names its run, comes from the clean-clone CI
run of commit 670408b (`signoff run signoff/fanmash.toml`), whose circuit is that of e5aee6f, at
its three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.9 V, 125 C, low). The source column says whether
a figure comes from the model, from the schematic with the VCO core's extracted layout, or from the
calibration logic's routed layout. The whole-core benches still simulate the V-to-I from its
schematic; its drawn layout is judged in the VCO's own sign-off, where the linearity of fP - fN
on both extracted blocks reads 0.020, 0.041 and 0.084% of span at tt, ss_cold and ff_hot in
the same CI run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - SNDR in fs1/64 (limit 72 dB)
     - -6 dBFS at 20 kHz, after calibration
     - 76.3 dB
     - 76.6 dB
     - 75.9 dB
     - model on the corner's block parameters
   * - DC error after sinc3 (limit +-2% FS)
     - +0.4 FS, last 64 of 67 fs1 cycles after release, one window
     - +0.09% FS
     - -0.32% FS
     - -0.24% FS
     - schematic, VCO extracted
   * - DC error after sinc3, spread over window starts (limit +-2% FS)
     - +0.4 FS, each of the 198 windows of 64 fs1 cycles in a 261-cycle record
     - -0.46 to +0.41% FS
     - -0.49 to +0.28% FS
     - -0.40 to +0.43% FS
     - schematic, VCO extracted; ``long_record`` on the tree of 2111257, 200 ps step
   * - DC error after sinc3 (limit +-2% FS)
     - -0.4 FS, last 64 of 67 fs1 cycles after release, one window
     - +0.14% FS
     - +0.09% FS
     - -0.35% FS
     - schematic, VCO extracted
   * - Sine amplitude error (limit +-2% FS)
     - 0.4 FS at fs1/64
     - -0.27% FS
     -
     -
     - schematic, VCO extracted
   * - Stage-2 gain error at the kept code (limit +-0.8%)
     - against the conversion unit
     - -0.25%
     - -0.26%
     - +0.25%
     - schematic, VCO extracted
   * - Stage-2 gain error, untrimmed
     - code 64
     - +10.8%
     - -19.0%
     - +48.3%
     - schematic, VCO extracted
   * - Gain change over 1.7 to 1.9 V, code kept
     -
     - -0.60%
     - +0.24%
     - -0.35%
     - schematic, VCO extracted
   * - Gain drift, code kept
     - 20 K either side
     - -0.073%/K
     - -0.026%/K
     - -0.111%/K
     - schematic, VCO extracted
   * - VCO linearity, fP - fN (limit 1.5% of span)
     - +-1.875 units at the kept code
     - 0.032%
     - 0.015%
     - 0.023%
     - schematic, VCO extracted
   * - Stage-1 input noise at 125 C (limit 40 uVrms)
     - to 156 kHz, estimated from .noise
     - 29.3 uVrms
     - 30.9 uVrms
     - 27.6 uVrms
     - schematic
   * - OTA phase margin (limit 55 deg)
     - with its integrator loads, worst configuration (the reset)
     - 63.8 deg
     - 59.4 deg
     - 51.0 deg
     - schematic
   * - Start-up after a supply ramp (limit 5 us)
     -
     - 1.49 us
     - 1.62 us
     - 1.39 us
     - schematic
   * - Supply current, VDDA and VDDD (limit 2 mA)
     - converting +0.4 FS
     - 0.68 mA
     -
     -
     - schematic, VCO extracted
   * - Kept trim code
     - nominal sample
     - 54 + 1/2
     - 86 + 1/2
     - 33
     - schematic, VCO extracted
   * - Calibration time
     - RST_N release to READY
     - 3.71 ms
     - 3.71 ms
     - 3.71 ms
     - calibration logic in Icarus on the model's counts
   * - Setup and hold slack of the calibration logic, 5% derate
     - ss 100 C 1.60 V and ff -40 C 1.95 V Liberty
     - 1.04 and 0.31 ns (slow), 6.47 and 0.13 ns (fast)
     -
     -
     - routed layout, stock OpenROAD flow

Each DC error row above reads one window, the one that the DC benches take. The mean of 64
decimated outputs moves with where its window starts, because stage 1's limit cycle and stage 2's
shaped noise do not average out in 64 fs1 cycles. Budget your DC accuracy from the spread over
window starts, not from the single window. At +0.4 FS every window of the long records lies within
the specification's +-2% FS. The spread at -0.4 FS has not been measured.

Five figures of that run miss their rows and are listed in the project's pending list. In the
integrator reset, where the switches close the OTA loop at a feedback factor near one, the OTA
phase margin reads 51.0 degrees at ff_hot against the specification's 55 (65.5 in conversion). At -0.4 FS
the model's stage-2 pulse density reads 1.74 and 1.75% FS above the transistors' at tt and ss_cold
against the specification's 0.5% FS, and at +0.4 FS 0.71% FS below them at ss_cold, a figure that
rounding alone moved from +0.43 to -0.72% FS between two builds of one circuit. Stage 2's lag from
the state to the ring outputs moves by -3.95 and +5.29 ns at ss_cold and ff_hot against the 32.5 ns that the fixed
alignment assumes (a project row of +-3.1 ns), and the DC records' alignment error follows it.

.. image:: spectrum.png
   :alt: recombined output spectrum of the model at ff_hot

The model's recombined output at ff_hot, the worst corner, for a -6 dBFS sine at 20 kHz, made by
``doc/plots.py`` from the parameters that the ``model`` bench printed at ff_hot in the CI run of
623e63c (75.85 dB, 75.93 dB in that of e5aee6f). The script remakes the run's SNDR before it plots.

.. image:: ring_frequency.png
   :alt: ring frequency against the integrator state at three corners

Each ring's frequency against the integrator state at the kept code, held states of the
``linearity`` bench on the extracted VCO core in the CI run of 623e63c (made by
``doc/plots.py``).

Layout
------

The VCO core with its trim array and the V-to-I are drawn in Magic Tcl, DRC clean and matched
to their schematics in LVS. Every other block is a schematic.

.. image:: layout.png
   :alt: layout of the VCO core

.. image:: vtoi_layout.png
   :alt: layout of the V-to-I

The VCO core (two five-stage rings with their 7-bit trim mirrors) and the V-to-I (56.1 by 81.0 um,
interleaved attenuator units with end dummies and a common-centroid degenerated pair), plotted by
``layout/plot.py`` from the GDS that ``make layout`` writes.

Recombination
-------------

With y1 the DAC state (+1 or -1) in each fs2 interval and y2P, y2N the XOR bits of the same
interval, the output in DAC units (full scale 0.8) is

::

   a[m] = sum over k of A_k y1[m - k]
   y[m] = 1/2 (a[m] + a[m-1]) + (8 / 0.375) ((y2P[m] - y2N[m]) - (y2P[m-1] - y2N[m-1]))

where 0.375 is the target change of the y2P - y2N density per state unit, which the calibration
trims. A(z) is a fixed alignment filter at fs2, the same at every corner:

.. list-table::
   :header-rows: 1

   * - k
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - A_k
     - 0
     - 0
     - 0.0558
     - 0.4624
     - 0.5342
     - -0.0515
     - -0.0009

It carries y1 through the integrator's response to a DAC edge and through stage 2's lag of
32.5 ns (2.6 CLK periods), so that the first term lines up with what the rings saw.

The three streams are aligned to the rising edges of CLK. y1[m] is the retimed decision that holds
from edge m - 1 to edge m, so take Y1 once every CLK period (it changes once every 8). y2P[m] and
y2N[m] are the XOR outputs that hold from edge m to edge m + 1 and report whether each ring's
sampled level changed between edges m - 1 and m. Sample all three on the same CLK edge and keep
the one-interval offset above.

Decimation
----------

Every figure above is taken after a sinc3 decimator by 8 (from fs2 to fs1), applied to y. The
stage-2 stream carries about 21 DAC units rms of shaped noise, so a plain mean of y over 64 fs1
cycles is off by about 5% FS rms, against 0.13% FS rms after sinc3 (ideal model). Follow it with
your own low-pass filter to the 156.25 kHz band; the SNDR figures integrate every bin to fs1/64.

Calibration
-----------

The calibration opens the input switches and makes two levels with the integrator's own DAC
current: the integrator is reset, the DAC is driven up (level A) or down (level B) for exactly one
fs1 period with Rcal across the summing node, its far end is clamped to VCM for one CLK cycle, and
everything is held. After 64 cycles of settling, the cycles with Y2P high and with Y2N high are
counted over 16384 CLK cycles. A trial counts level A and level B at one code, 32932 CLK cycles
(412 us). The code is kept where C_A - C_B, summed over both rings, is nearest 12288.

The trials climb through codes 0, 31, 94 and 127 until one counts above the target, so that no
trial runs a ring at more than about twice the swing that the target needs, and then halve the
bracket. The nearest of c, c + 1/2 (ring N one code higher) and c + 1 is kept. The calibration
takes nine trials (3.7 ms) for any code from 32 to 124, and 1.65 to 4.12 ms over the whole range.
READY rises one fs1 period after the input switches close.

.. image:: trim_search.png
   :alt: C_A - C_B of each trial of the calibration logic at three corners

The calibration logic's trials in its nominal case at each corner, run in Icarus on the counts of
the model at the corner's ring parameters, with the code of each trial marked (made by
``doc/plots.py`` from the ``cal_rtl`` runs of the CI run of 623e63c).

Recalibration
-------------

The calibrated gain drifts by up to -0.111%/K (ff_hot, and ss, 125 C, 1.7 V with resistors and
capacitors high), because Rdac and the V-to-I's degeneration follow res_high_po's temperature
coefficient. With the calibration residual, the gain stays within its +-0.8% for 4.9 K either
side of the calibration temperature at ff_hot (7.0 K at tt, 16.7 K at ss_cold, in the CI run of
e5aee6f, and 6.0 K at ss, 125 C, 1.7 V in the crossings run of the same commit). Pulse RECAL
whenever the die temperature has moved by 4 K since the last calibration, and after every change
of VREFP, VREFN or IBIAS. The streams are not valid between RECAL and READY, so schedule it where
your control loop can hold its last sample for 4.2 ms.

Comparison with a commercial bitstream modulator
------------------------------------------------

The table compares fanmash with the figures read in Texas Instruments' data sheets for its
isolated modulators for motor-current sensing: "AMC1304x-Q1, reinforced isolated delta-sigma
modulators" (SBAS799) and "AMC1306M25, small, high-precision, reinforced isolated delta-sigma
modulators" (SBAS734), in their overview and analog-input sections. Figures not read there are
marked so.

.. list-table::
   :header-rows: 1

   * - Point
     - fanmash
     - Commercial modulator
   * - Clock
     - 80 MHz in, stage 1 at 10 MHz
     - not read
   * - Input range
     - 1.2 V differential peak
     - +-50 mV or +-250 mV linear, clipping at +-320 mV for the 250 mV part
   * - Ones density at full scale
     - 90% of Y1 at +FS (y = 0.8 of the DAC step); Y2P and Y2N carry the correction
     - 89.06% at +250 mV, 10.94% at -250 mV
   * - SNR or dynamic range with its filter
     - 75.9 to 76.6 dB SNDR in fs1/64 (model), after recombination and sinc3 by 8
     - 81 dB dynamic range at 78 kSPS with a suitable digital filter
   * - Offset drift, -40 to 125 C
     - not measured
     - not read
   * - Gain drift, -40 to 125 C
     - up to -0.111%/K uncorrected, held within +-0.8% by the recalibration rule
     - not read
   * - Supply current
     - 0.68 mA at 1.8 V
     - not read
   * - Temperature range
     - -40 C to 125 C
     - -40 C to 125 C

fanmash takes a larger input and needs no isolation, and its gain depends on its own calibration
rather than on factory trimming, so its gain drift over temperature is far larger unless you
recalibrate.
