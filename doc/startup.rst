Start-up and overload
=====================

With ``RSTN`` low the reset switch of ``aru_integrator`` is closed across ``C_int``, the OTA works as a
follower that holds ``OUT`` and ``IN`` at ``VINTREF``, and ``aru_logic`` holds the recharge switches closed
and the pump open. When ``RSTN`` is released the switch opens and the input current ramps ``OUT`` up at
``I / C_int``. The comparator sees ``OUT`` pass ``VINTTH`` on the next rising ``CK`` edge, and the logic
starts the first pump on the falling edge half a period later. From then on the channel pumps at the rate
of its input.

Under a current above full scale the logic pumps on every second cycle, a forced recharge cycle after
every pump, and the charge that the pumps cannot return collects on ``C_int``. Once the current drops
below full scale the pumps keep coming on every second cycle until that charge is returned, and then
regular pumping at the new current resumes. The time this takes is the recovery time.

Two benches show both behaviours on the extracted ``aru_channel``: ``startup`` and ``overload``. Both are
commands (``aruslope.benches.startup`` and ``aruslope.benches.overload``) that render their deck for the corner that
signoff names, like the transfer bench, because the trim code differs per corner and so does the input of
the start-up.

First pump after reset
----------------------

We choose the input so that ``OUT`` crosses ``VINTTH`` half a period after a rising ``CK`` edge, as far as
possible from the two decisions around it (finding R5). ``RSTN`` is released together with a rising edge,
which is also half a period after the falling edge on which the logic samples, so the flip-flop's clear is
lifted half a period before its next clock. ``OUT`` starts at ``VINTREF`` plus the reset step, the half of
the reset switch's channel charge that lands on ``C_int``, and must rise by

.. math::

   \Delta V = V_\mathrm{INTTH} - V_\mathrm{INTREF} - V_\mathrm{step}

The largest current of the specification would cover this in ``x = C_int \Delta V f_CK / I_max`` periods.
The sizing takes ``N``, the smallest whole number of periods with ``N + 0.5 >= x``, and sets the input to
``I = C_int \Delta V f_CK / (N + 0.5)``, so the input never exceeds the specification's largest current.
The decision on rising edge ``N + 1`` is the first high one, and

.. math::

   t_\mathrm{first} = (N + 1.5) / f_\mathrm{CK} + t_\mathrm{latency}

with the clock-to-``PUMP`` latency of the logic notes. After the first pump the channel must pump at the
rate of its input. The bench counts the pumps up to the second reset and requires at least 8 after the
first, a mean interval within 20 % of ``Q_loop f_CK / I`` periods (with the in-loop packet of the netlist
kind that ran), no two pumps closer than two periods, no gap longer than twice that interval and a period,
and every ``PUMP`` pulse over within one and a half periods. This is ``starts``.

Worked corner (tt)
^^^^^^^^^^^^^^^^^^

``C_int`` is 5.518 pF, and the reset step is 0.21 mV, so ``\Delta V`` = 99.79 mV and ``x`` = 27.53 at
200 nA. ``N`` is 28, and the input is ``5.518 pF * 99.79 mV * 10 MHz / 28.5`` = 193.2 nA. The first pump
is predicted at ``29.5 * 100 ns + 1.15 ns`` = 2951.1 ns after the release, and the pumps after it every
``50.13 fC * 10 MHz / 193.2 nA`` = 2.59 periods on average.

Follower slew
-------------

With ``RSTN`` low the bench steps ``VINTREF`` by 0.3 V in 0.5 ns and measures the mean slope of ``OUT``
between 20 % and 80 % of the step (finding R6). A first estimate is the lower of ``I_tail / C_c`` and
``M7``'s current into ``OUT`` and ``C_c``, ``I_2 / (C_out + C_det + C_c)``, which at tt with 0.5 pF gives
``3 uA / (0.156 + 0.5 + 0.416) pF`` = 2.80 V/us. A schematic run at tt measured 2.33 V/us, because the
OTA does not slew at once. ``D2`` sits at the rest voltage of ``M6``'s gate (about 0.64 V) when the step
comes, and the first stage must first pull it down with ``I_tail`` before ``M6`` lets go of ``OUT``. On
the way back ``D2`` rises again before ``M6`` takes over, and while it rises ``C_c`` draws less current
from ``OUT``, so ``OUT`` speeds up and overshoots by about a third of the step.

The sizing therefore integrates a large-signal model of the follower (``aruslope.sizing.follower``). It keeps
three states: ``OUT`` with everything that the reset switch joins to it, the voltage across ``C_c``, and
``D2``. The pair steers its tail current as ``tanh`` of the input difference with the corner's gm/ID, the
mirror passes ``M1``'s current to ``D2``, ``R_z`` joins ``C_c`` to ``D2``, and ``M6`` and ``M7`` take their
currents from the gm/ID tables at the node voltages. The model is solved from the rest point for the
bench's step, and the slope between 20 % and 80 % is read from it as the bench reads it. At tt with
0.5 pF it gives 2.25 V/us and a peak of 1.495 V, where the schematic run gave 2.33 V/us and 1.495 V.
With a 5 pF detector the dead time of ``D2`` is short against the slew, and the model is within 5 % of
``I_2 / (C_out + C_det + C_c)`` (``tests/test_startup.py``).

Overload
--------

The overload bench releases ``RSTN`` with a rising edge into a burst of 2.5 times the specification's
largest current (500 nA) and drops the input to half the largest current (100 nA) after it. The rows ask
for exactly one pump per two cycles from the first pump to the end of the burst, a recharge cycle after
every pump up to the end of the overload, and the recovery time against its prediction. The recovery ends
at the first cycle after the burst in which the logic is free to pump and the decision is low, timed where
that pump would have risen (two periods after the last pump of the train).

The sizing predicts the overload cycle by cycle (``aruslope.sizing.overload.pump_cycles``). Each rising edge
decides on the charge that has left ``IN`` since the release, less the packets returned, against
``C_int (V_INTTH - V_INTREF)``, the next falling edge starts a pump if the decision is high and the cycle
before was no pump, and a decision during a pump cycle is ignored. The packet is the packet at the
predicted code, raised by the ramp error at the slope between pumps that the current sets, so
``Q (1 + eps I / I_max)``. With packets of the schematic's prediction the same model gives the schematic's
recovery.

The burst of the sign-off is 50 periods (5 us at 10 MHz), not the 20 us of the plan. A 20 us burst at
500 nA leaves about 5 pC on the 5.5 pF ``C_int``, which takes 31 to 43 us to return at 100 nA, so a run is
64 us of extracted channel per corner. Its three corners took 1002 to 1148 s of processor time each (run
below, with other simulations on the machine), about 54 processor-minutes, where a whole CI run took 75 to
81 processor-minutes before these benches (channel notes) against its budget of 100. The 20 us form is run
outside CI with the bench parameter ``burst`` (``signoff sim signoff/channel.toml overload --at
burst=200``), and its results are below.

Worked corner (tt)
^^^^^^^^^^^^^^^^^^

The threshold charge is ``5.518 pF * 0.1 V`` = 551.8 fC and the reset step puts 1.2 fC on ``C_int`` at
the release. At 500 nA a period adds 50 fC, so edge 12 is the first above the threshold and the first
pump comes 12.5 periods plus the latency after the release, at 1251.1 ns. Edges 12 to 48 pump, 19 packets
of ``50.12 fC * (1 + 0.00197 * 2.5)`` = 50.37 fC. At the end of the burst ``C_int`` holds
``2500 + 1.2 - 19 * 50.37`` = 1544 fC, 992 fC above the threshold. At 100 nA a period adds 10 fC and
every second period takes 50.17 fC, a net 15.09 fC a period, so the charge falls below the threshold after
about 66 periods: the model finds edge 116 free, and the recovery is ``(116.5 - 50) * 100 ns + 1.15 ns``
= 6.65 us.

Benches
-------

.. list-table:: Start-up run (default specification, tt)
   :header-rows: 1

   * - time
     - event
   * - 0 to 100 ns
     - supplies, references, bias and the input rise together
   * - 1050 ns
     - ``RSTN`` released with a rising ``CK`` edge
   * - 7425 ns
     - ``RSTN`` low again, a quarter period after a falling edge
   * - 8175 ns
     - ``VINTREF`` steps from 1.1 V to 1.4 V, a quarter period after a rising edge
   * - 8775 ns
     - end of the run

The start-up part lasts 1.2 times the predicted first pump and nine predicted intervals, and the settling
after the second reset and after the step twice the time in which the follower model settles within 2 %
of the step.

.. list-table:: Overload run (default specification, tt)
   :header-rows: 1

   * - time
     - event
   * - 1050 ns
     - ``RSTN`` released with a rising ``CK`` edge, and the burst of 500 nA starts
   * - 6050 ns
     - the burst ends, and 100 nA leaves ``IN`` from then on
   * - 16750 ns
     - end of the run: 1.3 times the predicted recovery and four intervals at 100 nA after the burst

Both benches print their figures, the number of ngspice runs and their processor time. The overload
bench also measures the effective packet under overload from the charge balance between the first and
last pump of the train (as the transfer bench does for each segment), the highest ``OUT`` that a decision
sees, read 0.3 ns before each rising edge, and the readings of the counters on the frame that holds the
burst and on the next one, both in both counter modes from the readout model.

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - bench
     - meaning
   * - ``starts``
     - startup
     - 1 when no pump comes in reset, a first pump follows the release, and the pumps after it are regular
   * - ``first_pump_pred_dev_pct``
     - startup
     - time from the release to the first ``PUMP`` edge (both at half supply) against its prediction
   * - ``slew_pred_dev_pct``
     - startup
     - slope of ``OUT`` between 20 % and 80 % of the ``VINTREF`` step against the follower model
   * - ``missed_recharges``
     - overload
     - pumps up to the end of the overload whose next cycle is not a recharge cycle, read at that cycle's
       rising ``CK`` edge as the logic bench reads it
   * - ``pumps_per_two_cycles``
     - overload
     - pumps per two periods from the cycle of the first pump to the end of the burst, over an even number
       of cycles
   * - ``recovery_pred_dev_pct``
     - overload
     - recovery time against its prediction

Results
-------

The figures below are from the sign-off run of the code of commit 20a4702 (``signoff run
signoff/channel.toml -j 5``), on the extracted channel. Every run passed on the first solver setting. The
processor times were taken with other simulations on the machine.

.. list-table:: Start-up bench on the extracted channel
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ``ss_hot``
     - ``ff_cold``
   * - input (nA)
     -
     - 193.2
     - 198.7
     - 194.2
   * - first pump after the release (ns)
     -
     - 3051.1
     - 3251.6
     - 2750.8
   * - predicted (ns)
     -
     - 2951.1
     - 3151.7
     - 2650.8
   * - ``first_pump_pred_dev_pct``
     - 20
     - 3.39
     - 3.17
     - 3.77
   * - pumps up to the second reset
     -
     - 14
     - 14
     - 16
   * - ``starts``
     - at least 1
     - 1
     - 1
     - 1
   * - slope of ``OUT`` (V/us)
     -
     - 2.00
     - 2.04
     - 2.01
   * - predicted (V/us)
     -
     - 2.25
     - 2.25
     - 2.27
   * - ``slew_pred_dev_pct``
     - 20
     - 11.1
     - 9.1
     - 11.4
   * - processor time (s)
     -
     - 115.7
     - 109.2
     - 123.8

.. list-table:: Overload bench on the extracted channel (5 us burst)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ``ss_hot``
     - ``ff_cold``
   * - ``pumps_per_two_cycles``
     - exactly 1
     - 1
     - 1
     - 1
   * - ``missed_recharges``
     - 0
     - 0
     - 0
     - 0
   * - first pump after the release (ns)
     -
     - 1251.1
     - 1351.6
     - 1150.8
   * - recovery (us)
     -
     - 8.05
     - 7.35
     - 8.55
   * - predicted (us)
     -
     - 6.65
     - 6.55
     - 6.85
   * - ``recovery_pred_dev_pct``
     - 20
     - 21.0
     - 12.2
     - 24.8
   * - effective packet under overload (fC)
     -
     - 47.53
     - 48.43
     - 46.66
   * - highest ``OUT`` at a decision (V), predicted
     -
     - 1.394, 1.380
     - 1.367, 1.356
     - 1.426, 1.401
   * - counters on the burst's frame and the next (nA)
     -
     - 250, 250
     - 250, 250
     - 250, 250
   * - processor time (s)
     -
     - 277.1
     - 240.7
     - 296.1

The channel starts from reset and pumps regularly after it, pumps exactly once per two cycles under the
burst with a recharge cycle after every pump, and recovers at every corner. The rows ``starts``,
``first_pump_prediction``, ``slew_prediction``, ``forced_recharge`` and ``overload_rate`` are met. The
recovery is 12 to 25 % longer than predicted and misses the 20 % row at tt and ``ff_cold``, so
``overload_recovery_prediction`` stays open in ``signoff/pending``.

The first pump comes one period after the prediction at every corner, and on the schematic too. At tt
``OUT`` reads 0.1 mV below ``VINTTH`` at rising edge 29, where the prediction puts it 1.7 mV above. In
reset the follower holds ``IN`` and ``OUT`` 2.2 mV below ``VINTREF`` (the OTA's systematic offset), so the
ramp starts that much lower. A crossing in mid-period leaves 1.75 mV either way at this ramp, and with 28
periods to the crossing a slip of one period is 3.4 % of the first-pump time.

After the first pump the channel pumps in runs on every second cycle with a gap of five cycles between
runs, not in a 2, 3, 2, 3 pattern. At the decision of each recharge cycle ``IN`` still stands about 6 mV
above ``VINTREF`` from the last packet (8.6 mV above its rest at tt), and ``OUT`` with it, so the decision
goes high while the charge on ``C_int`` is already below the threshold, and the run ends only once that
deficit has grown past the disturbance. The mean interval at tt is 2.45 periods against 2.59 predicted,
which is the in-loop packet being 5.6 % below its prediction (channel notes).

The slope of the extracted channel is 9 to 11 % below the model. The model counts 0.15 pF on ``OUT`` for
the comparator and the wiring. On the schematic, which has no wiring, the same model is within 3.5 to
4.9 % (below).

Under overload the effective packet is within 0.5 % of the in-loop packet that the transfer bench measures
at 4.7 nA (47.31 fC at tt), and ``OUT`` rises to 1.39 V at most, so the burst leaves the OTA in its range
and no charge is lost. The counters read full scale (the target packet on every second cycle, 250 nA) on
the frame of the burst and on the next one. The recovery is longer than predicted for two reasons. The
in-loop packet is 3.5 to 6.7 % below the prediction of the sizing (finding P17), which the recovery
multiplies by about 2.6 through the charge left at the end of the burst and the net rate after it, and the
decisions of the recharge cycles see ``OUT`` raised by the residue on ``IN``, so the pumps run on for a few
periods. Both belong to the arrival of the packet, which the sizing does not model yet (finding C2).

With 0.1 pF on IN
^^^^^^^^^^^^^^^^^

The locked start-up rows run at each corner's 0.5 pF, and the project's rows ``starts_small_detector``,
``first_pump_prediction_small_detector`` and ``slew_prediction_small_detector`` run the same bench at
0.1 pF. Outside CI (``signoff sim signoff/channel.toml startup --at cdet=0.1p`` on the code of commit
1a1b0ed) the channel started at every corner with the first pump 3.2 to 3.8 % after its prediction, as at
0.5 pF, and the slope was 4.03, 3.61 and 4.45 V/us at tt, ``ss_hot`` and ``ff_cold`` against 4.18, 3.83 and
4.47 V/us predicted (0.4 to 5.8 %). With the small detector the model's ``OUT`` does not overshoot.

The overload bench is not run at 0.1 pF in the sign-off, to keep CI within its time. Run once outside CI
(``signoff sim signoff/channel.toml overload --at cdet=0.1p``, same code), it pumped exactly once per two
cycles with no missed recharge at every corner, and the recovery was 7.25, 7.15 and 7.75 us against 6.65,
6.55 and 6.85 us predicted (9.0, 9.2 and 13.1 %), with an effective packet under overload of 47.99, 48.09
and 47.22 fC, about 1 % above that with 0.5 pF.

Processor time
^^^^^^^^^^^^^^

A whole ``.ci/run`` on a clean clone of commit 3fe3ca7, with an empty ``HOME`` and two cores, took 4612 s of
wall time and 142.7 processor-minutes on the machine of this work. The start-up bench took 120, 112 and
84 s at 0.5 pF and 83, 93 and 90 s at 0.1 pF (tt, ``ss_hot``, ``ff_cold``), the overload bench 206, 154 and
185 s, together 18.8 processor-minutes. The transfer bench took 1395, 1277 and 1202 s in the same run,
where the sign-off run of commit 25f4666 recorded 742, 664 and 709 s (channel notes), so this machine
simulates 1.7 to 1.9 times slower than the one that made the earlier figures. The two new benches take 29 %
of the transfer bench's time, about 10 processor-minutes on the earlier machine, where a whole CI run took
75 to 81.

Schematic and the 20 us burst
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Outside CI, ``signoff sim signoff/channel.toml startup overload --schematic`` on the code of commit 20a4702
met every row at the three corners: the first pump within 3.2 to 3.8 % (one period late, as above), the
slope within 3.5 to 4.9 % and the recovery within 0.0 to 5.4 % of the schematic's predictions.

The 20 us burst of the plan, run outside CI with ``signoff sim signoff/channel.toml overload --at burst=200``
on the same code and extracted channel, gave the same picture.

.. list-table:: Overload bench with the 20 us burst, extracted channel
   :header-rows: 1

   * - figure
     - tt
     - ``ss_hot``
     - ``ff_cold``
   * - ``pumps_per_two_cycles`` (over 186 to 188 cycles)
     - 1
     - 1
     - 1
   * - ``missed_recharges`` (of 267 to 288 pumps)
     - 0
     - 0
     - 0
   * - recovery (us), predicted
     - 36.65, 31.45
     - 34.75, 31.55
     - 38.75, 31.65
   * - ``recovery_pred_dev_pct``
     - 16.5
     - 10.1
     - 22.4
   * - effective packet under overload (fC)
     - 47.44
     - 48.37
     - 46.57
   * - highest ``OUT`` at a decision (V), predicted
     - 2.107, 2.054
     - 2.000, 1.971
     - 2.233, 2.153
   * - processor time (s)
     - 1083
     - 1002
     - 1148

