Comparator
==========

``aru_comp`` decides on every rising edge of ``CK`` whether the integrator output is above ``VINTTH``.
It is a StrongARM latch on ``AVDD``. While ``CK`` is low, four PMOS precharge the pair's drains (P, Q)
and the latch outputs (X, Y) to ``AVDD`` and the tail is off. When ``CK`` rises, the tail pulls the
pair's common source down, P and Q fall at rates set by ``INP`` and ``INM``, the cross-coupled NMOS turn
on once P and Q are a threshold below the supply, and X and Y fall together until the latch's NMOS and
PMOS balance. From there the latch regenerates the difference that the inputs built up. X and Y drive
two inverters, and the inverters set and clear a NOR latch that holds ``COMP`` through the next
precharge. ``COMP`` is high when ``INP`` is above ``INM``. The inverters and the output latch only carry the
decision to the pump logic, so they run from ``DVDD``, in an n-well of their own, and their charge per
cycle, nearly half of the comparator's, stays off the analog current.

The inverters are there for the offset. Without them, X and Y would load the output latch directly, and
the gate capacitance that each side sees would depend on the last decision. In a first trial on the
schematic this acted as an offset of more than 10 mV that always favoured the last state. With the
inverters both sides are loaded alike while X and Y are precharged, because both inverter outputs are
then low.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - function
   * - ``INP``
     - integrator output ``OUT``
   * - ``INM``
     - threshold ``VINTTH``
   * - ``CK``
     - clock; the comparator precharges while it is low and decides on its rising edge
   * - ``COMP``
     - decision, to the pump logic, held until the next decision
   * - ``AVDD``
     - supply of the pair, the latch and the precharge
   * - ``DVDD``
     - supply of the inverters and the output latch, as of the pump logic
   * - ``VSS``
     - ground

The pump logic samples ``COMP`` on the falling edge of ``CK``, so the decision must be ready within half
a clock period (see ``doc/logic.rst``).

Threshold and offset limit
--------------------------

The sizing sets ``VINTTH`` 0.1 V above ``VINTREF``. The margin keeps a zero input from pumping after a
reset, so the comparator's effective threshold must stay above the level at which ``OUT`` rests after
the reset switch opens. That level is ``VINTREF`` plus the OTA's offset plus the step that the reset
switch leaves on ``C_int`` when it opens (half its channel charge). The comparator's offset limit is
therefore

    V_os,max = (VINTTH - VINTREF) - Q_ch,rst / (2 C_int) - 3 sigma_OTA

where ``sigma_OTA`` comes from the kit's mismatch figures for the OTA's PMOS pair and its NMOS mirror,
the latter referred to the input by the ratio of their gm/ID. For the default specification this is
100 mV - 0.32 mV - 3 x 4.25 mV = 86.9 mV. The bench prints the offset as a share of this limit
(``offset_limit_pct``), so the row holds for any specification that the tool sizes.

Sizing
------

The pair is the only part sized for offset. The kit draws a threshold shift with sigma
``A_VT / sqrt(m W L)`` (7 mV um for ``sg13_hv_nmos``) and a current factor shift with sigma
``A_beta / sqrt(m W L)`` (0.5 % um), both per instance, and width and length shifts of 3 nm per instance
whatever its ``m``. The input-referred offset sigma of the pair is

    sigma_os^2 = 2 [ A_VT^2 / (m W L) + (A_beta^2 / (m W L) + (dW / W)^2 + (dL / L)^2) / (gm/ID)^2 ]
                 + 2 sigma_VT,latch^2 / A_latch^2

with gm/ID of the pair at ``VGS = VINTTH`` and its source at ground, where the decision starts, and the
latch NMOS referred through the gain ``A_latch = (gm/ID) V_drop``, the pair's current difference turned
into a voltage over the drop of P and Q before the latch turns on. The sizing widens the pair, two units a
side, in 0.1 um steps until ``sigma_os`` is a fifth of the offset limit. At that ratio the chance that one
of the 30 Monte Carlo samples lies outside the limit is below 1e-4. For the default specification the
smallest pair already meets it: 2 x 0.5 um / 0.5 um a side, with sigma 16.2 mV against 17.4 mV.

Predictions
-----------

Each prediction is taken from the gm/ID tables of its corner and is of exactly what the bench measures.

Decision time
   From ``CK`` at half supply to ``COMP`` at half supply, for an input 1 mV past the trip point. P, Q,
   X and Y first fall together until X and Y reach the latch's balance level ``V_M``, where its NMOS
   (source at the pair's saturation edge) and PMOS carry equal current. The charge to remove per side is
   ``C_P (VDD - V_P,end) + C_X (VDD - V_M)``, and the pair's current ``I_1`` ramps up with the clock
   edge from the moment ``CK`` passes the tail's threshold. The input has by then moved a charge
   ``gm_1 x 1 mV x Q / I_1``, which is the starting difference ``dV_0`` on X and Y. The latch regenerates
   it with ``tau = C_X / (gm_n + gm_p)`` at the balance until X passes the buffer's threshold ``V_B``:
   ``t_regen = tau ln(2 (V_M - V_B) / dV_0)``. The buffer and the output latch are gate delays
   ``C V / (2 I_eff)`` (see ``doc/logic.rst``). ``COMP`` falls one NOR delay after ``YB`` rises, and rises
   after ``COMPB`` has fallen, so the rising decision is the slower one and is the one predicted.

Kickback
   The charge that ``INP`` delivers into the pair's gate in a decision, from the precharged state to the
   decided one. The gate charge is integrated along two paths in the tables, ``cgs + cgsol`` while the
   source falls from its precharged level to the level it takes in the decision, then ``cgd + cgdol``
   while the drain falls from ``AVDD`` to the source. The precharged source is found by charging the
   common source node through the pair, in subthreshold, over the half period that ``CK`` is low.

Supply current
   The mean ``AVDD`` current when the decision changes at every cycle, from the charge per cycle: both
   pair drains and the winning latch output swing over the supply, the losing output dips to the balance
   level, the common source is charged to its precharged level, the latch PMOS and both buffers conduct
   through while the latch regenerates, and the two latch outputs rise in turn.

Worked corner (tt, 3.3 V, 27 C)
-------------------------------

Every inner node carries 5 fF of wiring, and the ``INP`` line 0.55 fF to the pair's drains, as the first
extraction of ``aru_comp`` gave (4.9 to 8.6 fF on the inner nodes). The first sizing had assumed 1 fF and
no line coupling, which predicted the decision 46 % and the kickback 34 % short of the extracted cell.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - pair, a side
     - 2 x 0.5 um / 0.5 um, gm/ID 3.38 1/V at the start of a decision
   * - node capacitance P, X, common source, buffer output, ``COMP``
     - 6.24, 9.48, 6.97, 8.09, 23.18 fF (``COMP`` holds the logic's input)
   * - pair current ``I_1``, end of P, balance ``V_M``
     - 35.6 uA, 0.43 V, 1.68 V
   * - common fall, regeneration (``dV_0`` 7.8 mV), buffer, output rise
     - 0.983, 0.373, 0.217, 0.730 ns
   * - decision time (rising ``COMP``; falling 1.81 ns)
     - 2.30 ns
   * - precharged common source, kickback
     - 0.64 V, 3.94 fC
   * - charge per cycle: pair drains, latch output, dip, common source, latch and buffer through-current,
       buffer, output latch
     - 41.2, 31.3, 15.4, 4.5, 21.6 and 15.9, 26.7, 54.0 fC
   * - supply current
     - 2.11 uA

The bench
---------

The ``comparator`` bench drives ``aru_comp`` with ``VINTTH`` on ``INM`` and the logic's input
capacitance on ``COMP``. Its first part finds the trip point by a binary search of 14 short transients in
one ngspice run, so that a Monte Carlo sample keeps its mismatch through the search. Each trial holds
``INP`` at a fixed difference and reads ``COMP`` before the falling edge. The search spans twice the
offset limit either way, and a trip point at the end of the span is refused. The post script replays
every decision of the search and refuses a run in which the deck and the replay disagree.

The second part runs eight cycles with ``INP`` at the trip point plus and minus 1 mV in turn, so that
``COMP`` toggles at every decision, and measures the last six. Two charge meters (current-controlled
sources into 1 pF) integrate the current of the ``INP`` source and of each supply. The bench prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``offset_mv``, ``offset_limit_pct``
     - trip point, and its magnitude as a share of the offset limit
   * - ``offset_sigma_ratio``
     - trip point over the predicted sigma; its spread over the samples is held to 0.8 to 1.2
   * - ``decision_ns``, ``decision_half_period_pct``, ``decision_pred_dev_pct``
     - slowest decision, as a share of half the clock period, and against the prediction
   * - ``kickback_fc``, ``kickback_pred_dev_pct``
     - mean charge from ``INP`` per decision, and against the prediction
   * - ``idd_comp_ua``, ``idd_pred_dev_pct``
     - mean ``AVDD`` current, and against the prediction
   * - ``idd_comp_dvdd_ua``, ``idd_dvdd_pred_dev_pct``
     - mean ``DVDD`` current, and against the prediction
   * - ``cpu_seconds``
     - processor time of the run

Results
-------

The sign-off run on commit b804b14 (``signoff run signoff/channel.toml``, extracted ``aru_comp`` as drawn
mirrored, see Layout):

.. list-table::
   :header-rows: 1

   * - corner
     - offset
     - decision (predicted)
     - kickback (predicted)
     - ``AVDD`` current (predicted)
     - processor time
   * - tt
     - -0.22 mV
     - 2.42 ns (2.30 ns, 5.3 %)
     - 3.80 fC (3.94 fC, 3.4 %)
     - 3.03 uA (2.11 uA, 43.9 %)
     - 18 s
   * - ss_hot
     - -0.31 mV
     - 3.39 ns (3.14 ns, 7.7 %)
     - 3.43 fC (3.56 fC, 3.6 %)
     - 2.53 uA (1.82 uA, 39.0 %)
     - 19 s
   * - ff_cold
     - -0.18 mV
     - 1.81 ns (1.76 ns, 2.4 %)
     - 4.19 fC (4.33 fC, 3.4 %)
     - 3.67 uA (2.43 uA, 50.9 %)
     - 19 s

The 30 Monte Carlo samples at tt in the same run gave offsets from -26.2 to 17.7 mV, with a mean of 1.6 mV
and a sigma of 10.2 mV. The largest is 30 % of the 86.9 mV limit, so the row ``comparator_offset`` is met.
The spread is 0.63 of the predicted sigma, outside the band of 0.8 to 1.2, where the schematic with the same
seeds gave 0.995, and the first layout (A B B A pair, commit 73f5310) 0.79.

Thirty samples give a sigma to about 13 % (one standard error), so the first layout's extracted deck was
also run outside sign-off with seeds 31 to 84, which gave 12.1 mV, and with seeds 31 to 50 and mismatch in
the pair alone, which gave 14.3 mV on the extracted cell and 16.8 mV on the schematic. A 10 mV shift on the
gate of one of its four pair units moved the trip point by 5.0 mV, so the pair maps one to one. The
threshold shifts that seeds 1 to 30 draw for the four pair units of the first layout (read back from
ngspice) differ from side to side with a sigma of 13.5 mV, against 14.0 mV expected, and the offsets of the
same samples spread 12.8 mV. The pair's thresholds therefore carry nearly all of the spread, and the
prediction's other terms are too large, chiefly its latch term (6.7 mV). That term refers the latch NMOS
through the pair's gain up to the drop of P and Q, while the pair goes on integrating as X and Y fall, and
longer on the extracted cell with its wiring. The mirrored layout's 10.2 mV was not taken apart this way.
``comparator_offset_prediction`` stays in ``signoff/pending``.

The decision at 1 mV of overdrive is 2.4 ns at tt, 5 % of the 50 ns that the logic leaves it. The offset
search first read the first decision after the operating point, where the common source starts from its DC
level of 0.95 V instead of the 0.64 V that a decision leaves. On the first layout, with its asymmetric
coupling, this moved the trip point by more than 1 mV, and the decisions at 1 mV of overdrive did not toggle.
Every trial now runs two cycles and reads the second decision.

Crossing corners
----------------

The comparator deck of the sign-off run was run once outside CI at the six crossing corners of the plan, on
the extracted cell of commit b804b14, with the crossing's models, temperature and supply in place of tt's.
Every decision at 1 mV of overdrive toggled. The predictions exist only at the sign-off corners, so only
the measured figures are given.

.. list-table::
   :header-rows: 1

   * - crossing
     - offset
     - decision
     - ``AVDD`` current
   * - slow and cold (ss, 2.97 V, -20 C)
     - -0.22 mV
     - 2.62 ns
     - 2.43 uA
   * - fast and hot at low supply (ff, 2.97 V, 85 C)
     - -0.41 mV
     - 2.43 ns
     - 2.80 uA
   * - slow transistors, fast passives (ss, 3.3 V, 27 C)
     - -0.20 mV
     - 2.93 ns
     - 2.88 uA
   * - fast transistors, slow passives (ff, 3.3 V, 27 C)
     - -0.27 mV
     - 2.05 ns
     - 3.20 uA
   * - skewed sf (3.3 V, 27 C)
     - -0.18 mV
     - 2.52 ns
     - 3.02 uA
   * - skewed fs (3.3 V, 27 C)
     - -0.31 mV
     - 2.36 ns
     - 3.03 uA

Four of these runs (fast and hot, fast with slow passives, and both skews) took more than ten minutes of
processor time each, where a run at a sign-off corner takes under 20 s. We have not found which part of the
deck slows them down.

Analog current
--------------

The sign-off run on commit b804b14 measured the OTA's supply current in the loop-gain bench (recharge
state) and the comparator's in its own bench, both on the extracted cells. What is left of the 10 uA
analog row goes to the channel's wiring and the margin; the bias branch is inside the OTA's figure.

.. list-table::
   :header-rows: 1

   * - corner
     - OTA and bias
     - comparator
     - together
     - left of 10 uA
   * - tt
     - 5.70 uA
     - 3.03 uA
     - 8.73 uA
     - 1.27 uA
   * - ss_hot
     - 5.64 uA
     - 2.53 uA
     - 8.17 uA
     - 1.83 uA
   * - ff_cold
     - 5.77 uA
     - 3.67 uA
     - 9.44 uA
     - 0.56 uA

The comparator draws three to four times the plan's 1 uA, because the wiring triples the switched
capacitance. Of its predicted charge per cycle, the buffers and the output latch, which only carry the
decision to the logic, take nearly half (97 of 211 fC at tt, see the worked corner).

The analog current row counts what a rail delivers to ``IBIAS`` and the references as well (channel
notes), and with the comparator on ``AVDD`` the total came to 10.15 uA at ``ff_cold``. The inverters and the
output latch were therefore moved to ``DVDD``. The CI run of commit 1fe4281 measured on the extracted cell:

.. list-table::
   :header-rows: 1

   * - corner
     - decision (predicted)
     - ``AVDD`` current (predicted)
     - ``DVDD`` current (predicted)
   * - tt
     - 2.62 ns (2.30 ns, 13.8 %)
     - 1.42 uA (1.14 uA, 24.3 %)
     - 1.86 uA (0.97 uA)
   * - ss_hot
     - 3.67 ns (3.14 ns, 16.8 %)
     - 1.17 uA (0.97 uA, 20.6 %)
     - 1.57 uA (0.85 uA)
   * - ff_cold
     - 1.95 ns (1.76 ns, 10.6 %)
     - 1.75 uA (1.33 uA, 31.1 %)
     - 2.20 uA (1.10 uA)

The ``AVDD`` current fell by 1.6 uA at tt and 1.9 uA at ``ff_cold``, and the two supplies together draw a
little more than ``AVDD`` did alone (3.27 against 3.03 uA at tt), because the X and Y lines now reach the
second ring. The ``DVDD`` part is about twice its prediction: the sizing's wiring allowance covers the
nodes inside the inverters and the latch, not the routes of ``XB``, ``YB``, ``COMP`` and ``COMPB``. The
same longer X and Y lines slow the decision by 0.2 to 0.3 ns and raised the spread of the offset over the
30 samples from 0.63 to 1.01 of its predicted sigma, so the latch term of the prediction now holds. The
offset stays within 36 % of its limit in every sample.

Layout
------

The core of ``aru_comp`` is drawn mirrored about the axis of its input pair. The pair is a cross-quad (A B
over B A, a dummy at each end of both rows) in a p+ ring with the tail and the latch NMOS. The latch and
precharge PMOS sit in an n-well ring on ``AVDD`` above it, and the inverter and output latch PMOS in a second
n-well ring on ``DVDD`` at the top, 2 um from the first, more than the 1.8 um that the kit asks between
wells of two nets. The generator draws the common source as a strap and a spine on the axis, CK
from its pin up the axis to the tail, and every crossing of the axis (X and Y in both latch gate rows, P and
Q between the pair's rows, INP and INM in the lower gate row, COMP and COMPB between the rings) on two Metal3
tracks one pitch apart. The two X and Y crossings run opposite ways up. The router wires only the left
half, with every shape and its mirror image as obstacles, and its routes are copied mirrored onto the right
half. The cell is 24.6 um by 41.4 um (1020 um2). With one n-well ring it was 18.6 um by 35.1 um (653 um2),
and the second ring and the ``DVDD`` pin added the rest.

The first layout placed the pair as one A B B A row and left the wiring to the router. Its extracted
offset was -9.9 mV at tt, -12.4 mV at ss_hot and -7.8 mV at ff_cold, from parasitic capacitance that was not
mirrored about the pair: the common source coupled 1.14 fF to P and 0.25 fF to Q, and it falls by about
0.6 V when the tail turns on. Editing single capacitors of that extracted netlist at tt moved the offset by
26 to 29 mV per fF on P (to a static net or to S), 30 mV per fF from P to XB, 54 mV per fF from P to CK and
17 mV per fF on X, and on the schematic 1 fF on P moved it by 62 mV. P carries only about 6 fF and the pair
works at a gm/ID of 3.4, so a fraction of a femtofarad matters. Route orders of the same placement gave
-23 to +51 mV, and a source strap alone made it -22 mV, because the source imbalance had been cancelling
others. A current-limited tail (0.5 um by 2 to 10 um) lowered the sensitivity to 23 to 40 mV per fF on the
schematic, at the cost of a slower decision and more supply current, and was not taken.

The mirrored layout brings the offset to -0.18 to -0.31 mV. It costs 19 % of area (from 551 um2) and about
12 % of supply current. The offset matters for the start-up of the channel: at 100 nA ``OUT`` ramps at
about 18 mV/us, so 10 mV of threshold error would move the first pump after a reset by five clock periods.

Results on the schematic
------------------------

Run with ``signoff sim signoff/channel.toml comparator --schematic`` at each corner on commit 071253c,
before the wiring allowances, against the first sizing's predictions.

.. list-table::
   :header-rows: 1

   * - corner
     - decision (predicted)
     - kickback (predicted)
     - ``AVDD`` current (predicted)
     - processor time
   * - tt
     - 1.03 ns (1.19 ns, 13.8 %)
     - 2.17 fC (2.15 fC, 1.0 %)
     - 1.35 uA (1.08 uA, 24 %)
     - 11 s
   * - ss_hot
     - 1.37 ns (1.62 ns, 15.3 %)
     - 1.95 fC (1.95 fC, 0.0 %)
     - 1.05 uA (0.93 uA, 14 %)
     - 11 s
   * - ff_cold
     - 0.81 ns (0.92 ns, 11.5 %)
     - 2.43 fC (2.37 fC, 2.5 %)
     - 1.81 uA (1.27 uA, 42 %)
     - 12 s

The 30 Monte Carlo samples at tt (``signoff sim ... --samples 30`` on the same commit) gave trip points
from -32.5 to 31.9 mV with a sigma of 16.1 mV against the predicted 16.2 mV (ratio 0.995), so the
largest is 37 % of the 86.9 mV limit.

On the schematic, the supply current was predicted too low by 14 to 42 %, most at the fast corner, and on
the mirrored extracted cell it is 39 to 51 % too low. A run with the supply
split by device group (precharge, latch PMOS, buffers, output latch) at tt showed 40, 26, 33 and 36 fC
per cycle against predicted 57 fC for the first two together, 23 fC and 29 fC. Three models were tried,
each on all three corners: node charge alone (0.94 uA at tt), with the losing output's dip and the latch
through-current (1.04 uA), and with the buffers' through-current at the balance level (1.08 uA). The
through-currents of the buffers and of the output latch while their inputs move slowly are the part
that the model does not capture. The row ``comparator_supply_prediction`` stays in ``signoff/pending``
with that reason.
