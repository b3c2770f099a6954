Channel
=======

``aru_channel`` is the whole current-input channel: the integrator, the comparator, the pump logic and
the packet pump, with the integrator's ``INM`` and ``SUM`` joined on ``IN``. The sensor's current leaves
``IN``, the integrator's output ``OUT`` ramps up, the comparator compares it with ``VINTTH`` on every rising
edge of ``CK``, and the logic answers a high decision with one pump cycle, in which the pump returns one
packet to ``IN``, followed by a forced recharge cycle. The counters outside the channel count the ``PUMP``
pulses and latch their clock stamps. The cells are described in their own notes (pump, integrator,
comparator and logic), and the counters and the calibration in the calibration notes.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - kind
     - function
   * - ``IN``
     - analog input
     - sensor input, held at ``VINTREF``
   * - ``PUMP``
     - digital output
     - high during each pump cycle, drives the counters
   * - ``CK``
     - digital input
     - clock; the comparator decides on its rising edge and the logic samples on its falling edge
   * - ``RSTN``
     - digital input
     - low resets the integrator and the pump logic
   * - ``TRIM0`` to ``TRIM4``
     - digital input
     - packet trim code, ``TRIM4`` is the MSB
   * - ``VINTREF``
     - reference
     - integrator reference and recharge level of plate B
   * - ``VINTTH``
     - reference
     - comparator threshold, ``VINTREF`` + 0.1 V
   * - ``VPUMPHI``, ``VPUMPLO``
     - reference
     - packet swing
   * - ``VTRIMHI``
     - reference
     - trim swing upper level
   * - ``IBIAS``
     - current input
     - bias current, 1 uA into the channel
   * - ``AVDD``
     - supply
     - OTA, comparator core and pump switches
   * - ``DVDD``
     - supply
     - pump logic, and the comparator's inverters and output latch
   * - ``VSS``
     - ground
     - the only ground, and the substrate tie

``AVDD`` and ``DVDD`` are separate nets in the layout, although the detector group feeds both from the same
rail, so that the digital current can be read on its own.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - part
     - place
   * - ``aru_integrator``
     - bottom, mirrored about x so that its pins face up, inside a p+ ring on ``VSS``
   * - routing channel
     - between the integrator's ring and the top row; ``IN`` runs first, with a ``VSS`` line above it
   * - ``aru_pump``
     - top row, left, mirrored about y so that its switch drives face the logic
   * - ``aru_logic``
     - top row, middle, inside a p+ ring on ``VSS``, with its ``RST`` pin above the integrator's
   * - ``aru_comp``
     - top row, right
   * - pins
     - Metal3 on the block's edge: ``IN`` at the left end of the channel, ``VINTREF``, ``IBIAS`` and the trim
       pins up the left edge beside the pump, the other ten up the right edge

``IN`` is routed first, in a reserved Metal1 to Metal3 run just above the integrator's ring with three free
tracks on each side, and other nets cross it only on Metal4 at right angles. The generator measures on the
built GDS that no switching net's metal comes nearer to ``IN`` than 1.5 um on the same layer, and the test
of the channel layout holds it there. Crossings are not part of that measure and are read from the
extraction.

The block is 112.1 um by 150.0 um, 16,812 um2 against the 20,000 um2 row. The four cells take 13,136 um2 of
it. The sizing's estimate before layout is in the section on the area below.

Transfer bench
--------------

The transfer bench runs one transient of the extracted ``aru_channel`` per corner, with the trim code
that the sizing predicts there (15 at tt, 5 at ``ss_hot`` and 26 at ``ff_cold``). Because the code
differs per corner, the bench is a command (``aruslope.benches.transfer``) that renders the deck from the
template for the corner that signoff names, runs ngspice, and prints the figures.

The supplies, references and bias rise together from zero over one clock period, and ``RSTN`` is held
low until the follower has slewed ``OUT`` to ``VINTREF`` (ten cycles for the default specification,
twice the time at the slowest slew rate of the sizing). The input current then runs through these
segments.

.. list-table:: Segments
   :header-rows: 1

   * - segment
     - input
     - length
     - use
   * - lead
     - largest current
     - until ``OUT`` has crossed ``VINTTH`` and nine cycles more
     - leaves ``OUT`` within one packet step of the threshold
   * - zero
     - none
     - 45 cycles
     - drift of the integrator's charge, the offset of the short form
   * - leakage
     - 0.15 nA
     - 45 cycles
     - the same with the leakage of finding S1
   * - 4.7 nA to 50 nA
     - 4.7, 10, 20 and 50 nA
     - 5 cycles of settling and 4 packets at the largest predicted packet
     - effective packet
   * - 100 nA and 200 nA
     - 100 and 200 nA
     - 5 cycles of settling and 20 packets
     - effective packet, and the analog current at 200 nA

The currents are the reference current, the least and the largest of the specification, and the 1-2-5
steps between twice the least and the largest. A segment at or beyond full scale is refused.

The effective packet of a segment comes from a charge balance between its first and last settled
pumps. Both ends are read on the clock edge that decided the pump, so the charge on ``C_int`` and on
the detector is read at the same phase of the cycle:

.. math::

   Q_\mathrm{eff} = \frac{I \, (t_n - t_1) - \Delta\left(C_\mathrm{int} (V_\mathrm{OUT} - V_\mathrm{IN}) - C_\mathrm{det} V_\mathrm{IN}\right)}{n - 1}

The zero and leakage segments give the current that leaves ``IN`` from the slope of the same charge,
fitted over their clock edges. From these the readout model builds what the counters would read.
Each current is read with its own effective packet in 100 us and 320 us frames, at five phases of the
stamp grid and in both counter modes. The offset comes from 16 zero-input frames of 320 us at the
measured drift, and the gain from a 320 us reference frame at five phases, both through the
calibration. ``conv_err_pct`` is the worst conversion error over all of these, in % of reading.
``conv_err_leak_pct`` is the same with 0.15 nA added to every current and the offset taken from the
leakage segment. The effective packet at each current is taken as that of the same current without
leakage, because the packet moves with the current only through the ramp error at ``IN``, which the
sizing puts at 0.16 to 0.25 % at 200 nA, so 0.15 nA more moves it by about two parts in a million. ``inl_pct_fs`` is the
largest distance of the mean readings (current times target packet over effective packet) from their
best straight line, in % of the largest current.

The supply currents are the mean currents of the deck's sources between the first and last settled pumps
of the 200 nA segment, read from each source's own current. In the array a 3.3 V rail delivers all that
``AVDD``, the ``IBIAS`` input and the references source, so ``idd_total_ua`` adds ``AVDD``, ``IBIAS`` and
every reference that sources current on the mean. ``VPUMPHI`` and ``VTRIMHI`` lift the packet and trim
plates at each pump and source about the input current between them. ``VPUMPLO`` takes that charge back
and sinks it, so it is printed (``idd_vpumplo_ua``, negative) and left out of the sum, as are ``VINTREF``
and ``VINTTH``, which carry almost nothing. The locked row ``analog_current`` holds ``AVDD`` alone, as its
text says, and the project's row ``analog_current_total`` holds the total to the same 10 uA.
``idd_digital_ua`` is the same for ``DVDD`` and is printed only.

The figures are compared with the sizing's predictions of the in-loop packet at the reference current
(the packet at the predicted code, raised by the ramp error at that current) and of the total current:
the OTA's and the comparator's ``AVDD`` current, the specification's bias current, and what ``VPUMPHI``
and ``VTRIMHI`` deliver for the packet at the predicted code. The sizing refuses a specification whose
predicted total leaves less than 0.5 uA of the 10 uA row at any corner. The schematic lacks the coupling of
the pump array's top plate sheet, so on the schematic the packet is compared with the sizing's schematic
prediction.

The bench also reads the second half of the 200 nA segment as one frame in both counter modes from
the simulated ``PUMP`` edges (``segment_continuous_na`` and ``segment_restart_na``).

Simulation
^^^^^^^^^^

The run uses Gear integration, saves only the vectors that the figures use, and places time-step
marks from 1 ns before to 4 ns after every rising edge of ``CK`` and up to 8 ns after every falling edge.
Without the marks, and earlier with charge meters built from current-controlled sources on the supplies,
ngspice's time step collapsed now and then at a clock edge, in decisions a few millivolts from the trip
point or at the start of a pump. The supply current is
therefore integrated from the source's own current. A run whose step still collapses is run again with
the next of three fixed solver settings (KLU with a truncation tolerance of 7, KLU with 30, Sparse with
7), and ``transfer_runs`` prints how many runs it took. The processor time of all of them is printed as
``transfer_cpu``.

Results
-------

The figures below are from the CI run of commit 1fe4281 (``.ci/run`` on a clean clone, six cores), on the
extracted channel, with the predictions of ``build/sizing.json``. Every run passed on the first solver
setting.

.. list-table:: Transfer bench on the extracted channel
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ``ss_hot``
     - ``ff_cold``
   * - ``conv_err_pct`` (% of reading)
     - 1
     - 0.43
     - 0.72
     - 0.23
   * - ``conv_err_leak_pct`` (% of reading)
     - 1
     - 0.41
     - 0.72
     - 0.28
   * - ``inl_pct_fs`` (% of 200 nA)
     - 0.5
     - 0.050
     - 0.079
     - 0.034
   * - ``idd_analog_ua`` (``AVDD``)
     - 10
     - 6.88
     - 6.66
     - 7.26
   * - ``idd_bias_ua`` (``IBIAS``)
     -
     - 1.00
     - 1.00
     - 1.00
   * - ``idd_vintref_ua``
     -
     - 0.197
     - 0.197
     - 0.192
   * - ``idd_vpumphi_ua``
     -
     - 0.416
     - 0.433
     - 0.407
   * - ``idd_vtrimhi_ua``
     -
     - 0.086
     - 0.034
     - 0.084
   * - ``idd_vpumplo_ua`` (sinks, not counted)
     -
     - -0.493
     - -0.465
     - -0.504
   * - ``idd_total_ua``
     - 10
     - 8.58
     - 8.32
     - 8.95
   * - predicted total (uA)
     -
     - 8.21
     - 8.00
     - 8.46
   * - ``idd_pred_dev_pct``
     - 20
     - 4.5
     - 4.0
     - 5.8
   * - ``idd_digital_ua`` (``DVDD``)
     -
     - 11.09
     - 9.60
     - 12.77
   * - effective packet at 4.7 nA (fC)
     -
     - 47.33
     - 48.04
     - 46.58
   * - predicted in-loop packet (fC)
     -
     - 50.13
     - 49.93
     - 50.03
   * - ``qeff_pred_dev_pct``
     - 5
     - 5.6
     - 3.8
     - 6.9
   * - effective packet at 200 nA (fC)
     -
     - 47.50
     - 48.36
     - 46.64
   * - drift of the leakage segment (nA)
     -
     - 0.1499
     - 0.1499
     - 0.1500
   * - processor time (s)
     -
     - 1164
     - 1084
     - 1197

The conversion error, its case with leakage, the INL, both current rows and the current's prediction are
met at the three corners, and the area row is met by the layout. The in-loop packet is 3.8 to 6.9 % below
its prediction and misses the 5 % row at tt and ``ff_cold``; it stays open in ``signoff/pending``.

The total current leaves 1.05 to 1.68 uA of the 10 uA row. ``AVDD`` carries 6.66 to 7.26 uA of it, after the
comparator's inverters and output latch moved to ``DVDD`` (comparator notes), and the references source
0.62 to 0.72 uA. ``VINTREF`` gives back the input current at each recharge, as predicted. ``VPUMPHI`` gives
about twice the input current, where the sizing predicts the packet units' share (0.16 to 0.19 uA): at tt
the difference is about 57 fC per pump at the 1 V swing. The extracted pump of the same run holds 55.8 fF
of parasitic capacitance on plate A (29.9 fF of it to ``VSS``, 14 fF to the trim plates and 4.5 fF to plate
B), which the sizing leaves out. With the comparator wholly on ``AVDD``, the same bench read 8.30 uA of
``AVDD`` at tt and 8.91 uA at ``ff_cold`` (sign-off run on commit 25f4666), which with the 1 uA bias and the
0.68 uA that the references source at ``ff_cold`` in the run above comes to 10.6 uA, over the row.

The in-loop packet is smaller than the packet bench's at the same code (about 49.6 fC at code 15 and
tt). When the packet arrives, ``IN`` rings: it rises by 61 to 78 mV, falls to 26 to 33 mV below
``VINTREF``, and when the pump opens at the end of the cycle it still stands 7.6 to 10.8 mV above
``VINTREF``, against about 1.3 mV before the pump. Plate B therefore keeps 0.8 to 1.1 fC, which the
prediction leaves out: the sizing models the settling of the pump state with one pole at the loop's
crossover and finds microvolts. The rest of the difference, 1.1 to 2.3 fC, is not found yet. Because it is the same at every current
(47.31 to 47.46 fC at tt from 4.7 to 200 nA), the calibration takes it out as a gain error, which is why
the conversion error is met. The effective packet grows by 0.3 % from 4.7 to 200 nA at tt and by 0.65 % at
``ss_hot``. This is the ramp error at ``IN``, which the sizing predicts as 0.20 and 0.25 % at 200 nA, so at
``ss_hot`` it is 2.6 times the prediction. This bow is what the INL measures.

The leakage segment finds 0.1499 nA of the 0.15 nA at every corner, so the calibration of the short form
measures the offset of finding S1 and the conversion error with leakage stays within 0.04 % of the one
without.


Counters on one segment
^^^^^^^^^^^^^^^^^^^^^^^

The bench reads the second half of the 200 nA segment as a frame in both counter modes. At tt the
settled part of the segment holds 55 clock edges, so the frames are 28 cycles long, and the pumps of the
segment have the stamps 0, 2, 4, 6, 11, 13, 15, 17, 19, 21, 23, 25 | 30, 32, 34, 36, 38, 40, 42, 44,
49, 51, 53. The second frame starts at 28, with *N* = 11, *TF* = 30, *TL* = 53 and *TLp* = 25. By hand,
with the 50 fC target packet at 10 MHz (500 nA per packet per cycle):

.. math::

   R_2 = \frac{10 \cdot 500\ \mathrm{nA}}{53 - 30} = 217.4\ \mathrm{nA}, \qquad
   \varphi = \frac{28 - 25}{30 - 25} = 0.6, \qquad
   R_1 = \frac{(11 - 0.6) \cdot 500\ \mathrm{nA}}{53 - 28} = 208.0\ \mathrm{nA}

and the bench prints 217.391 and 208 nA. The true reading is 200 nA times 50 / 47.46, 210.7 nA, and a
frame of 28 cycles is quantized to about 4 % at each end, which the 100 us and 320 us frames of the
figures reduce to their budget.

A second simulation of the packet
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The packet bench on the extracted pump chose code 16 at tt and measured 50.04 fC there, and the
predicted step of bit 0 (0.40 fC) puts code 15 at about 49.6 fC. The transfer bench's effective
packet at code 15 is 47.31 fC, 4.7 % lower, which is the in-loop loss described above and not a factor
of two or a sign.

The same command was run on the schematic outside CI on commit 63842f2, at the three corners, and every
run passed on the first solver setting.

.. list-table:: Transfer bench on the schematic
   :header-rows: 1

   * - figure
     - tt
     - ``ss_hot``
     - ``ff_cold``
   * - ``conv_err_pct``
     - 0.084
     - 0.27
     - 0.14
   * - ``conv_err_leak_pct``
     - 0.16
     - 0.25
     - 0.085
   * - ``inl_pct_fs``
     - 0.007
     - 0.031
     - 0.012
   * - effective packet at 4.7 nA (fC)
     - 44.48
     - 44.78
     - 43.68
   * - ``qeff_pred_dev_pct`` against the schematic prediction
     - 1.3
     - 1.1
     - 1.9
   * - ``idd_analog_ua``
     - 6.84
     - 6.52
     - 7.33
   * - ``idd_pred_dev_pct``
     - 12.0
     - 12.5
     - 10.1
   * - processor time (s)
     - 549
     - 499
     - 601

On the schematic the in-loop packet agrees with its prediction within 2 %, so the loss of the extracted
channel comes mostly with the layout. The analog current reads low on the schematic and high on the
layout. The sizing's comparator current counts a wiring allowance on every node, which the schematic
lacks, and the extracted comparator draws more than even that allowance gives (comparator notes).

Processor time
^^^^^^^^^^^^^^

The three corners took 57.4 processor-minutes in the CI run of commit 1fe4281 (1164, 1084 and 1197 s at
tt, ``ss_hot`` and ``ff_cold``) on this machine, which is about 1.8 times slower per simulated microsecond
than the one of the earlier sign-off runs (742, 664 and 709 s on commit 25f4666). Most of it is the clocked
cells: the clock toggles the comparator and the logic in every cycle whatever the current, and the 4.7 nA
segment alone is about 40 % of the 111.6 us that a corner simulates. A corner's run also comes close to
signoff's 30 minutes for a command when the machine is shared: a CI run on four cores beside other runs
had all three corners time out.

Three cuts were tried on the channel of commit 1fe4281 outside CI (``signoff sim``), and none is taken:

.. list-table::
   :header-rows: 1

   * - change
     - processor time
     - what moved
   * - two pumps in place of four in the segments below 100 nA (73.3 us in place of 111.6 us)
     - about a third less simulated time
     - A single interval reads a single packet, and packets scatter by about 0.3 fC (47.13 to 47.44 fC at
       tt from one low segment to the next, 46.36 to 46.67 fC at ``ff_cold``). The conversion error at
       ``ss_hot`` rose to 1.10 %, over its row.
   * - time-step marks cut to 0.2, 0.75 and 2 ns after each rising ``CK`` edge and 2 and 5 ns after each
       falling one
     - 808 and 753 s at tt and ``ss_hot``
     - At ``ff_cold`` the time step collapsed on the floating node between the select and drive switches
       of trim bit 0 (``trim_mid0``), at 2 ns after a rising edge, with both KLU settings.
   * - the marks after each falling edge cut to 2 and 5 ns
     - 1097, 994 and 937 s
     - The conversion error moved by up to 0.08 % of reading (0.43 to 0.35 % at tt), the INL by up to
       0.011 %, the packets by up to 0.09 fC, and the counters of the 200 nA segment by one or two pumps.

The last row shows how far the solver's step history alone moves the figures: 0.08 % of reading is close to
the 0.1 % that one stamp period is of a 100 us frame. The collapse on ``trim_mid0`` says that the marks
guard a node that floats in every recharge cycle, and a cut of the marks waits for that node to be held.

Area
----

The sizing estimates each cell from its transistor tiles (width plus 2 um by length plus 2.6 um), the
pump's unit array with its ring of dummies and the integration and Miller capacitors, times 1.6 for the
routing inside the cell, and adds 40 % for the channel's rings, routing and pins, the share in the plan's
area table. For the default specification it gives 11,726 um2 against the 16,812 um2 drawn, 30 % low.

.. list-table::
   :header-rows: 1

   * - cell
     - estimate (um2)
     - drawn (um2)
   * - ``aru_integrator``
     - 5,856
     - 8,904
   * - ``aru_pump``
     - 837
     - 1,824
   * - ``aru_comp``
     - 330
     - 653
   * - ``aru_logic``
     - 1,352
     - 1,755
   * - ``aru_channel``
     - 11,726
     - 16,812

The estimate misses the 20 % of the plan's rule for predictions in every cell, and
``brief:proof:area_prediction`` stays open.
