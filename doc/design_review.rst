Design review
=============

The plan of the channel was reviewed before any design work, and each finding changed the plan. The
table keeps each finding with its failing case, the fix, and the test or run that covers it. Where no
test covers a finding yet, the column names the build step and the open row of ``signoff/pending``
that will.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pump state machine went from RECHARGE to IDLE unconditionally and sampled the comparator only
       in IDLE, so a steady high input pumped on every third cycle. Full scale fell to about 167 nA and
       200 nA read 16.7 % low.
     - high
     - The edge that ends RECHARGE samples the comparator and goes straight to PUMP, so overload pumps at
       ``f_CK / 2``.
     - The logic part is covered by the ``logic`` bench on ``aru_logic`` with the decision held high: exactly
       one pump per two cycles and a recharge after every pump at every corner (rows ``logic_pump_rate`` and
       ``logic_recharge``, ``doc/logic.rst``, sign-off run on commit 73f5310), and the planted fault
       ``forced_recharge_dropped``, which takes the pump state out of the flip-flop's input, must fail
       ``logic_pump_rate``. In the channel, the ``overload`` bench runs a burst of 500 nA after a reset
       and holds exactly one pump per two cycles through it and a recharge cycle after every pump up to the
       end of the recovery, at every corner (rows ``overload_rate`` and ``forced_recharge``, sign-off run
       on the code of commit 20a4702, start-up and overload notes). The burst of the sign-off is 5 us; the
       20 us burst of the plan was run outside CI at the three corners with the same result.
   * - R2
     - A 40 uS ``gm1`` from 1 uA per input device needs a gm/ID of 40, above the weak-inversion limit. With
       the real 18 to 21 the input sits 6 to 7 mV off ``VINTREF`` during a 200 nA ramp, and the conversion
       error at 200 nA is 1.1 to 1.7 %.
     - high
     - Every transconductance comes from the gm/ID table of its corner. ``C_int`` is 2 pF, ``C_c`` about
       0.2 pF, and ``eps`` is budgeted at 0.3 % at 200 nA.
     - The gm/ID tables of every corner exist (``doc/gmid.rst``), with the lookup held to a direct operating
       point at each corner in ``tests/test_gmid.py``. The integrator sizing takes every transconductance
       from them and refuses a request 0.1 % past the table at each corner (``tests/test_integrator.py``).
       It predicts ``eps`` at every corner, 0.16 to 0.25 % at 200 nA with ``C_int`` at 5.5 pF and a GBW of
       5.5 to 9 MHz (integrator notes). The ``conversion_error`` and ``inl`` rows wait for the transfer
       bench. The pump keeps every trim plate driven, so plate B holds its whole capacitance (see P1 below).
   * - R3
     - In reset the OTA is a follower into the detector, with an estimated margin of 23 to 50 degrees, and
       the loop-gain bench measured only the integrating states.
     - high
     - The reset state is a third loop-gain state at both detector capacitances, held to 60 degrees.
     - The loop-gain bench measures the reset state at both detector capacitances, and the project's row
       ``phase_margin_reset`` holds it to 60 degrees. On the extracted layout the least reset margin is 65.0
       degrees, at ``ff_cold`` with 0.5 pF (integrator notes). The margin comes from the compensation, not
       from the switch (see S2).
   * - R4
     - CI did not fit 60 minutes on two cores.
     - high
     - CI is budgeted at 100 processor-minutes, with short bench forms and whole frames in
       ``make characterise``.
     - Every bench prints its processor time and the CI run prints its total (pump, channel and start-up
       notes). The overload bench of the plan (a 20 us burst) needs 64 us of extracted channel per corner to
       recover with the 5.5 pF ``C_int``, about 14 processor-minutes each, so the sign-off runs a 5 us burst
       of the same currents and the 20 us form runs outside CI (start-up and overload notes).
   * - R5
     - At 100 nA the first pump after reset falls on a clock edge, so a few millivolts decide a 17 to 20 %
       step in the first-pump time.
     - medium
     - The start-up bench releases ``RSTN`` half a period after a ``CK`` edge with an input that puts the
       crossing in mid-period.
     - The ``startup`` bench releases ``RSTN`` with a rising edge and sets the input so that the crossing
       falls half a period after a decision at each corner's ``C_int`` (193 nA at tt). Its first pump is
       held to the prediction by the row ``first_pump_prediction`` and to a hand calculation in
       ``tests/test_startup.py``, and a planted fault that times the pump from the deciding edge must fail
       that test. On the extracted channel the first pump came one period after the prediction at every
       corner (3.2 to 3.8 %), because the OTA's systematic offset puts ``OUT`` 2.2 mV low at the release.
       With the crossing 28.5 periods out, such a slip costs 3.4 % instead of the 17 to 20 % of this
       finding (sign-off run on the code of commit 20a4702, start-up and overload notes).
   * - R6
     - The slew prediction was held against a case in which nothing slews.
     - medium
     - The follower slew is measured on a 0.3 V ``VINTREF`` step with ``RSTN`` low.
     - The ``startup`` bench steps ``VINTREF`` by 0.3 V with ``RSTN`` low and measures the slope of ``OUT``
       between 20 % and 80 % of the step. The sizing predicts it from a large-signal model of the follower,
       because ``I_2 / (C_out + C_det + C_c)`` was 20 % high against the schematic (finding C1 below). The
       row ``slew_prediction`` is met at 9.1 to 11.4 % (sign-off run on the code of commit 20a4702, start-up
       and overload notes).
   * - R7
     - A dummy dropped from the top or bottom row of the capacitor ring leaves every row ending in a dummy
       and moves no centroid.
     - medium
     - The symmetry check requires a dummy on every perimeter site and compares the dummy count with the
       generator's placement.
     - The layout symmetry check (``aruslope.layout.symmetry``) reads every built GDS in ``make check``. Its
       unit tests drop a dummy from the top row of a ring, and the planted fault ``dummy_dropped`` does the
       same in the pump generator, which the check catches in every sign-off run.
   * - R8
     - Three 320 us frames cannot check a noise prediction within 20 %, and the stamp quantization is as
       large as the analog noise.
     - medium
     - ``OUT`` is sampled at every clock edge under trnoise, and the prediction includes the quantization.
     - Not covered yet. The noise bench (build step 3), stretch rows ``noise`` and ``noise_prediction``.
   * - R9
     - The settling requirement was set on the whole residue, of which a constant part is only a gain
       error.
     - medium
     - The part of the residue that changes with the pump rate is limited to 0.05 % of the packet.
     - The integrator sizing predicts the residue of the previous packet when the next one starts at full
       rate, and refuses a design above 0.05 %. For the default specification it is 0.002 % at ``ss_hot``
       (integrator notes). The ``inl`` row waits for the transfer bench.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With 0.15 nA of leakage at ``IN`` a 320 us zero-input frame holds at most one pump, so ``R0`` is 0.
       The reference frame then reads 4.85 nA and ``g`` is 1.032, and 200 nA converts to 194.0 nA, 3 %
       low. Dividing by the 4.7 nA reference multiplies an unmeasured offset by 43 at 200 nA. This was
       worked by hand from the plan's calibration formulas.
     - high
     - The offset must be measured, not bounded: ``R0`` comes from the continuous counter over consecutive
       zero-input frames, long enough (5 to 10 ms) to resolve about 10 pA. The transfer bench runs a case
       with 0.15 nA at ``IN``.
     - ``aruslope.calibration`` measures ``R0`` over 16 zero-input frames of 320 us, and its test of the
       worked case shows 3 % low with ``R0`` = 0 and within 0.3 % with the measured offset. The transfer
       bench's leakage segment finds 0.1499 nA of the 0.15 nA, and the project's row
       ``conversion_error_leakage`` is met at 0.35, 0.73 and 0.22 % on the extracted channel (sign-off run
       on commit 25f4666, channel notes). The planted fault ``offset_assumed_zero`` reads zero whatever the
       frames hold, and the test of the worked case catches it.
   * - S2
     - ``C_int`` in series with the input capacitance loads the OTA output in every state. In the pump state
       with a 0.5 pF detector this adds about 0.48 pF to the 0.15 pF that the plan counted, and the
       margin is 48 degrees at 8.2 MHz where the plan's load gives 73 degrees. In reset, ``C_int`` stays
       across the switch (about 8 kohm at 10 MHz), so series resistance in the switch isolates nothing.
     - high
     - The integrator sizing must count ``C_int`` in series with the input capacitance on the output in all
       three states, and size ``gm2``, ``C_c`` and the current budget together for 60 degrees. The reset
       path must isolate the output by other means than switch resistance.
     - The small-signal run ``doc/review/case2_loop.sp`` (planned OTA at ss_hot, opened at its input) gives
       the two margins above. The sizing now loads the OTA with ``C_int`` in series with everything on the
       input in all three states at both detector capacitances. It trades area for current: ``C_int`` grows
       to 5.5 pF, so that a GBW near 6 MHz meets the ramp error budget, and the rppd nulling resistor puts a
       left-half-plane zero near crossover. On the extracted layout the rows ``phase_margin`` (least 67.9
       degrees) and ``phase_margin_reset`` (least 65.0 degrees) are met at every corner, with 5.6 to 5.8 uA
       in the OTA (integrator notes).

Findings from the pump design
-----------------------------

The pump was first drawn as the plan describes it, with plate A switched by the pump phase and a
cleared trim plate left floating. Simulation of that schematic found the two faults below, and the
switch scheme of ``aru_pump`` was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A cleared trim plate that floats follows plate B at each recharge edge while its recharge switch is
       still turning off, and loses charge. At tt every set bit then added 0.1 to 0.18 fC, so the LSB step
       was 25 to 45 % above its prediction, and code 16 gave less charge than code 15.
     - high
     - A cleared plate is held at ``VPUMPLO`` at all times by a switch driven from the inverted trim bit.
     - The ``trim_step_prediction`` row on the extracted layout at three corners. The schematic run at tt
       gives 1.2 % on the worst bit.
   * - P2
     - With plate A switched by the pump phase, the plate-A and pump switches open on the same edge, and
       about 0.8 fC reached ``IN`` at the end of each pump.
     - medium
     - The A plates move only at the recharge edges, while plate B is off ``IN``, so the pump phase drives
       the plate-B pump switch alone and the complement of the pump phase is not needed.
     - The ``packet_prediction`` row on the extracted layout.
   * - P3
     - ``meas integ`` on the current of the ideal virtual ground misses part of the switch-edge spikes, and a
       cap_cmim charge came out 1 to 3 % off its model value.
     - medium
     - The packet bench mirrors that current onto 1 pF and reads the charge from its voltage, which follows
       the simulator's own integration.
     - ``tests/test_packet.py`` runs the deck on an ideal stub and checks every charge within 0.001 %.
   * - P4
     - The top plate of the array must be one TopMetal1 sheet, because TopMetal1 width and space do not fit
       between two units at the 2.9 um pitch. The sheet lies over the 0.6 um Metal5 margin of every bottom
       plate, and the extraction found about 0.25 fF per unit, 11 % of the unit. With a schematic sizing the
       prediction missed the extracted packet by 10 to 12 %, and at ``ss_hot`` code 0 was already above the
       target (5.8 % error after the search).
     - high
     - The sizing adds the sheet coupling to every unit, from the unit's PCell geometry and the kit's
       extraction coefficients, and centres the trim range on the laid-out array. The schematic prediction
       is kept beside it.
     - The ``packet_prediction`` and ``packet_trimmed_corners`` rows on the extracted layout, and the hand
       calculation in ``tests/test_sizing.py``. The estimate is compared with the extraction in the pump notes.
   * - P5
     - The node between the select and drive switches of a trim bit floats in recharge. From the operating
       point it starts where leakage leaves it (0.29 V instead of about 1.2 V), so the first pump of a run
       differs from every later one, by 0.5 fC at ``ss_hot``. The bench measured code 0 on that first pump,
       and the LSB step came out 121 % off its prediction.
     - medium
     - The packet bench holds each code for two pumps and measures only the second, from the operating point
       and after every trim change.
     - The ``trim_step_prediction`` row at three corners, and the agreement of the step, search and check
       runs on the same code within 0.004 fC in the sign-off run of the pump notes.
   * - P6
     - ``IN`` ran from the pump switch to its pin on the track next to ``PUMP_EN`` for about 26 um, with
       3.8 fF between them. With the ideal virtual ground of the bench this is harmless, but in the channel
       each ``PUMP_EN`` edge would put 12 fC on the integrator input.
     - medium
     - The pin corridor of ``IN`` keeps one free track on each side. The extracted coupling to ``PUMP_EN``
       is 0.13 fF.
     - Not covered by a test. The loopgain and transfer benches with the OTA (build step 3) will see it.
   * - P7
     - With 120 nA of full scale in place of 200 nA, the sizing chose 11 pump units. The placer paired the
       unit left over with a spare site next to the centre, so the pump group sat off the centre and one
       dummy unit sat among active units, where its plates floated (an LVS mismatch) and the top plate
       sheet around it broke TM1.a.
     - high
     - The pump unit count is even, and the pump swing is lowered in 10 mV steps where no even count fits
       at 1.0 V. The layout refuses a dummy that no chain of dummies joins to the ring.
     - ``tests/test_sizing.py`` sizes five full-scale currents from 80 to 250 nA, ``tests/test_placer.py``
       finds the loose dummy of the old placement. A copy of the project with 120 nA passed drc, lvs, pex
       and the four packet rows on its extracted layout (``signoff run ... --only drc,lvs,pex,spec``,
       2026-12-20).
   * - P8
     - With 80 nA of full scale the sizing left 3.2 LSB (0.43 fC) of trim range at each end. The extracted
       packet sat 0.6 fC below the prediction, so at ``ff_cold`` code 31 stayed 1.035 % below the target. The
       offset comes from the switch charge and the wiring of plate B, and in copies at 80, 120, 200 and
       250 nA it was between 0.65 fC below and 0.28 fC above the prediction.
     - medium
     - Each end of the trim range keeps at least 0.8 fC besides its 3 LSB. A full scale too small to allow
       this with an LSB under 0.9 % (60 nA and below) is refused with a message.
     - ``tests/test_sizing.py`` checks the charge margin at five full scales and the refusal at 40 nA. The
       80 nA copy passed the four packet rows on its extracted layout after the change (``signoff run ...
       --only drc,lvs,pex,spec``, 2026-12-20).
   * - P9
     - With 120 nA of full scale the trim LSB is 0.2 fC, and bit 0 came out 24 % above its prediction at
       ``ff_cold``, in the schematic as well as on the layout. The same code measured in different slots
       of one run spread by about 0.03 fC, because ngspice's default charge tolerance (10 fC) lets the
       step control drift from one pump to the next.
     - medium
     - The packet deck sets ``chgtol`` to 0.01 aC. The same pump then repeats within 0.002 fC, at about 1.6
       times the processor time.
     - The ``trim_step_prediction`` row: 5.6 % at worst for the default specification and 8.4 % for the
       120 nA copy (``signoff run ... --only drc,lvs,pex,spec``, 2026-12-20).
   * - P10
     - The packet deck closed its charge window a fixed 40 ns after the pump opened, while the next trim
       change came 1.5 clock periods after the slot start, so above 12.5 MHz every window took in a trim
       edge. The search runs also kept the step run's code in the slots they did not set. Copies of the
       project at faster clocks missed ``trim_step_prediction`` by 94 to 254 % and ``packet_trimmed`` by up
       to 2.6 %.
     - high
     - Every time of the deck except the switch edges and the non-overlap is a fraction of the clock
       period, the window closes a tenth of a period before the trim change, and every run sets all slot
       codes. The sizing predicts the settle time of the pump from the switch conductances and refuses a
       clock or a packet that the pump cannot settle, naming the fields.
     - ``tests/test_packet_timing.py`` (times from 2 to 25 MHz, a clock 0.1 % past the limit, the settle
       time against a simulated decay, a schematic packet run at 16 MHz). Copies at 2, 16 and 25 MHz met
       the four packet rows on their extracted layouts, and at 10 MHz all 33 packet figures stayed the same
       (pump notes).
   * - P11
     - The pump reserved the space above the plate-B switches and the pin corridors by handing it to the
       router as metal of the net. The router then counted that empty space as metal that its pads could
       join. At a 2 MHz clock (92 units) a pad of plate B reached 30 nm into the landing of the top plate
       and 95 nm into the reserved space below it, which left a notch that broke M4.a.
     - medium
     - The router takes reserved space apart from metal: other nets keep out of it, but no pad counts it as
       metal to join.
     - ``tests/test_router.py`` routes to an off-grid landing above a reserved zone at five offsets, which
       fail when the zone is handed over as metal. The 2 MHz copy passed drc and lvs after the change.
   * - P12
     - With the router change of P11 alone, plate B took a new route up the edge of its zone, 300 nm from
       the gate landing of the recharge switch. The extracted coupling from ``RECH_EN`` to plate B rose from
       0.30 to 0.64 fF, the packet fell about 2 % below its prediction, and ``ff_cold`` needed code 31 at
       10 MHz. The copies at 16 and 25 MHz ran out of trim range at ``ff_cold`` (``packet_trimmed_corners``
       3.4 and 4.4 %). The packet depended on where the router happened to run plate B.
     - high
     - Plate B is wired by the generator, not the router: a strap across the switch drains, a Metal2 trunk
       on the node column between them up the middle of the zone, and a Metal3 bar to a Via3 whose Metal4
       pad lies wholly under the top plate landing.
     - The extracted ``RECH_EN`` coupling is 0.30 fF again, and the packet rows of the default design and of
       the copies at 2, 16 and 25 MHz on their extracted layouts (pump notes).
   * - P13
     - In the first comparator trial the latch outputs X and Y drove the output latch's NAND gates directly.
       The gate capacitance that each side saw depended on the last decision, and at 10 mV of overdrive the
       comparator decided the same way in every cycle.
     - high
     - Two inverters buffer X and Y into a NOR latch. Both inverter outputs are low while X and Y are
       precharged, so each side sees the same load whatever the last decision.
     - The comparator bench, whose decisions at 1 mV of overdrive must toggle in every measured cycle at every
       corner and in every sample (comparator notes).
   * - P14
     - The comparator bench's offset search read the first decision after the operating point, where the
       pair's common source starts from its DC level (0.95 V at tt) rather than the 0.64 V that a decision
       leaves. On the extracted cell the trip point moved by more than 1 mV between the two, and the
       decisions at 1 mV of overdrive stopped toggling.
     - medium
     - Every trial of the search runs two cycles and reads the second decision.
     - The comparator bench on the extracted cell at three corners and 30 samples (comparator notes).
   * - P15
     - The first layout of ``aru_comp`` (an A B B A pair row, wiring left to the router) had an extracted
       systematic offset of -7.8 to -12.4 mV, from parasitic capacitance that was not mirrored about the
       pair (the common source coupled 1.14 fF to P and 0.25 fF to Q). The offset moved 26 to 54 mV per fF of
       imbalance on P, and route orders alone gave -23 to +51 mV. At 100 nA that moves the first pump after
       a reset by several clock periods.
     - medium
     - The core is drawn mirrored: a cross-quad pair, the crossings of the axis drawn by the generator, and
       the router's half copied mirrored onto the other.
     - The comparator bench on the extracted cell, -0.18 to -0.31 mV at the three corners in the sign-off
       run on commit b804b14 (comparator notes, Layout).
   * - P16
     - The transfer bench's first runs of the whole channel stopped with ngspice's time step too small, at a
       clock edge, at every corner and with every solver and step tried, once in 10 to 100 us of simulated
       time. The node named was an OTA bias node, but the collapses came in comparator decisions a few
       millivolts from the trip point and at the start of a pump. Charge meters built from
       current-controlled sources on the supplies made them far more frequent.
     - medium
     - The supply current is integrated from the source's own current, the deck places time-step marks
       through every decision (and the start-up and overload decks through every pump start too), and a run
       whose step still collapses is run again with the next of three fixed solver settings.
     - The sign-off run on commit 25f4666 passed at all three corners on the first setting (channel notes,
       Simulation).
   * - P17
     - In the loop, the effective packet at 4.7 nA is 3.7 to 6.8 % below the packet that the packet bench
       measures into an ideal virtual ground at the same code. ``IN`` rings after each packet and stands 7.6 to
       10.8 mV above ``VINTREF`` when the pump opens, so plate B keeps 0.8 to 1.1 fC, where the sizing's
       one-pole settling predicts microvolts. The other 1.1 to 2.3 fC are not found.
     - low
     - None yet. The loss is the same from 4.7 to 200 nA, so the calibration takes it out as a gain error
       and the conversion error is met, but the row ``packet_in_loop_prediction`` is open.
     - The transfer bench on the extracted channel (channel notes, Results).

Findings from the start-up and overload benches
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The follower slew of the reset state was predicted as the lower of ``I_tail / C_c`` and
       ``I_2 / (C_out + C_det + C_c)``, 2.80 V/us at tt with 0.5 pF. The schematic gave 2.33 V/us between 20
       and 80 % of a 0.3 V step and the extracted channel 2.00 V/us (29 % off), and ``OUT`` overshot by a
       third of the step. ``D2`` must first fall to turn ``M6`` off, and on its way back it lets ``OUT``
       run ahead.
     - medium
     - The sizing integrates a large-signal model of the follower from the gm/ID tables (``aruslope.sizing.follower``)
       and reads the slope from it as the bench does: 2.25 V/us and a peak of 1.495 V at tt, where the
       schematic gave 2.33 V/us and 1.495 V.
     - The row ``slew_prediction`` and a hand calculation of the slew-limited case in ``tests/test_startup.py``.
   * - C2
     - After an overload the extracted channel took 12 to 25 % longer to recover than predicted. The
       in-loop packet is 3.5 to 7 % below its prediction (P17), which the recovery multiplies by about 2.6,
       and in the recharge cycle ``IN`` still stands about 6 mV above ``VINTREF`` from the last packet, so
       the decision sees ``OUT`` high and the pumps run on. On the schematic the same prediction holds
       within 5.4 %.
     - medium
     - None yet. Both causes are those of the in-loop packet, whose repair models the arrival of the packet.
     - The row ``overload_recovery_prediction``, open in ``signoff/pending``.

Findings from a review of the met rows
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The analog current row was met on ``AVDD`` alone, while the transfer bench fed ``IBIAS`` (1 uA) from
       an ideal current source and the references from ideal voltage sources. In the array a 3.3 V rail
       delivers all of them, and with the extracted ``AVDD`` figure (8.91 uA at ``ff_cold``) the total was
       about 10.6 uA, over the 10 uA row.
     - high
     - The bench reads every source and prints ``idd_total_ua``, the sum of ``AVDD``, ``IBIAS`` and the
       references that source current. The sizing predicts the same sum and refuses a specification that
       leaves less than 0.5 uA of the row. The comparator's inverters and output latch, nearly half of its
       charge per cycle, run from ``DVDD`` in an n-well ring of their own. The total is now 8.58, 8.32 and
       8.95 uA at tt, ``ss_hot`` and ``ff_cold`` (CI run of commit 1fe4281).
     - The row ``analog_current_total``, the row ``supply_prediction`` on the total, the tests of the sum in
       ``tests/test_transfer.py`` (a sinking reference left out in either order, a missing reference
       refused), and the planted fault ``total_without_bias``, which leaves ``IBIAS`` out of the sum.
   * - V2
     - The transfer rows run only at each corner's 0.5 pF, although the specification gives 0.1 to 0.5 pF.
       At 0.1 pF ``IN`` jumps about three times as far at each packet.
     - medium
     - The bench runs a second time at each corner with 0.1 pF on ``IN``. To make room for it, the deck
       leaves out the time-step marks after the falling edges, which cuts its time points by 22 % and its
       processor time by 8 to 16 %. At 0.1 pF the conversion error is 0.10 to 0.29 %, its case with leakage
       0.11 to 0.30 %, the INL 0.021 to 0.046 % and the total current 8.36 to 9.05 uA on the extracted
       channel (CI run of commit a46c34a, channel notes, Both detector capacitances).
     - The rows ``conversion_error_small_detector``, ``conversion_error_leakage_small_detector``,
       ``inl_small_detector`` and ``analog_current_total_small_detector``, and the test of the marks in
       ``tests/test_transfer.py``.
   * - V3
     - Under ``aru_logic`` the packet bench's trim margins do not hold, and with undecoupled references
       (1 kOhm) the trimmed packet misses its row at ``ff_cold``.
     - medium
     - The notes require decoupling and qualify the margins.
     - No bench yet.
