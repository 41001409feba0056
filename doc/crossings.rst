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

The block benches below ran on commit 3af2473 and ``vco_sweep`` on commit 3156242, each with
``signoff sim crossings/fanmash_crossings.toml BENCH --corner CROSSING --samples 0``. The VCO
core is its merged extraction, every other block its schematic.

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
   * - ``ota_loop`` pm_deg (at least 55)
     - 83.4
     - 65.3
     - 69.9
     - 75.7
     - 80.8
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
     - 27.5
     - 19.1
     - 19.1
     - 37.8
   * - ``level_edge`` edge_pct (design target +-0.1)
     - **0.13**
     - **0.11**
     - 0.00
     - 0.04
     - 0.04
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
   * - ``vco_sweep`` f0_mhz at code 64
     - 20.5
     - 21.2
     - 20.1
     - 22.1
     - 20.1
   * - ``vco_sweep`` fmin_mhz and fmax_mhz across +-1.875 units at code 64
     - 10.8, 29.5
     - 8.9, 32.2
     - 7.6, 31.8
     - 10.3, 33.2
     - 9.8, 29.6
   * - ``vco_sweep`` deviation_diff_pct_span (at most 1.5)
     - 0.036
     - 0.068
     - 0.041
     - 0.063
     - 0.047
   * - ``vco_sweep`` VCO and V-to-I current, uA
     - 142.5, 20.1
     - 152.0, 20.1
     - 147.5, 20.1
     - 145.1, 20.0
     - 159.8, 20.2

Every block bench meets its row at every crossing. The DAC's edge charge is within its 0.1%
design target except at the two hot crossings at 1.7 V (0.13 and 0.11%); the calibration rows
below show what it leaves in the level. ``noise`` (not in this list) finds no operating point at
``fast_rc_high``.

Calibration
-----------

The calibration bench ran at ``slow_hot`` and ``fast_cold``, nominal and on five fixed-seed
mismatch samples each, on commit 3156242 with the VCO core extracted (``signoff sim
crossings/fanmash_crossings.toml calibration --corner slow_hot,fast_cold --samples 5``). Every run
trimmed to its target, every count was taken with both rings below fs2/2 and with two whole ring
periods in its window, and no run stopped. The untrimmed trial at code 64 ran at +69% gain at
``fast_cold`` and -28% at ``slow_hot`` without folding or stopping.

.. list-table::
   :header-rows: 1

   * - Run
     - Kept code
     - Level against unit, % (+-0.3)
     - Stage-2 gain, % (+-0.8)
     - CPU time, s
   * - slow_hot
     - 102
     - -0.05
     - +0.06
     - 1435
   * - slow_hot, samples 1 to 5
     - 102 + 1/2, 100, 99, 100 + 1/2, 100 + 1/2
     - +0.08, -0.05, -0.01, +0.10, +0.01
     - -0.21, +0.11, +0.07, -0.14, +0.15
     - 756 to 907
   * - fast_cold
     - 25
     - -0.07
     - +0.47
     - 2076
   * - fast_cold, samples 1 to 5
     - 25, 23 + 1/2, 23, 24, 24
     - -0.07, -0.07, -0.09, -0.04, -0.07
     - +0.03, +0.09, +0.52, +0.39, +0.36
     - 1005 to 2762

The kept codes stay 17 to 20 codes inside the upper end of the project's 8 to 119 headroom row
at ``slow_hot`` and 15 to 17 codes above its lower end at ``fast_cold``. With the code kept and
the supply moved over 1.7 to 1.9 V, the gain moves by at most +0.23% at ``fast_cold`` and
+0.798% at ``slow_hot``, which meets the project's +-0.8% supply row there with 0.002% to spare.
The gain drifts -0.031%/K at ``fast_cold`` and -0.109%/K at ``slow_hot``.

Restorer
--------

The ring outputs' restorer became a comparator on commit 21b1c87, after the runs above, which
used the former latch. ``signoff sim crossings/fanmash_crossings.toml linearity --corner
slow_hot,fast_cold --samples 0`` on that commit, with the VCO core extracted, kept codes 103 + 1/2
and 25, and across -1.875 to +1.875 units read the values below. The block benches and the
calibration with its samples were not rerun on the comparator.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - slow_hot
     - fast_cold
   * - Shortest phase of either ring, ns (at least 12.5)
     - 14.56
     - 14.37
   * - Slower ring's lowest frequency, MHz (at least 4)
     - 5.26
     - 5.79
   * - Faster ring's highest frequency, MHz (at most 36)
     - 33.79
     - 33.49
   * - Linearity of fP - fN, % of span (at most 1.5)
     - 0.174
     - 0.305

Misses
------

The ``noise`` bench finds no DC operating point at ``fast_rc_high``, before and after the DAC
change, so the stage-1 noise is not known at that crossing; it is listed in
``signoff/pending`` under ``crossings``. The long conversion records (``make long-record``, commit
96dd53d, schematic) are in the README.
