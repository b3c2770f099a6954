Pump logic
==========

``aru_logic`` turns the comparator's decision into the pump and recharge phases. It is static CMOS on
``DVDD``, built from our own hv gates (inverters, two- and three-input NAND, two-input NOR) and no kit
standard cell.

One flip-flop holds the pump state. It is clocked on the falling edge of ``CK``, half a period after the
comparator decided on the rising edge, and it takes ``D = COMP and not PUMP``. A pump cycle is therefore
always followed by a recharge cycle, and the edge that ends an idle or recharge cycle samples the
comparator and goes straight to a pump when it is high. Under a steady high decision this gives PUMP,
RECHARGE, PUMP at half the clock rate, which is the fix of finding R1 in ``doc/design_review.rst``. Idle and
recharge behave alike, so a single state bit is enough.

.. list-table:: States
   :header-rows: 1

   * - state
     - ``PUMP``
     - ``PUMP_EN``
     - ``RECH_EN``, ``RECH_ENB``
     - ``RST``
   * - idle or recharge
     - low
     - low
     - high, low (recharge closed)
     - low
   * - pump
     - high
     - high
     - low, high (recharge open)
     - low
   * - reset (``RSTN`` low)
     - low
     - low
     - high, low
     - high

The flip-flop is the classic edge-triggered one of three set-reset latches of NAND gates, with
``RSTN`` as an asynchronous clear on three of them, so ``RSTN`` low forces the recharge closed, the pump
open and the integrator reset on at once. ``RST`` is ``RSTN`` inverted.

The switch drives come from a non-overlap generator. ``PUMP_EN`` is a NOR of ``not PUMP`` and a delayed
copy of ``RECH_EN``, and ``RECH_ENB`` and ``RECH_EN`` follow a NOR of ``PUMP`` and a delayed copy of
``PUMP_EN``, through one and two inverters. Each drive can therefore close only after the other has been
open for the delay of its chain. The chains are inverters with long channels, whose delay grows about as
the square of the length.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - function
   * - ``CK``
     - clock; the flip-flop samples ``COMP`` on its falling edge
   * - ``RSTN``
     - low resets the state, closes the recharge, opens the pump and turns the integrator reset on
   * - ``COMP``
     - comparator decision
   * - ``PUMP``
     - high for each pump cycle, to the counters
   * - ``PUMP_EN``
     - pump switches of ``aru_pump``
   * - ``RECH_EN``, ``RECH_ENB``
     - recharge switches of ``aru_pump``, NMOS and PMOS
   * - ``RST``
     - reset switch of ``aru_integrator``
   * - ``DVDD``, ``VSS``
     - supply and ground

Timing
------

The clock-to-``PUMP`` latency runs from the falling ``CK`` edge at half supply to ``PUMP`` at half
supply: the clock inverter, the NAND that the clock edge sets, the two output NAND gates and the
``PUMP`` driver. A first pump after a crossing of ``VINTTH`` therefore comes on the falling edge after
the next rising edge, plus this latency.

The non-overlap is measured at half supply between ``PUMP_EN`` and each of ``RECH_EN`` and ``RECH_ENB``,
at both ends of every pump pulse, and the least of the four is the figure. The least is normally
``PUMP_EN`` falling to ``RECH_ENB`` falling: the chain, the NOR and one inverter.

Each stage is predicted as ``C_L V_DD / (2 I_eff)``, with ``I_eff`` the mean of the pulling device's
current at full gate drive and half drain voltage and at half gate drive and full drain voltage, from the
corner's table. A stack of ``k`` devices is taken as one device of ``k`` times the length, and lengths
between the table's are interpolated in ``1/L``. The load on a net is the gate capacitance of its
fan-out (gate charge over a full swing divided by the swing, with the drain overlap counted twice), the
junctions of the drains and sources on it, averaged over the swing, 8 fF of wiring inside the cell, and
on a pin 12 fF of wiring plus the gates that it drives: the pump's plate-B and recharge switches, the
integrator's reset switch, and 20 fF of counter input on ``PUMP``. The wiring allowances come from the
first extraction of ``aru_logic``, which gave 5 to 13 fF on a net between gates and up to 16 fF on a
pin, where the first sizing had assumed 1 and 5 fF.

The sizing tries delay chains of two or four inverters from 1 to 5 um long, fastest first, and takes the
first whose least predicted non-overlap is at least 2 ns plus 25 % at every corner, the margin covering
the 20 % band of the prediction. It refuses a specification for which none does, and a clock at which
the latency and the longest non-overlap take more than a quarter of the period, naming
``clock.frequency``.

Worked corner (tt, 3.3 V, 27 C)
-------------------------------

The chain is four inverters of 2 um (NMOS 0.5 um wide, PMOS 1 um).

.. list-table:: Latency path
   :header-rows: 1

   * - stage
     - pulled by
     - load
     - ``I_eff``
     - delay
   * - clock inverter, ``ckb`` rises
     - PMOS 1 / 0.4 um
     - 18.75 fF
     - 122.9 uA
     - 252 ps
   * - NAND3, ``g2`` falls
     - NMOS 1.5 / 0.45 um, 3 in series
     - 22.35 fF
     - 204.0 uA
     - 181 ps
   * - NAND2, ``q`` rises
     - PMOS 1 / 0.4 um
     - 22.93 fF
     - 122.9 uA
     - 308 ps
   * - NAND3, ``qb`` falls
     - NMOS 1.5 / 0.45 um, 3 in series
     - 23.32 fF
     - 204.0 uA
     - 189 ps
   * - driver, ``PUMP`` rises
     - PMOS 2 / 0.4 um
     - 32.76 fF
     - 245.8 uA
     - 220 ps
   * - latency
     -
     -
     -
     - 1.15 ns

.. list-table:: Least non-overlap, ``PUMP_EN`` falling to ``RECH_ENB`` falling
   :header-rows: 1

   * - stage
     - pulled by
     - load
     - ``I_eff``
     - delay
   * - chain, ``pd1`` rises
     - PMOS 1 / 2 um
     - 18.22 fF
     - 23.2 uA
     - 1294 ps
   * - chain, ``pd2`` falls
     - NMOS 0.5 / 2 um
     - 18.22 fF
     - 48.2 uA
     - 623 ps
   * - chain, ``pd3`` rises
     - PMOS 1 / 2 um
     - 18.22 fF
     - 23.2 uA
     - 1294 ps
   * - chain, ``pd`` falls
     - NMOS 0.5 / 2 um
     - 12.87 fF
     - 48.2 uA
     - 440 ps
   * - NOR, ``rc0`` rises
     - PMOS 2 / 0.4 um, 2 in series
     - 14.43 fF
     - 118.3 uA
     - 201 ps
   * - inverter, ``RECH_ENB`` falls
     - NMOS 1 / 0.45 um
     - 26.32 fF
     - 329.3 uA
     - 132 ps
   * - non-overlap
     -
     -
     -
     - 3.98 ns


The bench
---------

The ``logic`` bench drives ``aru_logic`` with ``CK`` (0.5 ns edges), ``RSTN`` and a ``COMP`` that moves
10 ns after a rising edge, as the comparator's output does, and loads the outputs with the predicted
gate capacitance of the pump, the reset switch and the counters. Over 28 cycles it runs four windows:
reset with ``COMP`` high (cycles 0 to 3), a steady high decision (4 to 11), a single high decision after
idle cycles (14 to 21) and reset again with ``COMP`` high (23 to 26). The post script counts the
``PUMP`` rising edges in each window, reads each cycle after a pump at its rising ``CK`` edge (``RECH_EN``
high, ``RECH_ENB``, ``PUMP_EN`` and ``PUMP`` low), reads the reset windows the same way, and takes every
non-overlap around every ``PUMP_EN`` pulse. A recharge drive that does not open during a pump pulse
counts as an overlap of the whole pulse.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``pumps_per_two_cycles``
     - pumps in the steady window per two cycles, exactly 1
   * - ``missed_recharges``
     - pumps not followed by a recharge cycle
   * - ``single_pumps``, ``reset_pumps``, ``reset_faults``
     - pumps from the single decision, pumps in reset, and reset samples with a drive in the wrong state
   * - ``nonoverlap_ns``, ``nonoverlap_pred_dev_pct``
     - least non-overlap, and against the least predicted
   * - ``latency_ns``, ``latency_pred_dev_pct``
     - slowest clock-to-``PUMP`` latency, and against the prediction
   * - ``cpu_seconds``
     - processor time of the run

Results
-------

The sign-off run on commit 73f5310 (``signoff run signoff/channel.toml``, extracted ``aru_logic``) gave
at every corner exactly one pump per two cycles in the steady window, no missed recharge, one pump from
the single decision, none in reset and no reset sample with a drive in the wrong state.

.. list-table::
   :header-rows: 1

   * - corner
     - least non-overlap (predicted)
     - latency (predicted)
     - processor time
   * - tt
     - 3.99 ns (3.98 ns, 0.2 %)
     - 1.05 ns (1.15 ns, 8.5 %)
     - 13 s
   * - ss_hot
     - 5.93 ns (5.74 ns, 3.3 %)
     - 1.51 ns (1.70 ns, 11.0 %)
     - 12 s
   * - ff_cold
     - 2.86 ns (2.91 ns, 1.7 %)
     - 0.76 ns (0.81 ns, 5.1 %)
     - 14 s

The logic deck of the sign-off run was also run once outside CI at the six crossing corners of the plan, on
the extracted cell of commit 532e750. Every crossing gave one pump per two cycles, no missed recharge, one
pump from the single decision and none in reset. The least non-overlap was 3.63 ns (fast transistors with
slow passives) to 4.91 ns (fast and hot at low supply), and the latency 0.91 to 1.21 ns.

A probe outside CI on the extracted cell of commit de89b2b at tt dropped ``RSTN`` in the middle of a pump
cycle. ``PUMP`` and ``PUMP_EN`` fell at once, the recharge drives closed 4.06 ns later, and the least
non-overlap of the run stayed 3.93 ns. The probe released ``RSTN`` on a falling ``CK`` edge, and the
flip-flop took that edge, so a release must keep clear of the falling edge by the flip-flop's recovery time,
which is not characterised. The planned start-up bench releases it half a period after a ``CK`` edge.

Before the wiring allowances were raised, the schematic (``signoff sim ... --schematic`` on commit 071253c,
with a chain of four 2.5 um inverters) gave non-overlaps 20 to 25 % longer than predicted and latencies
0.4 to 12.9 % shorter. On the extracted cell the wiring makes up the difference for the chain, whose
stage model takes no input slope, and the two errors cancel to within 3.3 %. The planted fault
``forced_recharge_dropped`` takes the pump state out of the flip-flop's input, and the steady window then
holds one long pump, which fails ``logic_pump_rate``.

The largest non-overlap, about 6.1 ns at ss_hot, is longer than the 2.5 ns gap that the packet bench
places between its pump and recharge edges. The packet bench drives the pump with its own sources, so the
trimmed packet does not depend on it, but the pump cycle in the channel is shorter by that difference.
