Crossings of the ranges
=======================

The CI corners pair slow devices with cold and fast devices with hot. The crossings below pair
them the other way, and pair the passives against the transistors. They are defined in
``crossings/fanmash_crossings.toml`` and run outside CI with ``make crossings``, which runs the
shortest bench of each block at every crossing and then the calibration bench, with five
fixed-seed mismatch samples, at slow and hot and at fast and cold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``slow_hot``
     - ss
     - 1.7 V
     - 125 C
     - high
   * - ``fast_hot_low``
     - ff
     - 1.7 V
     - 125 C
     - low
   * - ``fast_cold``
     - ff
     - 1.9 V
     - -40 C
     - low
   * - ``slow_rc_low``
     - ss
     - 1.7 V
     - -40 C
     - low
   * - ``fast_rc_high``
     - ff
     - 1.9 V
     - 125 C
     - high

The runs below were made on commit 623e63c, with the VCO trim switches at L = 1 um and the CAL_R
retiming flop cleared by INT_RST, in a clean clone built by ``make deps netlists layout``. They
are the commands of ``make crossings``, each run by hand with ``-j 6`` beside one other two-core
job (the target's noise bench, ring range and lag commands were added after them and ran as
commands of their own on the same tree). The VCO core is its merged extraction, every other block its schematic, the V-to-I with
its estimated wire loads.

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - Figure (row or budget)
     - slow_hot
     - fast_hot_low
     - fast_cold
     - slow_rc_low
     - fast_rc_high
   * - ``ota_loop`` pm_deg, worst configuration (at least 55)
     - 71.8
     - **50.4**
     - 55.3
     - 63.9
     - 68.1
   * - ``ota_loop`` cm_pm_deg (at least 45)
     - 79.9
     - 76.0
     - 79.3
     - 79.5
     - 81.6
   * - ``ota_loop`` dc_gain_db (budget 76)
     - 85.8
     - 78.7
     - 88.9
     - 88.7
     - 80.4
   * - ``integrator_step`` overshoot_pct (at most 10)
     - 4.7
     - 6.3
     - 4.8
     - 3.5
     - 5.3
   * - ``integrator_step`` settle_ns (at most 60)
     - 37.4
     - 27.4
     - 19.1
     - 19.2
     - 37.8
   * - ``level_edge`` edge_pct (design target +-0.1)
     - **0.13**
     - 0.06
     - -0.05
     - **0.19**
     - 0.01
   * - ``dac`` bbm_gap_ps (positive)
     - 461.3
     - 314.8
     - 232.0
     - 419.2
     - 271.3
   * - ``comparator`` resolve_ns
     - 0.79
     - 0.59
     - 0.57
     - 0.99
     - 0.56
   * - ``bias`` i_ota_ua
     - 10.08
     - 10.10
     - 10.10
     - 10.08
     - 10.10
   * - ``noise`` input_uvrms at 125 C (at most 40)
     - 30.9
     - 27.6
     - 27.6
     - 27.6
     - 30.9
   * - ``vco_sweep`` f0_mhz at code 64
     - 20.4
     - 21.0
     - 20.1
     - 22.2
     - 20.0
   * - ``vco_sweep`` lowest and highest ring frequency across +-1.875 units at code 64, MHz
     - 10.6, 29.3
     - 8.7, 32.0
     - 7.6, 31.8
     - 10.4, 33.3
     - 9.7, 29.4
   * - ``vco_sweep`` deviation_diff_pct_span (at most 1.5)
     - 0.041
     - 0.082
     - 0.009
     - 0.038
     - 0.065
   * - ``vco_sweep`` VCO and V-to-I current, uA
     - 162.4, 20.1
     - 165.6, 20.1
     - 165.1, 20.1
     - 164.9, 20.0
     - 169.6, 20.2

The ``ota_loop`` margin is the worst of the integrator's configurations, read on commit 2111257
(``signoff sim crossings/fanmash_crossings.toml ota_loop``). The worst is the reset at every
crossing, and it misses the row at ``fast_hot_low`` as at ff_hot (Design failures, Margin lost
in the integrator reset). In conversion alone the margin is 83.4, 65.3, 69.9, 75.7 and 80.8
degrees. Every other block bench meets its row at every crossing. The noise bench finds its operating point at
every crossing, ``fast_rc_high`` included (Noise at fast_rc_high, below). The DAC's edge charge,
read by ``level_edge``, is above its 0.1% design target at ``slow_hot`` (0.13%) and at
``slow_rc_low`` (0.19%, against 0.04% before the CAL_R flop was cleared by INT_RST). The level
rows of the calibration below, which carry that charge, stay within 0.11% of the conversion unit.

Calibration
-----------

The calibration bench ran at ``slow_hot`` and ``fast_cold``, nominal and on five fixed-seed
mismatch samples each (``signoff sim crossings/fanmash_crossings.toml calibration --corner
slow_hot,fast_cold --samples 5``). Every search trimmed to its target, and every count was taken
with both rings below fs2/2 and with two whole ring periods in its window, which the bench
requires of every count, so no ring stopped or folded. The untrimmed trial at code 64 ran at
-28.2% gain at ``slow_hot`` and +69.4% at ``fast_cold``. Every transient found its operating point
without ngspice's transient op. In one transient each of ``fast_cold`` samples 1 and 3, gmin
stepping failed and source stepping completed.

.. list-table::
   :header-rows: 1

   * - Run
     - Kept code
     - Level against unit, % (+-0.3)
     - Stage-2 gain, % (+-0.8)
     - Trials, CPU time
   * - slow_hot
     - 102
     - -0.11
     - +0.11
     - 3, 347 s
   * - slow_hot, samples 1 to 5
     - 102, 102, 101 + 1/2, 102, 103 + 1/2
     - -0.09, -0.05, -0.02, +0.00, -0.05
     - +0.21, +0.03, -0.15, -0.13, +0.23
     - 4, 4, 4, 3, 4; 149 to 191 s
   * - fast_cold
     - 25
     - +0.00
     - +0.28
     - 4, 612 s
   * - fast_cold, samples 1 to 5
     - 24 + 1/2, 24 + 1/2, 25, 24 + 1/2, 26 + 1/2
     - -0.05, -0.05, -0.08, -0.06, -0.09
     - +0.14, -0.08, +0.34, -0.35, +0.54
     - 3, 3, 4, 3, 3; 229 to 317 s

The kept codes leave 16 codes to the upper end of the project's 8 to 119 headroom row at
``slow_hot`` (103 + 1/2 on sample 5) and 16 above its lower end at ``fast_cold``. With the code kept
and the supply moved over 1.7 to 1.9 V, the gain moves to +0.45% at ``slow_hot`` (at 1.9 V) and to
-0.34% at ``fast_cold`` (at 1.7 V), inside the project's +-0.8% supply row. The gain drifts
-0.111%/K at ``slow_hot`` and -0.033%/K at ``fast_cold``, which keeps it within +-0.8% for 6.0 K
and 12.5 K either side of the calibration temperature.

Ring range
----------

``signoff sim crossings/fanmash_crossings.toml linearity --corner slow_hot,fast_cold --samples 5``
on 623e63c calibrated each run and then held the state at nine points from -1.875 to +1.875
units at the kept code. Every ring kept running and stayed below fs2/2 on every sample.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - slow_hot
     - slow_hot, samples 1 to 5
     - fast_cold
     - fast_cold, samples 1 to 5
   * - Ring centres P and N, MHz
     - 20.45, 20.45
     - 19.8 to 22.7, 19.4 to 21.0
     - 20.26, 20.25
     - 19.5 to 21.7, 19.5 to 20.9
   * - Slower ring's lowest frequency, MHz (at least 4)
     - 5.31
     - 5.13, **3.96**, 5.32, 4.84, 4.67
     - 5.82
     - 4.89, 5.24, 5.58, 5.04, 5.15
   * - Faster ring's highest frequency, MHz (at most 36)
     - 33.70
     - 33.83, 35.79, 34.22, 33.43, 33.44
     - 33.58
     - 33.49, 34.67, 34.18, 32.89, 33.36
   * - Shortest phase of either ring, ns (at least 12.5)
     - 14.60
     - 13.59 to 14.11
     - 14.34
     - 12.96 to 14.19
   * - Linearity of fP - fN, % of span (at most 1.5)
     - 0.18
     - 0.19 to 0.34
     - 0.29
     - 0.32 to 0.44

The nominal runs meet every row. The rows hold nominal runs only, and on ``slow_hot`` sample 2,
whose ring centres lie 3.3 MHz apart (22.7 and 19.4 MHz), the slower ring runs at 3.96 MHz at
-1.877 units, 0.04 MHz under the 4 MHz floor of ``ring_lowest``, and the faster one at 35.79 MHz,
0.21 MHz under the 36 MHz ceiling of ``ring_highest``. Both rings still run, and every phase is
longer than a CLK period, but the margin that the project's rows set is not there, so this case
stands in ``signoff/pending`` under ``crossings``.

Stage-2 lag
-----------

``signoff sim crossings/fanmash_crossings.toml stage2_lag --corner slow_hot,fast_hot_low,
fast_cold,slow_rc_low,fast_rc_high --samples 0`` on 623e63c read stage 2's lag from the state to
the ring phase as 37.3, 35.5, 26.8, 28.5 and 37.5 ns, against the 32.5 ns that the fixed
alignment assumes. Only ``fast_hot_low`` (+3.0 ns) is inside the project's +-3.125 ns row. The lag
follows temperature more than process, as at the CI corners (28.6 ns at ss_cold, 37.8 ns at
ff_hot), and stands in ``signoff/pending`` under ``stage2_lag_alignment``.

Noise at fast_rc_high
---------------------

The noise bench's operating point failed at ``fast_rc_high`` because Newton, started from zero,
does not find the DAC's phase logic in its one valid state (P requested, N and C phases off) at
ff, 125 C with the resistors high. A transient from either state of that latch settles to it, so
the bench sets ``.nodeset`` on the N and C phase nodes at 0 (``benches/noise.sp``). The stage-1
noise then reads 30.9 uVrms at ``fast_rc_high`` (27.7 uVrms from the resistors, 13.7 uVrms from
the OTA) against the 40 uVrms row, in the run of 623e63c above as in the first run with the
nodeset (commit 21b7962).

Gain against supply at slow_hot
-------------------------------

At ``slow_hot`` the gain with the code kept read +1.06% at 1.9 V on commit 348f517, against the
project's +-0.8% supply row. Scratch decks of the V-to-I and the schematic VCO at code 103 split
ring P's rise of 0.89% from 1.7 to 1.9 V into +0.44% from the V-to-I's difference current, +0.43%
from the trim mirror's ratio (the L = 2 um output units see VDDA less the rail, the diode only its
own gate) and +0.02% from the ring at a fixed current. Longer or wider mirror units left +0.68 to
+0.92%, and a short-channel I0 source moved the centre current by 18 to 55%. The third attempt
landed: every trim switch, the diode's always-on copy included, is now L = 1 um, which holds the
mirror ratio to 0.01% over the supply range. The gain over 1.7 to 1.9 V now reads +0.45% at
``slow_hot`` and -0.34% at ``fast_cold`` (runs above), and -0.60, +0.24 and -0.35% at tt, ss_cold
and ff_hot in the CI run of 623e63c. What is left is the V-to-I's output conductance. At tt the
row keeps 0.20% of margin, of which the kept code's own count error takes 0.24%.

Start-up of fast_cold sample 4
------------------------------

On commit 348f517, ``fast_cold`` sample 4 reached its operating point only through ngspice's
transient op, at every transient, and its calibration run took 2746 s. ``op``-only decks of the
calibration circuit (seeds as signoff draws them, ``ngbehavior=hsa`` as the bench sets it)
converged, with each retiming flop's output held low in turn, only for ``xfb.calr``, the
``dfxtp_1`` that retimes CAL_R. At t = 0 CLK is low, so its slave latch can hold either state, and
CALR closes the Rcal switches onto the summing nodes. On silicon the flop powers up in either
state too. Three attempts were recorded:

1. ``xcal_r`` as a ``dfrtp_1`` cleared by INT_RSTB, because CAL_R is low whenever INT_RST is high.
   All 27 ``op`` decks (nominal and seeds 1 to 8, codes 0, 24 and 127) converged without the
   transient op. This one landed.
2. The drive and direction flops cleared as well: ``level_edge`` at tt rose to +0.121%.
3. An NMOS from CALR to VSS gated by INT_RST: ``level_edge`` unchanged, but seeds 1 and 2 still
   needed the transient op.

With the first, sample 4's calibration run took 234 s with no transient op (runs above). Its
cost is in the DAC's edge charge: ``level_edge`` reads -0.009, +0.256 and -0.060% at tt, ss_cold
and ff_hot (``signoff sim signoff/fanmash.toml level_edge`` on 623e63c), against -0.014, +0.12 and
-0.033% with the free flop, and +0.19% at ``slow_rc_low`` against 0.04%. Those are above the 0.1%
design target at the cold slow corners. The calibration's level against the conversion unit,
which carries that charge, reads +0.01, +0.19 and -0.11% at tt, ss_cold and ff_hot in the CI run
of 623e63c, inside the project's +-0.3% row.

Misses
------

None of the three misses that the crossings runs of 348f517 left stands on commit 623e63c: the
noise bench finds its operating point at every crossing, the supply row holds at ``slow_hot``,
and ``fast_cold`` sample 4 starts without the transient op. ``slow_hot`` sample 2 runs its slower ring
0.04 MHz under the project's 4 MHz floor at -1.877 units (Ring range, above). Stage 2's lag misses the
alignment's window at four of the five crossings (Stage-2 lag, above), as it does at ss_cold and
ff_hot, and the DAC's edge charge exceeds its 0.1% design target at ``slow_hot`` and
``slow_rc_low`` (Block benches, above). The whole-core
benches ran the V-to-I's schematic with its wire loads, not its extraction (``vtoi_in_core`` in
``signoff/pending``). The long conversion records (``make long-record``, commit 348f517) are in the
README.
