Design failures
===============

Each entry gives the failure as it was met, its cause and its fix. Every figure comes from the
schematic, from a ``signoff sim`` run of the block's own bench (``ota_loop``, ``noise``,
``ota_start``, ``comparator``, ``dac``, ``vco_sweep``, ``vco_supply``) or of a whole-core bench at
the corner that the entry names, made while the block was designed. Those runs are not kept; the
figures of the final design are the README's, from the clean-clone sign-off run.

OTA and integrator
------------------

PMOS input pair out of headroom
   A PMOS pair needs 1.22 V of gate-source voltage (0.77 V for lvt) at ss, -40 C. With the inputs
   at 0.9 V and a 1.7 V supply that left about 0.1 V across the tail. The pair is lvt NMOS
   (W 180 um, L 3 um), which also has about a quarter of the flicker noise of standard-Vt NMOS.

Dead state in reset
   With the reset switches closed the first cut had a second stable state with both outputs near
   0 V and the input pair off, because the 150 uA output sinks beat the 17.8 kOhm pull-up of the
   input and DAC resistors. The benches needed ``.nodeset`` to avoid it. A start-up detector now
   watches the current of the CMFB input device and, below half its normal value, pulls D1 and D2
   down through a 40 uA mirrored limit. ``ota_start`` starts from a supply ramp, from zero with
   ``uic`` and with the outputs held at 0 V, and recovers in every case.

Detector blind to a second false state
   Sensing the second-stage current missed a state at ff_hot with the outputs at 0.45 V and the
   CMFB input cut off. The detector senses the CMFB input device instead, which catches both.

Start-up too weak at ss, 125 C, 1.7 V
   A W 1 um, L 3 um pull-down gave the same 25.8 uA as the fixed load, and the noise bench landed
   in the dead state (1e6 uVrms printed). A strong switch alone slammed the outputs to the rail
   and took 1.9 us to settle. A strong switch in series with the 40 uA limit does both.

CMFB phase margin
   A 4:1 CMFB mirror into long loads put 3 to 4 pF and a 12 MHz pole on the CMFB node (33 to 45
   degrees). The load is now 75% fixed and 25% CMFB-controlled at L = 2 um, with a 2:1 mirror,
   which gives 70 to 84 degrees.

Low gain at ff_hot
   The first cut gave 67.9 dB at ff_hot, because the loads sat near triode and the 160 kOhm
   attenuator loads the output. A cascoded input pair and wider fixed loads give 79.3 dB.

Differential margin lost to the cascode
   The cascode moved the first-stage pole and the nulling zero no longer matched (50 degrees). The
   nulling resistor was lengthened from 1 to 4.5 um (63.5 degrees at ff_hot).

Output common mode 21 mV low
   The fixed load mirror ran 4% high. Its width was trimmed from 90 to 86 um.

Standard-Vt switch open at mid-rail
   A standard-Vt transmission gate measured 12.1 kOhm at 0.9 V at ss_cold. The switch uses lvt
   devices. Their leakage at 125 C (1.35 nA in the first size) was brought to 0.26 nA with longer
   channels.

Loop transient stalled at t = 0
   The bench's 1e11 H DC paths stopped the transient with 'timestep too small'. They are 1 mH in
   the transient that measures the supply current.

Loop gain read with the wrong sign
   ``ota_loop`` took the current ratio as -i_r/(1 - i_r), with i_r the current from the OTA gate
   into the summing node, and printed 83.6, 106.1 and 63.5 degrees. Double injection needs
   +i_r/(1 - i_r) there. The lines now sit in ``benches/loop_gain.ctl``, which the bench and a
   two-pole macromodel case (``tests/cases/loop_gain_macromodel.sp``) both source, and the case
   gives 66.87 degrees at 27.51 MHz against 66.87 degrees at 27.51 MHz from its transfer
   function. With the mended lines and the real DAC, bias, V-to-I and comparator on the loop,
   the first design gave 21.2, 13.9 and 18.4 degrees at tt, ss_cold and ff_hot.

Margin lost to the input pair's gate capacitance
   The lvt pair (W 180 um, L 3 um) put 2.6 pF on each summing node. Through C it loaded the
   output with about 2.5 pF, and the second pole fell near the 40 MHz crossing. The pair is now
   W 90 um, L 1.5 um, the Miller capacitor 3.6 pF and the nulling resistor L 3 um, which gives
   76.8, 61.5 and 65.7 degrees at tt, ss_cold and ff_hot with the DC gain kept (79.2 dB at
   ff_hot). A shorter second-stage device (L 1 um) also gave the margin, but only 73.8 dB at
   ff_hot. The smaller pair raises the noise estimate from 28.5 to 29.3 uVrms at tt.

Comparator latch at the operating point
   With the comparator loading the loop bench at its clock high, the operating point at ff_hot
   stopped with 'timestep too small'. The benches steer the latch to one decision with
   ``.nodeset``.

Overshoot after the calibration drive
   ``integrator_step`` shows the state 8.1, 6.1 and 8.1% beyond its held level at tt, ss_cold and
   ff_hot once the drive ends, against 2% proposed, and settled to 0.1% in 29, 37 and 26 ns. The
   excursion starts at the clamp edge, when the DAC ends move 0.6 V to VCM and the summing nodes
   swing from +22 to -28 mV differential (and 54 mV in common mode) within 3 ns, which C carries
   to the output. The loop margin sets the recovery, not the first excursion: the first design
   gave 10.6% and 140 ns at tt on the same bench. This is open.

Margin lost in the integrator reset
   ``ota_loop`` once opened the loop in conversion only. Read in every configuration of the
   integrator (commit 2111257), the reset gives 63.8, 60.5 and 51.0 degrees at tt, ss_cold and
   ff_hot and 50.4 degrees at ``fast_hot_low``, against 65.5 degrees in conversion at ff_hot. The
   closed reset switches tie each output to the opposite OTA gate, so the feedback factor is
   near one where conversion divides it by C against the gate capacitance, and the switch,
   sized like the input switch (86 um2 of channel), loads the output with its channel and the
   gate capacitance. At 30 MHz and ff_hot the OTA's own phase reads -122 degrees in reset
   against -110 in hold. Three repairs were tried, and each is left out:

   1. A reset switch of a seventh the channel area (NMOS W 24 um, L 0.3 um, PMOS W 8 um, L 0.7
      um, 590 Ohm at ss_cold) reads 58.0 degrees at ff_hot and 57.9 at ``fast_hot_low``, leaves
      0.0012% of the previous level after the 8 reset cycles, and leaves ``integrator_step``,
      ``level_edge``, ``noise`` and ``ota_start`` as they were. It moved the -0.4 FS pulse-density agreement from 1.75 to 2.92% FS at
      ss_cold and from -0.07 to 2.23% FS at ff_hot. With the summing node's 10 fF wire
      estimate moved by 0.01 fF, the old circuit reads 1.74 and 1.79 at ss_cold and the new
      one 2.87, so the change, not rounding, worsens that listed row. Its long records (261
      cycles, 200 ps step) cancel 46.7, 47.6 and 47.7 dB over every bin to fs1/32 at tt,
      ss_cold and ff_hot, against 41.1, 37.7 and 44.7 dB for the present circuit in the same
      runs, but the model on them reads 5.4 to 7.2 dB lower, against 1.1 to 2.0 dB.
   2. Miller capacitors 21% larger (W and L 33 um) read 59.8 degrees at ff_hot, but cut the
      conversion crossing from 23.9 to 20.4 MHz, moved the stage-1 response's centroid from
      0.80 to 0.90 CLK period at tt, and read the pulse-density agreement at 1.01 and 2.41% FS
      at +0.4 and -0.4 FS (worst corners), where the old circuit reads 0.40 to 0.71 and 1.74 to
      1.79 under the perturbation above.
   3. A res_high_po resistor in series with each present reset switch (1p41, L 4 um, about
      1.2 kOhm) reads 55.8 and 55.5 degrees at ff_hot and ``fast_hot_low``, but leaves 0.11% of
      the previous level at ss_cold after the 8 reset cycles, a level error above its 0.1%
      design target (0.45% with L 5.3 um).

   The pulse-density and alignment figures come from ``signoff sim`` of ``dc_pos``, ``dc_neg``
   and ``stage2_lag`` at the three corners (first two repairs), the long records from
   ``long_record`` at the three corners (first repair), each on the tree of 2111257 with the
   change, the residuals from a scratch deck that resets a held level, and the margins from
   ``ota_loop``. ``ota_phase_margin`` stays listed with 51.0 degrees at ff_hot, and the planted
   fault that halves the Miller capacitors, which that row was to catch, stands listed with it.

Comparator, DAC and bias
------------------------

Comparator memory offset
   SR latch gates driven straight from the StrongARM outputs loaded them differently with the
   latch state, which moved the trip point to about -5.5 mV with history, so an alternating
   +-1 mV input never toggled Q. Inverter buffers on both outputs now feed a NOR latch, and the
   nominal offset is 0.0006 mV.

DAC switch overlap
   The non-overlap feedback was taken from the predriver, so the clamp gate crossed 10% before the
   old PMOS gate reached 90% (``bbm_gap_ps`` = -92.8 at tt). Each phase now senses its own PMOS
   gate through a high-threshold inverter (+225 ps at tt).

Rdac copy in the DAC bench
   A res_high_po of W 1 um and L 88 um measured 29 kOhm at tt because the contact heads add to the
   body. L = 97 um gives 32 kOhm.

Slow DAC bench
   A 2 ps step took 7 minutes of CPU time. A 20 ps step gives the same figures in about 50 s.

Calibration level edge charge
   At the end of the calibration drive the far end of Rdac stayed near the reference for about
   1 ns after the VREFP PMOS switch turned off, lifted by the gate feedthrough of the 56u switch,
   until the 2 kOhm clamp closed and settled. That charge reached the summing node with the
   level's sign, so ``edge_pct`` in ``level_edge`` read +0.40 at tt, +0.82 at ss_cold and +0.28 at
   ff_hot. The switch gate pull-ups and their predrivers are now about three times stronger, so
   the switch turns off and its feedback sense trips sooner, and the clamp TG and its drivers are
   eight times larger. ``edge_pct`` is +0.001 at tt and +0.03 at ff_hot, but still +0.25 at
   ss_cold, where the slow logic leaves the node floating longer. The ss_cold case is open.

Clamp alone too slow
   Making only the clamp TG and its drivers four and eight times larger moved ``edge_pct`` at tt
   from +0.40 to +0.29 and +0.25 (``level_edge`` deck, outside signoff), because most of the charge
   flowed while the node floated before the clamp closed. The faster switch turn-off above was
   needed as well.

Slow level bench
   ``level_edge`` makes four levels of 480 to 580 ns each and takes about 95 s of CPU time at each
   corner. A maximum step of 200 ps is needed, because 300 ps to 1 ns moved ``edge_pct`` by
   +0.03 at tt.

V-to-I and VCO
--------------

Level restorer stuck at ff_hot
   At 1.9 to 2.0 V with a low ring current (ring rail near 0.75 V) ring P's output stopped,
   because the 0.5/0.15 NMOS pull-downs lost to the PMOS latch. The pull-downs are 2 um wide and
   the latch PMOS 1.5 um long.

LVT ring too low
   An lvt ring settled its own rail at 0.44 V at ff_hot, too low to drive the restorer. The ring
   uses standard-Vt devices, whose rail reaches 1.24 V at ss_cold and leaves 0.46 V for the PMOS
   current sources at 1.7 V.

Centre frequency following the threshold
   With a fixed I0 the ring's centre was 15.0 MHz at ss_cold, 18.0 at tt and 22.5 at ff_hot,
   because the rail that a given current needs follows the PMOS threshold, and at ss_cold ring P
   stopped at -1.8 units. I0 now adds a part that tracks that rail: a PMOS replica of a ring
   pull-up, gate at VSS and fed 1 uA, gives a voltage that an NMOS (W 1 um, L 8 um) turns into a
   square-law current. The centre is 20.2 to 21.4 MHz at all three corners.

Replica stack taller than the supply
   An NMOS diode over a PMOS diode needed 1.5 to 1.9 V, more than 1.7 V allows. The ring rail
   follows one PMOS threshold, so a single PMOS replica serves.

Vgs over R does not track
   A Vgs/R reference moved less than 1% over the corners, because res_high_po moves with the
   threshold (+9.4% and -8.7%). The tracking part is a square-law current instead.

Per-ring bow
   Each ring alone bows 1.0 to 1.7% of span, because its rail rises about 12% over the tail
   current range and frequency against current compresses. The bow is even-order and cancels in
   fP - fN (0.004 to 0.014% of span), which is what the recombination reads. It is not fixed.

Bench measures that kept old values
   ``let`` vectors made inside a loop vanished at the next transient, and a failed measure kept its
   old value. The linearity deck keeps results in ``set`` variables and zeroes each measure first.
   A ``meas ... when`` result line also parsed as a printed figure, twice, so the deck uses the
   ``trig at=0`` form, whose result line does not.

Trim out of range at the crossings
   At ss, 125 C, 1.7 V with res and cap high the trim search ran out at code 127, about 4.6%
   short, and at ff, -40 C, 1.9 V with res and cap low it needed code 13. With r = (75 + code)/139
   the 127 codes span r by 2.7 to 1, but the fixed 75 units put most of that span above the
   codes needed. The trim is now r = (48 + code)/86 with units of W 0.5 um and L 2 um, which
   spans 3.0 to 1 between codes 8 and 119 and moves r by at most 2.1% a code. The ``vco_code``
   bench reads code 17.7 at ff, -40 C and 95.1 at ss, 125 C.

Ring centres apart under mismatch
   At ss, 125 C, 1.7 V one mismatch sample put the two ring centres at 15.3 and 19.3 MHz, because
   each ring subtracts r times the 20 uA common current of one input from that of the other through
   separate weak-inversion mirrors, and a few percent of mismatch there is 15 to 20% of I0. The
   V-to-I's tail is now 15 uA a side, the trim units are four times larger in gate area, and the
   NMOS subtraction mirror is W 8 um, L 4 um.

Centre frequency against temperature at the crossings
   The square-law current on a standard-Vt replica held the centre at tt, ss_cold and ff_hot
   (20.2 to 21.5 MHz in ``vco_code``), but not at the crossings: 27.2 MHz at ff, -40 C, 1.9 V
   and 17.2 MHz at ss, 125 C, 1.7 V, where ring P reached 40.7 MHz at +1.875 units. That current
   fell to 0.2 times from -40 to 125 C while the ring needs about 0.78 times, and it was lower
   at ss than at ff (0.9 times), while the ring needs 1.16 times more current at ss, about half
   of it for the MIM cap corner. A larger fixed part with a smaller tracking part fixed the
   temperature but left 18.4 MHz at ss_cold against 22.0 MHz at ff, -40 C. The replica and its
   square-law NMOS are now lvt devices, whose thresholds move more over process, so the
   tracking current is 1.4 to 1.7 times higher at ss than at ff. I0 is 7.8 uA from IBP plus 1.5
   times that current.

Restorer duty cycle
   The latch restorer set RP on node 1's rising edge and reset it on node 2's, which comes 0.6
   of a period later and then waits about 7 ns for the weak PMOS. The extracted core's RP was
   high 74% of the time at tt and 19.8 MHz, so near the top of the range the low phase fell
   under the 12.5 ns of the 80 MHz quantizer and edges were lost. Comparing node 1 with the
   mean of nodes 2 and 5 is no cure, because that crossing is itself 44% high, and a PMOS pair
   with half devices on nodes 2 and 5 follows the lower of the two and gave 53%. Each restorer
   is now a comparator of node 1 against node 5 alone (lvt PMOS inputs of W 2 um, a 7.5 uA tail
   from MBD, mirrors to a push-pull output), whose own crossing is 52 to 54% high, and the slower
   mirror edge pulls RP toward half at the top of the range. The extracted core gives 46.4 to
   51.4% on RP and RN from -1.9 to +1.9 units at tt, ss_cold, ff_hot, ss at 125 C and ff at
   -40 C, with every phase at least 14.1 ns, for 19 uA more supply current at tt. These figures
   come from a scratch deck of the VCO and V-to-I alone on the layout of commit 21b1c87, outside
   the project's benches; ``linearity`` in CI reads the shortest phase on the whole path.

Gain against supply at slow and hot
   With the code kept, the calibration bench read +1.06% of stage-2 gain at 1.9 V at ss, 125 C,
   1.7 V with res and cap high, against the +-0.8% of ``vco_gain_supply``. A scratch deck of the
   V-to-I and the schematic rings at that corner and code 103 split the 0.89% rise of ring P's
   gain from 1.7 to 1.9 V into the V-to-I's difference current (+0.44%), the trim mirrors' ratio r
   (+0.43%) and the ring itself at a given rail current (+0.02%). The output units of the mirror
   see VDDA less the rail while the input diode sees only its own gate voltage, so the
   drain-induced barrier lowering of the L 2 um units raised r with VDDA. Longer or wider units
   left 0.45% or more of the two parts in a DC deck, because a larger diode voltage costs the
   V-to-I what the mirror gains. Every trim switch, the diode's always-on copy included, is now L
   1 um instead of 0.15 um. The copy's source sits one VSG below VDDA, so its drop falls as VDDA
   rises and the diode's own Vds follows the outputs'. In the same deck r then holds to 0.01% from
   1.7 to 1.9 V and the gain rises by 0.36%. What is left is the V-to-I's, whose tail mirror and
   output conductance both follow VDDA. With the drawn core, the calibration bench now reads
   +0.48% at slow_hot (at 1.9 V) and -0.61, +0.24 and -0.33% at tt, ss_cold and ff_hot. Of the
   -0.61% at tt, -0.29% is the kept code's own count error, which the supply row also carries.

Whole core and benches
----------------------

Simulation time of the whole core
   The first whole-core transient ran at about 3 ns of circuit time per CPU second, with 23 ms of
   matrix load for each accepted point and 6.6 Newton iterations per point. KLU instead of the
   default sparse solver cut the factor time from 12 to 4.6 s in a 400 ns test. A trim trial
   simulates both levels in one transient, the calibration bench runs on the feedback and ring
   path without the quantizer and divider (about three times faster a trial), and a trial's level
   sequence was cut from 94 to 68 CLK cycles.

Ring frequency error from a coarse step
   With a 1 ns step limit, single ring periods scattered by +-1.5% around their mean, which is
   numerical and not physical: with 50 ps they agree to 0.004%. A 200 ps limit leaves about
   0.05%, at 60% of the CPU time of 100 ps. The conversion first ran at the same limit, because
   phase error in the rings accumulates into the recombined mean. A later whole-core conversion
   at code 0 and tt read that 64-cycle DC mean at -0.32, -0.57 and -0.73% FS with 200, 300 and
   500 ps, while the conversion unit, the pulse density and the supply current agreed to 0.01%.
   The DC mean depends on the rings' phase at the record's ends, so it moves by a few tenths of
   a percent with any change of the step. The conversion and start-up now run at 500 ps, and
   the DC figures carry that spread against their +-2% FS limit; the trim trials stay at 200 ps.

Temperature changed inside a session
   ``option temp`` inside one ngspice session gave C_A - C_B = 9673 at 7 C against 12449 from a
   deck loaded at 7 C (27 C: 12298). The drift runs load the deck again at each temperature.

Conversion step that does not follow R*C
   The first calibration bench read the conversion's step from the state's slope inside DAC
   periods, and got 0.358, 0.385 and 0.394 V at ss_cold, tt and ff_hot against levels of 0.322,
   0.379 and 0.462 V. The slope was read on the ringing of the underdamped loop at the window's
   ends. The step is replaced by a regression of each fs2 interval's state change on the DAC
   drive of the last 16 intervals, over a conversion record (``measure.conversion_unit``),
   which sees the DAC's whole response. On the first design it gave 0.3932 V at tt against a
   level of 0.3788 V (-3.65%), as the review had found.

Calibration level above the conversion unit
   With the recompensated OTA the level was 0.3884 V and the unit 0.3874 V at tt (+0.26%, a
   scratch run on the calibration path at code 63). A level of 16 drive cycles less the level of
   8 gave 0.3870 V, so the drive itself matched conversion within 0.1% and the level carried an
   edge charge of its own, +1.4 mV. Without the clamp cycle it was +1.3%. The charge is the one
   that the DAC's far-end node passes through Rdac while it floats between the reference switch
   and the clamp, and the DAC entry above gives its fix.

Level B carried part of level A
   Each trim trial makes level A, resets the integrator and makes level B in one transient. The
   reset switch discharges C with a time constant of about 12 ns at ss_cold, and a reset of 2
   CLK cycles left about 2 mV of level A in level B, which read the level 0.35% high (0.3179
   against 0.3167 V at ss_cold, code 81). The reset before each level now lasts 8 CLK cycles,
   and the calibration logic must give it at least as long.

Conversion unit against the input level
   Records at -0.25, 0 and +0.25 FS at ss_cold (code 81, calibration path) gave units of
   0.31541, 0.31590 and 0.31621 V, so the unit moves by about +-0.13% over that range. A held
   level made with 16 drive cycles less 8 gave 0.31588 V, the unit at zero input. The
   calibration bench compares the level with the unit of a record at +0.25 FS. Not resolved.

CI over its time bound
   The clean-clone CI of 96dd53d took 93 minutes against a bound of 75. Its benches are those of
   af2e4a0, whose bench runs took 41237 s of CPU time, 27000 s of it in whole-core runs. A whole-core transient costs about 170 s of CPU
   time for each microsecond of circuit time: 4076 equations, 7 accepted points a nanosecond and
   4.5 Newton iterations a point, 75% of it in device evaluation. Gear integration, device bypass,
   trtol and reltol saved nothing, and a trim trial took 218, 190 and 181 s at 200, 300 and
   500 ps. The search now counts each ring's part of C_A - C_B and crosses the rings over c and
   c + 1, so a right prediction closes in three trials instead of four, and the conversion and
   start-up run at 500 ps (above).

DC mean moved negative
   In the CI run of e5b6ceb the 64-cycle DC mean read -1.30, -1.05 and -2.60% FS at +0.4 FS and
   -0.52, -1.38 and -1.41% FS at -0.4 FS at tt, ss_cold and ff_hot, against -0.57, -0.81, -0.57
   and -0.11, -0.11, -0.27 in the CI run of af2e4a0, so ``dc_pos`` missed its +-2% FS limit at
   ff_hot. CI's own machine ran 5681223, whose netlists are the same, and read -3.49% FS for
   ``dc_neg`` at ss_cold, so the figure moved by 2% FS with rounding alone. Scratch runs with
   and without the DAC current filter had first been taken to blame the filter, but they differed
   by no more than that.

Ring edges lost by the quantizer
   A scratch conversion at ff_hot (+0.4 FS, code 33, the CI netlists of e5b6ceb) read -2.60% FS,
   as in CI. Regressing the state change of each fs2 interval on the DAC drive with a constant
   gives the input as the first stage sees it, 0.31977 DAC units against 0.32, and recombining
   with the simulated state in place of stage 2 gives -0.21% FS, so the error was in stage 2. Its
   count rose by 0.07 to 0.14 per fs1 cycle and state unit, against 0.375. The restorer at each
   ring's output is a latch set by node 1 rising and reset by node 2 rising, 0.6 of a period
   later, through a PMOS of W 0.42 um and L 1.5 um that adds about 7 ns, so RP stayed high for
   66, 74 and 81% of its period at 8.1, 19.8 and 30.7 MHz (extracted core, tt, VCO with V-to-I
   alone). Its low phase fell to 6.3 ns against the 12.5 ns CLK, and the DFF and XOR missed 13%
   of ring P's edges in a 14-cycle conversion at tt (8.2 ns shortest low phase, against 11.6 ns
   with the schematic VCO, whose restorer nets carry less wiring). The calibration counts rising
   edges on the analog waveform, so no row saw it. The linearity bench now prints the shortest
   phase of either ring, held to one CLK period by ``ring_phase_shortest``, and read 4.34 ns at
   -1.875 units and 12.0 ns at the centre with ``signoff sim`` at tt. The restorer is now a
   comparator (Restorer duty cycle, above), and the same split of the ff_hot record on commit
   21b1c87 counts 0.3726 per unit with 0.64 counts rms of residual phase. ``signoff sim`` of the
   DC benches on that commit read -0.81, -1.22 and -1.22% FS at +0.4 FS and -0.27, +0.50 and
   -0.60% FS at -0.4 FS at tt, ss_cold and ff_hot, and -0.81, -1.05 and -0.89% FS on the three
   mismatch samples. Stage 2 fits best one to two CLK periods behind the state, and an ideal
   run with stage 2 delayed by two periods spreads the 64-cycle mean to +-0.9% FS, against
   +-0.5% without the delay; the recombination does not align the streams for that lag yet.
   The long records were rerun on the comparator (Stage-2 cancellation in the long records).

Retiming flop free at start-up
   At ff, -40 C, 1.9 V with res and cap low, mismatch sample 4 of the calibration bench found its
   operating point only through ngspice's transient op, at every transient, and took 2746 s
   (crossings runs of 348f517). With each retiming flop's output held low in turn, ``op``-only
   decks converged only for the ``dfxtp_1`` that retimes CAL_R: with CLK low at t = 0 its slave
   latch can hold either state, and either is a valid operating point. That flop is now a
   ``dfrtp_1`` cleared by INT_RSTB, because CAL_R is low whenever INT_RST is high. Sample 4 then
   took 234 s with no transient op (crossings runs of 623e63c). The DAC's edge charge at ss_cold
   rose from +0.12 to +0.26% of a level (``level_edge``), and the calibration's level against the
   conversion unit there from +0.03 to +0.19% (CI runs of bec65d8 and 623e63c), inside the
   project's +-0.3% row. Clearing the drive and direction flops as well raised the edge charge at
   tt to +0.12%, and an NMOS that pulled CALR low during INT_RST left seeds 1 and 2 on the
   transient op.

DC mean against the record's cut
   To shorten CI, a ``dc_pos`` run at tt on commit 6d4b278, with the bench edited to warm up for
   2 fs1 periods and record 65 (in place of 4 and 67) read +0.52% FS, against -0.73% FS in the CI
   run of 1ce37e2, with the same code 55. Only the cut of the record moved, 16 CLK periods
   earlier at its start and 32 at its end, so the mean follows the state at the record's ends, as the
   ideal run with stage 2 two periods late predicts. The record is back at 4 and 67 periods, so
   the DC figures stay comparable with the earlier runs, and the cause stays open until the
   recombination aligns the streams for stage 2's lag. The same run read
   ``xor_missed_edges = 0``: every crossing of either ring's output in the record shows in its
   XOR stream (rows ``stage2_edges_pos`` and ``stage2_edges_neg``).

Sine amplitude against the search's history
   The ``sine`` row read +0.30% FS in the CI run of 1ce37e2 and +1.68% FS in that of 846f669,
   with the same netlists and the same kept code 55; the searches differed only in their earlier
   trials (four trials before, three now, the first over 20 cycles). Each transient starts from
   an operating point that ngspice begins from the last solution, and the stage-2 flops have no
   reset, so the conversion may start from another state of the flops and rings; with the
   streams not aligned for stage 2's lag, the recombined output keeps a part of that start. Not
   tested. The same CI run showed the sine bench printing a conversion unit of 0.277 V with 9.3
   mV of residual: the regression takes the input as a constant, which a sine is not. No row read
   it; the bench now takes the unit from DC records only and gives the sine's peak state in the
   calibration level's unit.

Stage-2 cancellation in the long records
   ``make long-record`` on commit 348f517 (261 fs1 cycles at +0.4 FS, extracted VCO core) found
   stage 2 cancelling 25.6, 18.3 and 25.1 dB of stage 1's in-band error at tt, ss_cold and
   ff_hot, against 50.7 dB from the ideal model on the same record. The best-fit coefficient
   moved it by at most 0.02 dB, so the stage-2 gain is right and the residual is in time: the
   ideal model with the XOR streams one and two CLK periods late gives 37.0 and 30.5 dB (scratch
   runs). The recombination now aligns y1 for the stage-1 response and the lag (README,
   Recombination). On the tree of commit 4bb2e94, at a 200 ps step, the same records cancel
   49.1, 43.4 and 51.2 dB in one bin and 45.8, 42.4 and 39.8 dB over every bin to fs1/32. What is
   left at ss_cold and ff_hot is in quadrature, the lag being 4 ns from the alignment's there
   (Stage-2 lag that moves with temperature, above).

Model against the long records
   The model on each long record's length and parameters reads 39.0, 39.0 and 40.8 dB over
   every bin to fs1/32, 6.8 and 3.4 dB below the transistors at tt and ss_cold and 1.0 dB above
   at ff_hot. With the tt parameters, the rings' starting phases alone move the model's figure
   from 34.8 to 39.5 dB, and 3.5 or 10 ps of clock jitter does not raise it (scratch runs of
   ``model_record`` with other phases and seeds). Over five bins of 261 cycles the figure sits on
   stage 2's own quantization tones, which the ideal rings make and the transistors' records
   show less, so the model is missing whatever breaks up those tones on the transistors. Not
   found yet; a longer record of both would tell a tone from a floor.

Stage-2 lag that moves with temperature
   ``stage2_lag`` (commit 8dfa7ec) reads the mean delay from the state to the ring phase as
   31.8, 28.1 and 36.9 ns at tt, ss_cold and ff_hot, 30.6 to 32.6 ns on the five mismatch
   samples at tt, and 26.8 ns (fast_cold) to 39.9 ns (slow_hot) at the crossings. A fixed
   alignment holds only 3.1 ns either side, so the CI corners already miss by 4.4 ns. Scratch
   decks with probes split the lag at tt into the attenuator (2.3 ns), the trim mirrors' PMOS
   diode nodes (14.4 ns on IINP, 17.8 ns on IINN, each node carrying about 436 unit gates), the
   subtracted NMOS mirror (about 7 ns of node delay, half of which each ring sees), the tail
   node and ring (3.5 and 6.4 ns) and the restorer (4.2 and 4.6 ns). From fast_cold to slow_hot
   the diode nodes move 5.8 ns, the tail node and ring 4.0 ns and the attenuator 1.3 ns. Three
   changes were tried on the merged extraction with the lag sequence rerun at fast_cold, tt and
   slow_hot: mirror units of L 1 um in place of 2 um with the NMOS mirror at W 2 um, L 2 um
   (18.9, 22.9 and 29.1 ns, 10.2 ns apart), the diode current doubled by a common-mode sink on
   each side (20.9, 24.9 and 31.2 ns), and both (15.3, 18.4 and 23.3 ns, 8.0 ns apart). None
   holds 6.2 ns, the first halves the unit area that sets the trim's matching, and the second
   costs about 86 uA, so no circuit was changed. The tail node and ring still move about 5 ns
   once the mirrors are fast, so a lag that holds the alignment's window needs the mirror bias
   to follow temperature as well as faster mirrors. ``stage2_lag_alignment`` and the DC
   alignment rows stay listed with these figures.

Ring cubic from the conversion record
   The model bench first fitted each ring's centre and cubic to its edges in the calibration's
   conversion record, with the state delayed by the measured lag. At tt that gave square and
   cubic terms of 0.015 and 0.050 for ring P and -0.075 and 0.059 for ring N, and the model read
   65.8 dB with the nonlinearity alone, against 0.014% of span from ``linearity``. The path from
   the state to the ring is a low-pass and not a pure delay, and the fit loaded the dynamic error
   of every DAC edge into the polynomial. The bench now fits the cubic to five held states (-1.875
   to +1.875 units, the linearity sweep's own sequence), which gave -0.028 and 0.0002 for both
   rings and 80.0 dB with the nonlinearity alone (``signoff sim model`` at tt on the tree of commit c107a59).

Pulse density at -0.4 FS
   ``dc_neg`` on the tree of commit e7a5450 read the y2P - y2N density 1.74 and 1.71% FS further
   from zero than the model's at tt and ss_cold (-0.01% FS at ff_hot), while ``dc_pos`` agreed
   within 0.43% FS at every corner. The model's own 64-cycle density moves by up to 0.7% FS with
   where its window starts (warm-ups of 4 to 12 fs1 periods at tt parameters, scratch runs of
   ``model.dc_density``), and its 64- and 1024-period means differ by up to 0.8% FS, because a
   first-order loop with a DC input carries slow limit cycles in its state. A 64-cycle window
   therefore holds the model and the transistors apart by about the width of the +-0.5% FS row
   even where both are right. The bench compares the transistors' window with the model's
   1024-period mean; taking the model over the transistors' own window and start was not tried.

Linearity sweep window
   The first sweep measured over 250 ns, which holds a single rising edge of a ring at 5.9 MHz
   at -1.875 units, and stopped. The sweep window is 36 CLK cycles, enough for two rising edges
   down to 4.5 MHz.

VCO layout
----------

Dummy units counted as devices
   The first trim array tied every node of a dummy unit to VDDA except its mirror gate, which is
   the row's poly (IINP or IINN). LVS dropped the dummy switches, whose terminals were all on
   VDDA, but kept one merged mirror device on each row gate with its source and drain on VDDA, so
   the layout had two PMOS more than the schematic. Every node of a dummy is now tied to the row
   gate through local interconnect and a poly contact, so both of its devices are shorted on one
   net and dropped.

Trim unit resized under the layout
   The schematic's unit went from L 1 um to L 2 um, the diode from 139 to 86 units and the fixed
   part from 75 to 48 units while the array was drawn, and LVS then read W 69.5 um against 43 um
   for the diode. The script reads every size and unit count from ``build/xschem/fanmash_vco.spice``,
   and ``make layout`` redraws when that netlist changes.

Finger width off the grid
   ``MBD`` (W 10 um) split into three fingers gave 3.333 um, which is not on the 5 nm grid, and
   Tcl's integer division made it three fingers of 3 um, so LVS read W 9 um. A device is now split
   into the fewest fingers of at most 4 um whose width falls on the grid (four of 2.5 um here).

Well taps too far apart
   With a tap ring only around each 170 um wide array, Magic's full rules flagged 696 places of
   p-diffusion more than 15 um from an n-tap (LU.3). A well tap column now follows every eight
   array columns, mirrored about the centre, broken where the row gates cross it. The top row's
   tap then sat 0.05 um from the ring (diff/tap.3), and the ring was moved out by 0.4 um.

Estimated wire loads in the schematic
   The schematic held 22 ideal wire capacitors (``Cw*``), which ``signoff run`` refuses in LVS.
   They were removed once the core was drawn, because the extracted netlist carries the real
   wiring, and the layout is now compared with the schematic's own netlist.

Low-threshold devices drawn as standard ones
   When the replica diode ``MRD`` and ``MX`` became ``pfet_01v8_lvt`` and ``nfet_01v8_lvt``, LVS
   found one standard device of each kind too many. The script now reads the model from the
   netlist and paints an lvt gate for such a device. ``MRD`` also grew from 1 um to 2.6 um of
   diffusion, which put it 0.1 um from its fixed well ring (diff/tap.3, psd.10b). The ring now
   follows the device.

Sweep stopped by the bench time limit
   On the extracted netlist a ``vco_sweep`` point took 8 to 10 min of CPU time, and both runs were
   stopped at signoff's default of 30 minutes after three of the nine points. The bench now
   runs on the merged extraction described below and keeps the default limit.

Ring at half its frequency after extraction
   The extracted core ran at 9.1 MHz at tt against 19.6 MHz from the schematic, with the same
   supply current. Each ring node carried 55 to 73 fF of wiring, against the schematic's 2 fF
   estimate and about 27 fF of MIM load, because its tracks ran out to a spine beyond the array
   edge, 60 um past the last ring stage, and neighbouring nodes, which switch in opposite
   directions, were coupled by 10 to 13 fF on tracks 0.3 um apart. The ring nodes' spines now
   stand beside the ring, 2 um apart, and each ring node's track has a free track beside it. That
   brings the wiring down to 25 to 40 fF and the coupling of neighbours to 7 to 9 fF, which is
   still more than the schematic assumes.

Ring nodes routed through the channels
   Even with the spines beside the ring, each ring node carried 25 to 40 fF, 7 to 9 fF of it to
   a neighbouring node, because the ring PMOS and NMOS sat in different rows and every node ran
   through two channels and a metal4 spine. Each stage is now drawn as its PMOS over its NMOS,
   with both drains on one metal1 bar that runs on to the next stage's gates and up a via stack
   to the stage's MIM over the PMOS. Node 1 returns to the first stage on metal3 over the NMOS,
   and node 2 reaches its restorer device on metal2 under the first stage, so no neighbouring
   nodes run side by side. A ring node now carries 9.8 to 13.1 fF, of which 1.4 to 1.6 fF goes
   to each neighbour. Both rings stand in the row between the tail sources and the tail
   mirrors, so their restorer devices reach the latch through one channel.

Load capacitors too close to their via stacks
   The first compact ring put each MIM 0.96 um from the metal3 of its own node's via stack, and
   both decks flagged it (capm.11 in Magic, 1.34 um, and capm.2b_a in KLayout, 1.2 um from the
   bottom plate). The capacitors now start 1.0 um above the PMOS, with the plate 0.3 um below
   them.

Mirror fingers in different model bins
   The diode ``MBD`` (W 10 um) was drawn as four fingers of 2.5 um and each tail source ``MI0``
   (W 7.8 um) as two fingers of 3.9 um, which fall in different model bins. The extracted ring
   ran at 16.07 MHz at tt, against 18.10 MHz from the same netlist with both devices as single
   fingers. ``MI0`` now takes the finger width of ``MBD`` (three fingers of 2.6 um). The
   schematic's unfingered devices still fall in another bin, so the extracted core has about 5%
   more gain per unit for its centre frequency than the schematic.

Load capacitors sized for the drawn wiring
   With the compact ring and single-finger mirrors, the extracted core still ran 7% below the
   schematic at tt with MIMs of 3.7 um (18.10 MHz against 19.56 MHz). Extracted runs with MIMs
   of 2.8 um and 3.1 um gave 19.45 and 18.71 MHz, and 9.79 and 9.43 MHz per unit. The MIMs are
   now 2.97 um square in both the schematic and the layout, and the extracted core runs at
   19.04 MHz with 9.58 MHz per unit, against 19.56 MHz and 9.33 MHz per unit from the schematic
   with the former MIMs. The schematic itself now runs at 21.66 MHz.

Restorer too slow at ss_cold
   With the compact rings in the bottom row, ring N stopped in ``vco_sweep`` at ss_cold at its
   two fastest points (about 28 and 30 MHz) while ring P reached 30.2 MHz and the schematic
   33.6 MHz. The restorer nets QA and QB of each ring ran on adjacent channel tracks and metal4
   spines 0.8 um apart and coupled by 13 to 14 fF, and ring N's nets carried about 7 fF more
   wiring than ring P's. The rings moved up next to the latch, each restorer net (QA, QB, R
   and DX) now has a free track after it, and a trim input's spine stands between two restorer
   spines, which brings the coupling of QA and QB down to 4 to 6 fF.

Extracted netlist too slow to simulate
   Magic's flat netlist held about 2,850 MOS, 976 of them shorted dummies, because every trim
   unit and finger is a device of its own. ``layout/extract.tcl`` extracts capacitance only and
   writes parallel devices as one with ``m`` (``ext2spice merge conservative``), and
   ``layout/merged.py`` drops the shorted dummies and writes the schematic's port order. It
   also gives every merged device ``mult`` equal to its ``m``, because the kit scales mismatch
   with ``mult`` and not with ``m``, as the schematic's devices do. Coupling under 0.5 fF
   between two signal nets is moved to VSS at both ends, which keeps every net's load and made
   ngspice about a quarter faster with the same frequencies. The netlist holds 155 devices and
   all of Magic's capacitance, and a ``vco_sweep`` at tt takes 147 s in ngspice against 104 s
   on the schematic.

Capacitor order that changed between builds
   Two clean clones of one circuit (the CI runs of 623e63c and 698f493) read ``agreement_pos`` at
   ss_cold as +0.43 and -0.72% FS, the DC records' alignment error at ff_hot as +0.265 and +0.245
   CLK periods at +0.4 FS and +0.45 and +0.33 at -0.4 FS, and the model's SNDR at ff_hot as 75.85
   and 75.92 dB. The CI run of 2aedd18 had read the -0.4 FS alignment inside +-0.25 at every
   corner where that of e3adc76 read -0.48 at ss_cold. Their merged VCO extractions held the same
   devices and the same 618 capacitors, but Magic had written the capacitors in another order,
   which numbered the matrix differently, and a whole-core record diverges from such a change
   within a few fs1 cycles. ``layout/merged.py`` now writes the capacitors sorted by their nets,
   so that every build simulates one netlist. The spread between the two clones is the part of
   each whole-core figure that rounding alone moves, and it is larger than the margin of
   ``agreement_pos`` at ss_cold.

V-to-I layout
-------------

Estimated wire loads in the V-to-I schematic
   The schematic held five ideal wire capacitors (``CwAP``, ``CwAN``, ``CwSP``, ``CwSN`` and
   ``CwNB``), which LVS refuses. They were removed from the schematic once the V-to-I was drawn,
   and ``spice/fanmash_vtoi_wires.spice`` adds them back to the netlist that the whole-core
   benches simulate, because those benches still run the V-to-I's schematic (next note). The
   planted wire-load fault raised ``CwAP`` and ``CwAN`` to 3 pF in the schematic, which no longer
   holds them, so it now raises the stage-2
   estimates on the V-to-I outputs (``cw_ioutp``, ``cw_ioutn``) to 5 pF, with which
   ``stage2_lag`` at tt read 62.1 ns (``lag_error_ns`` +29.6) in a patched copy. Those two
   estimates stay, because the wire between the V-to-I and the VCO core belongs to neither
   layout.

Flop flipped inside one time step
   With the V-to-I's merged extraction in the whole core, ``signoff sim`` of ``dc_neg`` at
   ss_cold on 61ca95d missed 3 ring crossings in its XOR stream against the +-2 of
   ``stage2_edges_neg``, and the same run on 070b0e5 (the circuit of 623e63c with the V-to-I
   extracted) missed 1, while the V-to-I's schematic with its wire loads missed none on the same
   tree. Both runs of 070b0e5 kept code 87. A rerun of the extracted record with the flops' nodes
   saved put the lost crossing on ring P at 4.854 us, at a state of -0.05 V and far from the
   record's peak. RP swung from 0 to 1.76 V, its shortest phase was 18.4 ns, and the crossing came
   1.6 ns before a CLK edge, so neither the ring nor the flop's aperture was at fault. The first
   flop's Q still fell 0.26 ns after RP with CLK low. In the single 500 ps time step that carried
   RP through half the supply, the slave node of the kit's ``dfxtp_1`` went from 1.69 to 0.12 V
   while its transmission gate was off, and in the steps before it the flop's clock nodes rang by
   50 mV from step to step, as the trapezoidal rule does with long steps. No flop can do this,
   and the same record at the 200 ps step limit of the long records missed no crossing on either
   ring, with every change of Q 0.33 to 0.48 ns after a CLK edge. The miss is therefore the
   simulator's, at the 500 ps step limit of the conversion records (``COARSE_STEP``), and the
   extraction only moved where the steps fell. The run of 61ca95d used the same limit and was not
   rerun. A 200 ps limit costs about 45% more CPU time in every whole-core run and has not been
   adopted, so ``stage2_edges_pos`` and ``stage2_edges_neg`` can still count a crossing that the
   simulator lost.

Attenuator chains coupled by their interleaving
   With the V-to-I extracted, ``stage2_lag`` on 070b0e5 read 33.1, 30.8 and 39.7 ns at tt,
   ss_cold and ff_hot, against 30.9, 28.6 and 37.8 ns with its schematic in the CI run of
   623e63c. An AC deck of the V-to-I alone, with its outputs held at VDDA - 0.75 V, gives a delay
   from the input to the output difference of 5.71, 6.83 and 4.77 ns on the extraction against
   3.76, 4.69 and 2.98 ns on the schematic with its wire loads, and 3.73 ns at tt on the
   extraction with every capacitor removed. At tt, dropping the 1.1 fF couplings between
   neighbouring P and N attenuator units takes off 1.16 ns, the units' capacitance to VSS
   0.50 ns, and every capacitor on AP, AN, SP and SN 0.30 ns. The P and N units alternate in one
   row, so each chain node sees the other chain's opposite swing, which doubles the differential
   load along the chain. The longer lag also moves the +0.4 FS record at ss_cold, whose
   model-to-rings density difference (``agreement_pos``) reads -0.69% FS against +-0.5 with the
   extraction and +0.44% FS with the schematic. With the extraction, ``ota_loop`` at ff, 125 C,
   1.9 V with res and cap high found no operating point (``make crossings`` on ead35c4 with
   070b0e5 merged), where the schematic's converges. The whole-core benches therefore keep the
   V-to-I's schematic with its wire loads, and the drawn row is judged on the extraction in
   ``signoff/vco.toml``. Separate or shielded attenuator chains, or a lower-resistance
   attenuator, would shorten the lag, and neither has been drawn.

Dummy stubs too close in a channel
   The first layout had each dummy's source reach its channel by a stub like any other terminal.
   The pair row's right dummy and the tail row's right dummy then dropped VSS stubs into the same
   channel 0.37 um apart, and Magic's full rules flagged metal2 at 0.05 um (met2.2) and via2 at
   0.09 um (via2.2). A dummy's source is now strapped on metal1 to the tap ring of its row.

Integrator step
---------------

Overshoot after the calibration drive
   The state overshot its held level by 10.3% at ff, 125 C, 1.9 V with res and cap high
   (``integrator_step``), against the project's 10%, while the loop had 80.5 degrees of margin.
   During the drive the summing nodes sit 18.8 mV apart, the lag that the OTA needs to ramp its
   output. The DAC current then stops within 1 ns, faster than the loop follows, so the output
   stage keeps driving current through C and drains the summing nodes' own capacitance. They
   swung to -26.8 mV, and the state's excess over the held level (28.9 mV) is that swing carried
   through C. The Rcal switches open at the same edge and step the summing nodes' common mode by
   -90 mV, which adds about 2 points (8.2% with Rcal opened one cycle later). A 330 fF MIM cap
   from each Rdac, three quarters of the way to the summing node, to VSS now gives the DAC current
   a time constant of about 2 ns.

Filter cap left charged by a weak clamp
   With the filter cap at the middle of Rdac, the held level at ss_cold rose by 1.1% and
   ``level_edge`` read 1.33% at ss_cold. The clamp TG's standard-Vt NMOS is near threshold at VCM
   with 1.7 V and -40 C, and the pair measured about 41 kOhm, so the cap was still 25 mV off VCM
   when the clamp opened. The same weak clamp left 0.15 to 0.25% of edge charge in the level at
   every 1.7 V corner before the cap was added. The clamp NMOS is now lvt (W 16 um, L 0.18 um),
   and the cap sits next to the summing node, where it holds a quarter of the voltage and passes
   only a quarter of what is left into the summing node. An lvt clamp PMOS as well (W 32 um,
   L 0.35 um) gave an edge part of -0.082% at ff_hot, against -0.067% with the standard PMOS,
   so the PMOS stays standard.

Operating point lost with the lvt clamp
   With the lvt clamp NMOS at L 0.15 um, the operating point of ``noise`` at ff_hot and
   fast_cold and of ``ota_loop`` at ff, 125 C, 1.9 V with res and cap high no longer converged
   (NaN from the first iterations, then gmin, source stepping and the transient op all failed).
   The same decks converged when run without signoff's start-up file, so the solution is fragile
   rather than absent, and ``noise`` at ff, 125 C, 1.9 V with res and cap high already failed this
   way before any change. L 0.18 um converges in both decks. A ``.nodeset`` on the DAC's phase
   logic in those benches would remove the fragility.
