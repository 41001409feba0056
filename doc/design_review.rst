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
     - ``calibration`` bench prints ``level_step_error_pct``, the level against the conversion
       step measured in the same session. The step reading does not yet follow R*C across the
       corners and is listed in the design failures, so R2 and R3 are not closed.
   * - R3
     - On entering hold, the node between the DAC switches and Rdac floats at a reference and
       drains 15 to 25 fC with the level's sign into the summing node (0.8% of a unit).
     - serious
     - The DAC clamps that node to VCM for one CLK cycle on entering hold, then opens.
     - ``calibration`` bench, same figure; the clamp cycle is part of every level in the search.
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
       corner; the count in the search refuses a ring above fs2/2.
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
     - Not built yet: the calibration logic is a later part, and its bench is listed as pending.
   * - R8
     - With every term at its limit at ff_hot the SNDR budget closes at 70.5 dB.
     - serious
     - Design targets tighter than the rows (linearity 0.5% of span, OTA gain 76 dB, stage-1
       noise 32 uVrms) and R2 to R5.
     - Not built yet: the model's SNDR with its term-by-term breakdown is listed as pending.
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
     - Not built yet: the model is a later part, and the lag measurement is listed as pending
       with it.
   * - S4
     - The drawn VCO would be judged only in the configuration of kind models, which has no DRC or
       LVS check, so a layout with a spacing error could pass every row.
     - moderate
     - The drawn VCO core gets a configuration of kind analog of its own, holding the extracted
       VCO rows, and the whole-modulator benches take the same extracted netlist.
     - Not built yet: the layout is a later part and is listed as pending.
