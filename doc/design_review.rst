Design review
=============

The plan was reviewed before any circuit was designed. Each finding below was shown on a concrete
case, and the plan was fixed before design work began. No limit of the specification was eased.
The last column names the test or run that covers the finding, or says that its part is not built
yet.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The OTA's own input noise reaches the input through a noise gain of about 2.26, so an OTA
       at 14 uVrms gives 40.7 uVrms at tt and 41.8 uVrms at ss, both at 125 C.
     - serious
     - The OTA is held to 6 uVrms in band at its own input, and stage 1 to a design target of
       32 uVrms at 125 C.
     - ``noise`` bench at every corner at 125 C, which prints the resistor and OTA parts apart.
   * - R2
     - With finite OTA bandwidth the integrator's effective capacitance is C + G/w_u. During the
       calibration pulse only Rdac loads the summing node, so level A is 1.03% larger than a
       conversion unit at 40 MHz GBW, which the trimmed gain row cannot see.
     - serious
     - Rcal, a copy of Rin, is switched from VCM onto the summing node for the pulse alone.
     - ``calibration`` bench prints ``level_error_pct``, the level against the conversion unit
       regressed on a conversion record of the same circuit, held to +-0.3% by
       ``level_to_unit`` and ``level_to_unit_mismatch``.
   * - R3
     - On entering hold, the node between the DAC switches and Rdac floats at a reference and
       drains 15 to 25 fC with the level's sign into the summing node (0.8% of a unit).
     - serious
     - The DAC clamps that node to VCM for one CLK cycle on entering hold, then opens.
     - ``calibration`` bench, same figure, and ``level_edge``, which separates the edge charge
       from the drive; the clamp cycle is part of every level in the search.
   * - R4
     - A truncating binary search leaves up to one step, one-sided: -0.86% at the codes that
       ff_hot needs.
     - serious
     - Ring N may run one code above ring P (TRIM_SPLIT), and the nearest of c, c + 1/2 and c + 1
       is kept, which leaves a quarter of the largest step in use.
     - ``tests/test_trim.py`` (targets at many fractions of a step, both orders of the nearest
       pick); ``vco_gain_trimmed`` at three corners and five mismatch samples.
   * - R5
     - A trim that scales the whole tail moves the centre frequency with R*C, and at high R and C
       and 125 C a full-scale sine drives a ring past fs2/2, where the XOR count folds.
     - serious
     - Each ring's tail is a fixed I0 plus the trimmed difference of the V-to-I output pair, so
       the trim moves the gain and not the centre.
     - ``linearity`` bench prints the lowest and highest ring frequency at +-1.8 units at every
       corner. The calibration logic climbs from code 0 and takes a count that falls with the
       code as folded: ``cal_rtl`` case ``fold`` (ring P at 41 MHz at level A at
       code 64, where a search from the MSB starts) keeps the model's setting, and
       ``folded_windows`` counts the windows of every case with a ring above fs2/2.
   * - R6
     - Calibrated at -40 C and run at 125 C, the gain falls by 8.5 to 16%, while every locked row
       calibrates and measures at one temperature.
     - serious
     - The drift is measured, and the recalibration rule follows from it.
     - ``calibration`` bench prints the gain drift 20 K either side of the calibration
       temperature (``drift_hot_pct``, ``drift_cold_pct``).
   * - R7
     - A gated calibration clock never sees RECAL, a combinational gate makes runt pulses, and an
       unsynchronised reset release leaves flops out of step.
     - moderate
     - RST_N and RECAL are synchronised on the free-running CLK, and only the counters are gated.
     - ``cal_rtl`` cases ``recal_ready``, ``recal_window``, the four ``reset_phase_N``
       cases (RST_N released at random CLK phases, fixed seeds) and ``reset_middle``;
       ``unknown_outputs`` from the reset test; ``cal_flow`` times the gated counters.
   * - R8
     - With every term at its limit at ff_hot the SNDR budget closes at 70.5 dB.
     - serious
     - Design targets tighter than the rows (linearity 0.5% of span, OTA gain 76 dB, stage-1
       noise 32 uVrms) and R2 to R5.
     - ``model`` prints ``sndr_db`` and ``sndr_TERM_db`` for each term alone at every corner.
   * - R9
     - A plain mean of the fs2 stream over 64 fs1 cycles is off by 5.2% FS rms, and a single-bin
       sine fit by 6.5%.
     - serious
     - A sinc3 decimator by 8 comes before every mean, fit or spectrum.
     - ``tests/test_dsp.py`` (decimator gain, DC and sine on streams with a known answer); the
       ``dc_pos``, ``dc_neg`` and ``main_tt`` rows.
   * - R10
     - At ff_hot one state unit is 0.5 V, so full scale swings the OTA +-0.43 V per side and the
       V-to-I +-54 mV.
     - moderate
     - OTA swing budget +-0.45 V per side and V-to-I linearity over +-56 mV.
     - ``linearity`` bench sweeps +-56 mV at the pair; the DC benches print
       ``swing_peak_units``.

Second review of the plan
-------------------------

These cases were found by reading the plan, and each was checked against the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - Calibrated at 1.8 V, a rail-to-rail starved ring run at 1.7 V gains 5.9% per state unit,
       because its frequency follows I/(C VDD), while the state unit does not move. Every bench
       calibrated and converted at one supply.
     - serious
     - Each ring is fed from its tail current and its own rail floats to what that current
       needs, so its frequency no longer follows VDDA (about 0.4% for 0.1 V at tt).
     - ``calibration`` bench keeps the code found at the corner's supply and prints
       ``gain_error_supply_pct``, the worst gain error over 1.7 to 1.9 V, held to +-0.8% by the
       project's row ``vco_gain_supply``.
   * - S2
     - A +-8 K validity window spends the whole gain limit on drift: from a 0.43% residual, 8 K at
       0.1%/K ends at 1.23%, and the limit is reached after 3.7 K.
     - serious
     - The window is derived from the limit less the residual at the selected code, divided by
       the measured drift, and the recalibration rule will be stated from it.
     - ``calibration`` bench prints ``drift_pct_per_k`` and ``temperature_window_k``. The
       datasheet that states the rule is not built yet and is listed as pending.
   * - S3
     - A lag from DAC edge to ring frequency leaves s tau y1 uncancelled. At 10 ns this term is
       76 dB and the budget falls to about 71.6 dB, and neither the budget nor the model has it.
     - serious
     - The model must carry the measured lag, and the recombination's y1 weights can absorb its
       typical value.
     - ``stage2_lag`` at every corner and sample; the model carries the lag and the fixed
       alignment (``sndr`` rows). The lag's spread over temperature is listed as pending.
   * - S4
     - The drawn VCO would be judged only in the configuration of kind models, which has no DRC or
       LVS check, so a layout with a spacing error could pass every row.
     - moderate
     - The drawn VCO core gets a configuration of kind analog of its own, holding the extracted
       VCO rows, and the whole-modulator benches take the same extracted netlist.
     - ``signoff/vco.toml`` (kind analog) runs DRC, LVS, extraction, the drawn row and a planted
       layout fault in CI, and every modulator bench that holds the VCO simulates its merged
       extraction. The drawn row is listed as pending, because its bench's V-to-I has no layout.

Review of the first transistor design
-------------------------------------

The first transistor design was run from a clean clone at tt, ss_cold and ff_hot, with the
calibration bench at the two temperature crossings on five mismatch samples. Each finding below
was shown on a run, and the fix was checked on the bench that the last column names.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T1
     - The loop-gain deck took the current ratio as -i_r/(1 - i_r). With the +i_r/(1 - i_r) that
       double injection needs, the integrator loop had 20.9, 12.6 and 18.3 degrees at tt,
       ss_cold and ff_hot, and the state rang at 35 to 40 MHz after every DAC edge.
     - serious
     - The formula lives in one control script that the bench and a two-pole macromodel case
       both source. The OTA's input pair went from W 180 um, L 3 um to W 90 um, L 1.5 um, its
       Miller capacitors from 1.7 to 3.6 pF and its nulling resistor from L 4.5 to 3 um.
     - ``tests/test_loop_gain.py`` (known margin, swapped sign, factor of 2, failed measure);
       ``ota_phase_margin`` and ``cmfb_phase_margin`` at every corner; the project rows
       ``integrator_overshoot`` and ``integrator_settle`` on ``integrator_step``; the planted
       fault ``ota_miller_cap``.
   * - T2
     - The conversion unit was 3 to 4% above the calibration level at tt and ff_hot.
     - serious
     - Most of it was the underdamped loop of T1. With the recompensated OTA the level was
       still 0.26 to 0.42% above the unit at tt, from the charge that the DAC's far-end node
       passes through Rdac while it floats between the reference switch and the clamp; the DAC
       now turns off sooner and clamps harder. A 2-cycle reset between the two levels of a trial
       left 2 mV of level A in level B, and now lasts 8 cycles. The calibration bench reads the
       level against the unit at -0.01, +0.16 and -0.02% at tt, ss_cold and ff_hot (schematic,
       commit a5aef29).
     - ``calibration`` prints ``level_error_pct`` against the unit regressed on a conversion
       record (``tests/test_unit.py``), held to +-0.3% by ``level_to_unit`` and
       ``level_to_unit_mismatch``; ``level_edge`` separates the edge charge from the drive.
   * - T3
     - No transistor row could see a stage-2 gain error: the trimmed-gain row compared counts
       with the levels that made them, and the DC mean of a differenced term telescopes.
     - serious
     - ``gain_error_pct`` of the calibration and DC benches is the stage-2 gain against the
       conversion unit of a conversion record of the same circuit and sample.
     - ``vco_gain_trimmed``, ``stage2_gain_dc_pos`` and ``stage2_gain_dc_neg``; the long record
       (``make long-record``) prints the in-band cancellation with the nominal and best-fit
       coefficient (``tests/test_cancellation.py``).
   * - T4
     - The trim ran out at ss, 125 C, 1.7 V with res and cap high (code 127, -4.6%).
     - serious
     - The trim is r = (32 + code)/86 with larger units, which spans 3.8 to 1 between codes 8
       and 119. With the extracted core the kept codes at ss, 125 C, 1.7 V and at ff, -40 C,
       1.9 V are 102 and 25, and 99 to 102 + 1/2 and 23 to 25 on their mismatch samples (crossings
       calibration on commit 3156242).
     - ``trim_headroom`` and ``trim_headroom_mismatch``; ``vco_code`` and the calibration bench at
       the crossings (``make crossings``).
   * - T5
     - The count window opened 50 ns into hold while the state still rang by 1.9% of a unit.
     - moderate
     - The window opens 75 ns into hold; the integrator now settles to 0.1% within 37 ns at every
       corner.
     - ``integrator_settle``.
   * - T6
     - The loop and noise benches loaded the OTA with stand-ins for the DAC, the comparator and the
       bias.
     - moderate
     - Both decks now hold the real DAC, the attenuator and V-to-I, the comparator and
       ``fanmash_bias``.
     - ``ota_loop`` and ``noise`` at every corner.
   * - T7
     - CI took 91 of the 120 minutes allowed.
     - serious
     - The search brackets the code from code 0 upward and returns the binary search's code
       wherever the count rises with the code. It counts each ring's part of C_A - C_B and
       crosses the rings over c and c + 1, so it closes in three to five trials instead of nine;
       its prediction follows the extracted core's counts, which closes most searches in three,
       and its first trial counts over 20 cycles. Conversion and start-up run at a 500 ps step
       limit, and the calibration's conversion record lasts 16 fs1 periods. Mismatch samples
       compute only the figures that their rows read. Every bench and every transient prints its
       CPU time, and CI runs the vco configuration beside fanmash. With the VCO core extracted,
       CI took 82 minutes in the run of 1ce37e2; the README gives the figure of the latest run.
     - ``tests/test_trim.py`` (2000 rising curves against the binary search, crossed trials and
       the half step); the CI log, which prints each bench's CPU time and its own wall time.
   * - T8
     - A mismatch sample at ss, 125 C, 1.7 V put the ring centres 20% apart, and the slower ring
       near stopping at 1.875 units.
     - serious
     - The trim and diode units are four times larger in gate area, the V-to-I's common current
       is smaller and the subtraction mirror longer, and the centre current now comes from an
       lvt replica that tracks the ring over temperature and process (19.3 to 22.1 MHz at every
       corner and crossing). Every count window spans three periods of the slowest ring it can
       meet, so that two whole periods lie between its first and last edge.
     - ``ring_lowest``; ``vco_code`` with mismatch samples at the crossings.
   * - T9
     - At ff, -40 C, 1.9 V the first trial at code 64 put a ring above fs2/2, where the count folds.
     - serious
     - Trials start at code 0, the lowest gain, and never run more than about one code above the
       code needed; a count above fs2/2 stops the bench.
     - ``tests/test_trim.py`` (first trial and largest trial code); ``ring_highest``; in the
       logic, ``cal_rtl`` case ``fold``.
   * - T10
     - Long records showed 18.8 to 26.2 dB of in-band cancellation, against 47 dB for an ideal
       modulator, because of the gain error and a lag between the stages.
     - serious
     - The gain error is T2. The lag and the model that carries it are a later part. With the
       gain error at -0.15 to +0.20%, ``make long-record`` on commit 96dd53d (schematic) read
       29.4, 27.3 and 28.0 dB at tt, ss_cold and ff_hot, and the best-fit coefficient (within
       0.7% of the nominal one) gained at most 0.14 dB, so what is left is not the gain.
     - ``make long-record`` prints the cancellation at each corner; the model is listed as
       pending.
   * - T11
     - The recombined DC means moved by up to 2% FS between machines with the same netlists
       (``dc_neg`` at ss_cold read -1.38% FS here and -3.49% FS on CI's machine). Stage 2 counted
       0.07 to 0.14 per fs1 cycle and state unit against 0.375, because each ring's output stayed
       high for about three quarters of its period and its low phase fell below the 12.5 ns CLK,
       so the quantizer's DFF and XOR missed edges.
     - serious
     - The restorer was a latch set by node 1 and reset by node 2 through a weak PMOS. It is now
       a comparator of node 1 against node 5 with a push-pull output, and the extracted core
       holds each ring's output between 46.4 and 51.4% high from -1.9 to +1.9 units at the CI
       corners and the two calibration crossings (VCO and V-to-I alone, outside the project's
       benches). The DC means then read -1.22 to +0.50% FS at the CI corners and on the mismatch
       samples (``signoff sim`` on commit 21b1c87).
     - ``ring_phase_shortest`` on ``linearity`` at every corner, and ``stage2_edges_pos`` and
       ``stage2_edges_neg``, which count the crossings of each ring output that its XOR stream
       does not show in the DC records (``tests/test_measure.py`` for both measurements); the DC
       rows.

Review of the extracted design
------------------------------

The design with the VCO core drawn and extracted was run from a clean clone: ``ota_loop`` at the
three corners, ``dc_pos`` at tt and ``long_record`` at the three corners with the conversion's
waveforms saved, at tt also with a 200 ps step limit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T12
     - Stage 2 lags the state by 33 to 36 ns (2.6 to 2.9 CLK periods) in the long records, and
       the records cancel only 24 to 26 dB of stage 1's in-band error against 50.7 dB on the
       ideal model.
     - serious
     - The recombination carries y1 through a fixed alignment A(z) (README, Recombination).
       ``stage2_lag`` measures the lag at every corner and sample: 31.8, 28.1 and 36.9 ns at
       tt, ss_cold and ff_hot, 30.6 to 32.6 ns on the samples and 26.8 to 39.9 ns at the
       crossings (commit 8dfa7ec). That moves more than a fixed alignment can follow, and three
       mirror changes tried on the extraction did not bring it within the window, so the row is
       listed (``doc/failures.rst``, Stage-2 lag that moves with temperature).
     - ``stage2_lag_alignment`` and ``stage2_lag_alignment_mismatch``; ``alignment_dc_pos`` and
       ``alignment_dc_neg`` from the DC records; ``tests/test_stage2_lag.py`` runs the bench's
       fit on a deck with a known lag.
   * - T13
     - Stage 1's state lands late after each DAC edge, and an ideal stage 2 on the recorded
       state cancels only 37 to 38 dB with the plain recombination.
     - serious
     - The stage-1 response is part of A(z). The calibration bench and the DC benches print the
       response taps of their conversion records (``response_0`` to ``response_3``, centroid
       0.76, 0.80 and 0.76 CLK periods at tt, ss_cold and ff_hot), and the model carries the
       corner's own taps.
     - ``calibration`` at every corner; ``tests/test_unit.py`` for the taps.
   * - T14
     - The long-record figure was one Blackman bin, which two fitted parameters can null.
     - moderate
     - The long record also prints the cancellation over every bin to fs1/32, split into the
       parts in phase and in quadrature with stage 1's error.
     - ``make long-record``; ``tests/test_alignment.py``.
   * - T15
     - ``vco_linearity_drawn`` is held to the schematic, because the V-to-I in its bench is not
       drawn.
     - moderate
     - The V-to-I is drawn in Magic Tcl (``layout/fanmash_vtoi.tcl``), interleaved attenuators
       with end dummies and a common-centroid pair, and simulated from its merged extraction.
     - ``vco_linearity_drawn`` in ``signoff run signoff/vco.toml`` with DRC and LVS of both
       drawn blocks; every whole-core bench of ``signoff/fanmash.toml``.
   * - T16
     - In the integrator reset the OTA loop runs at a feedback factor near one: 51.0 degrees at
       ff_hot against 55.
     - moderate
     - Not repaired: three repairs each worsened a listed row or the reset (listed).
     - ``ota_loop`` in every configuration, 2111257.

Review of the alignment change
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A1
     - With each corner's own response and lag the ss_cold record still cancelled only 39 dB, a
       74 dB term.
     - serious
     - The long records print the residual over every bin to fs1/32 with its in-phase and
       quadrature parts, and must cancel 43 dB at every corner.
     - ``make long-record`` at tt, ss_cold and ff_hot (README, Results). The two calibration
       crossings were not run.
   * - A2
     - No CI figure saw an alignment error: unaligned, the DC mean stays within 1% FS.
     - serious
     - The lag and the stage-1 response come from block benches at every corner, the model
       applies the fixed A(z) to them, and the DC benches print the whole core's alignment error.
     - ``stage2_lag_alignment``, ``sndr`` at three corners, ``alignment_dc_pos`` and
       ``alignment_dc_neg``.
   * - A3
     - Rcal opens while the last edge's tail still lands, which a lag model puts at 0.3 to 0.5%
       of the level.
     - not shown
     - None: the measured level sits within 0.12% of the conversion unit at the CI corners.
     - ``level_to_unit`` and ``level_to_unit_mismatch``.
   * - A4
     - The stage-1 response raises the peak state to about 1.83 to 1.88 units.
     - moderate
     - OTA swing and V-to-I linearity are held over +-1.9 units.
     - ``swing_peak_units`` in the DC benches; ``linearity`` to +-1.875 units.
   * - A5
     - The SNDR sum counted one of three 86 dB terms, and the alignment row did not follow the
       leak's square law.
     - moderate
     - Alignment held to a quarter CLK period; the model prints its term-by-term breakdown.
     - ``model`` prints ``sndr_TERM_db`` for each term alone at every corner.

Review of the calibration logic
-------------------------------

The calibration logic was reviewed by one reviewer with the specification, the plan and the RTL.
The reviewer ran the RTL in Icarus against counts of known answer, about 20 calibrations with
every output checked on every cycle, and a Python copy of the decision against the search's
reference on 600,000 count functions, and found no fault in the logic. Synthesis, the flow and
gate-level simulation were not part of the review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L1
     - With Y2P and Y2N unknown for a whole run, every count is unknown, each decision takes its
       else branch, and the logic ends with READY high at code 0 and every output known, so a
       test on unknown outputs alone cannot see an undriven stage-2 bit.
     - minor
     - None in the logic: the core always drives Y2P and Y2N. The reset test judges outputs, and
       the cases judge the kept setting.
     - ``unknown_outputs``; every ``cal_rtl`` case checks the kept setting against the model.
   * - L2
     - A RECAL pulse that does not span a rising CLK edge is lost.
     - minor
     - RECAL must stay high for at least two CLK periods (README, Calibration logic).
     - ``recal_ready`` and ``recal_window`` hold RECAL for several cycles.
   * - L3
     - The plan searches from the MSB down in nine measurements (3.7 ms). The logic climbs
       through codes 0, 31, 94 and 127 and then halves the bracket, in 4 to 10 trials (1.65 to
       4.12 ms).
     - minor
     - The README gives the search and its duration over the whole range.
     - ``trials`` and ``calibration_ms`` of the nominal case at every corner.
   * - L4
     - The RTL's comment takes the gain as following 32 + code, while the plan gives
       r = (75 + code)/139.
     - minor
     - None: the drawn trim is r = (32 + code)/86 (``fanmash/trim.py``); the plan's law is the
       first transistor design's.
     - ``trim_fixed_units`` printed by ``cal_rtl`` (32.1 to 32.3 units).
   * - L5
     - READY rose in the same cycle as IN_EN, while the plan raises READY after the input
       switches close.
     - minor
     - READY rises one fs1 period after IN_EN and MODE_CONV.
     - the sequence check of every ``cal_rtl`` case.

Crossing cases
--------------

The shortest bench of each block ran once at the crossings of the specification's ranges
(``doc/crossings.rst``). These are the cases where a block missed a row or a design target
there.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - X1
     - ``noise`` found no operating point at ff, 125 C, 1.9 V with res and cap high, so the
       stage-1 noise was not known there.
     - serious
     - The DAC's phase latch has one valid state, which a transient reaches from either state;
       the bench sets ``.nodeset`` on its N and C phases.
     - ``signoff sim crossings/fanmash_crossings.toml noise --corner fast_rc_high`` on 21b7962 and 623e63c:
       30.9 uVrms; ``noise`` at three corners in CI.
   * - X2
     - At ss, 125 C, 1.7 V with res and cap high the stage-2 gain with the code kept reads
       +1.06% at 1.9 V against +-0.8%.
     - moderate
     - Every trim switch, the diode's always-on copy included, is L = 1 um, so the mirror ratio
       holds over the supply range: +0.45% at ``slow_hot``.
     - ``calibration`` at ``slow_hot`` and ``fast_cold``, ``make crossings``, 623e63c;
       ``vco_gain_supply`` at three corners in CI.
   * - X3
     - At ff, -40 C, 1.9 V with res and cap low, mismatch sample 4 reaches its operating point
       only through the transient op, at every transient.
     - moderate
     - Traced to the CAL_R retiming flop, whose latch can hold either state at t = 0. It is a
       ``dfrtp_1`` cleared by INT_RST, which raised the DAC's edge charge at ss_cold to 0.26%
       while the level stays within its +-0.3% row.
     - ``calibration`` at ``fast_cold`` with five samples, ``make crossings``, 623e63c (234 s,
       no transient op); ``level_to_unit`` in CI.
   * - X4
     - The DAC's edge charge is above its 0.1% design target at ``slow_hot`` (0.13%),
       ``slow_rc_low`` (0.19%) and ss_cold (0.26%).
     - minor
     - None: the level it leaves is within the +-0.3% project row at every CI corner and at
       both calibration crossings.
     - ``level_edge`` at the crossings and ``level_to_unit`` in ``calibration``, 623e63c.
   * - X5
     - Stage 2's lag reads 26.8 to 37.5 ns at the crossings against the 32.5 ns that the fixed
       alignment assumes, outside +-3.125 ns at four of the five.
     - serious
     - Not repaired: the same spread as at the CI corners, listed under
       ``stage2_lag_alignment``.
     - ``stage2_lag`` at the five crossings, 623e63c.
