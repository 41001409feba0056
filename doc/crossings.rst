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

Every figure below comes from the schematic, from ``signoff sim`` runs of commit a5aef29 (the
circuits are those of the final commit of this work).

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
     - 65.5
     - 69.7
     - 75.7
     - 80.5
   * - ``ota_loop`` cm_pm_deg (at least 45)
     - 79.9
     - 76.0
     - 79.4
     - 79.6
     - 81.7
   * - ``ota_loop`` dc_gain_db (budget 76)
     - 85.8
     - 78.7
     - 88.9
     - 88.7
     - 80.4
   * - ``integrator_step`` overshoot_pct (at most 10)
     - 9.2
     - 8.2
     - 7.2
     - 5.7
     - **10.3**
   * - ``integrator_step`` settle_ns (at most 60)
     - 34.6
     - 26.3
     - 25.1
     - 20.0
     - 34.4
   * - ``level_edge`` edge_pct (design target +-0.1)
     - **0.21**
     - **0.23**
     - 0.00
     - **0.15**
     - 0.06
   * - ``dac`` bbm_gap_ps (positive)
     - 453.5
     - 309.7
     - 228.3
     - 412.5
     - 267.3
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
     - 19.3
     - 20.9
     - 20.6
     - 22.1
     - 19.2
   * - ``vco_sweep`` fmin_mhz and fmax_mhz across +-1.875 units at code 64
     - 8.9, 28.9
     - 7.3, 33.0
     - 6.6, 33.6
     - 8.9, 34.3
     - 8.1, 29.2
   * - ``vco_sweep`` deviation_diff_pct_span (at most 1.5)
     - 0.063
     - 0.078
     - 0.009
     - 0.066
     - 0.059
   * - ``vco_sweep`` VCO and V-to-I current, uA
     - 139.9, 20.1
     - 143.3, 20.1
     - 143.9, 20.1
     - 144.6, 20.0
     - 146.7, 20.2

The integrator's overshoot at ``fast_rc_high`` misses the project's 10% by 0.3%. It is the
summing-node step at the clamp edge carried to the output through C, and it has settled to 0.1%
after 34 ns, well before the count window opens at 75 ns. It is listed in ``signoff/pending``.
The DAC's edge charge stays above its 0.1% design target at the slow and hot crossings, and the
calibration rows below show what it leaves in the level.

Calibration
-----------

EOF
echo okThe calibration bench ran at ``slow_hot`` and ``fast_cold``, nominal and on five fixed-seed
mismatch samples each (``signoff sim crossings/fanmash_crossings.toml calibration --corner
slow_hot,fast_cold --samples 5``). Every run trimmed to its target, every count was taken with
both rings below fs2/2 and with two whole ring periods in its window, and no run stopped. The
untrimmed trial at code 64 ran at +88% gain at ``fast_cold`` without folding.

.. list-table::
   :header-rows: 1

   * - Run
     - Kept code
     - Level against unit, % (+-0.3)
     - Stage-2 gain, % (+-0.8)
     - CPU time, s
   * - slow_hot
     - 99
     - +0.04
     - +0.05
     - 1453
   * - slow_hot, samples 1 to 5
     - 99, 98 + 1/2, 96 + 1/2, 97, 100
     - +0.02, +0.06, +0.05, +0.07, +0.02
     - -0.01, -0.23, -0.15, +0.02, +0.01
     - 627 to 874
   * - fast_cold
     - 11 + 1/2
     - -0.04
     - -0.12
     - 2088
   * - fast_cold, samples 1 to 5
     - 12, 12, 10 + 1/2, 11, 12 + 1/2
     - -0.06, -0.12, -0.08, -0.05, -0.06
     - -0.14, +0.12, +0.04, +0.32, +0.23
     - 1193 to 1358

The kept codes stay inside the 8 to 119 that the project's headroom row allows, 2 to 4.5
codes above its lower end at ``fast_cold`` and 19 to 23 below its upper end at ``slow_hot``.
With the code kept and the supply moved over 1.7 to 1.9 V, the gain moves by -0.72% at ``fast_cold`` and **+0.81%** at
``slow_hot``, which misses the project's +-0.8% supply row there by 0.01%. The gain drifts
-0.033%/K at ``fast_cold`` and -0.113%/K at ``slow_hot``.

Misses
------

Two figures miss at a crossing, and both are listed in ``signoff/pending`` under
``crossings``: the integrator's overshoot at ``fast_rc_high`` (10.3% against 10%) and the gain
over supply at ``slow_hot`` (+0.81% against +-0.8%). The long conversion record
(``make long-record``) was started at tt on commit 942daae and stopped before it finished,
because it had not ended after 2 hours at low priority on a loaded machine; it has no result yet.
