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

Each reference must be decoupled at the channel, because the pump draws its charge from it within a
nanosecond. Through a series resistance with no capacitor at the pin (1 kOhm, for example) the packet is
smaller, and at ``ff_cold`` the trimmed packet fails its row. The benches drive every reference from an
ideal voltage source, so their figures assume a pin that holds its level through the pump edges.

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

The transfer bench runs one transient of the extracted ``aru_channel`` per corner and detector
capacitance, with the trim code that the sizing predicts at the corner (15 at tt, 5 at ``ss_hot`` and 26 at
``ff_cold``). The locked rows run at each corner's 0.5 pF, and the project's rows
``conversion_error_small_detector``, ``conversion_error_leakage_small_detector``, ``inl_small_detector``
and ``analog_current_total_small_detector`` run the same deck with 0.1 pF on ``IN``, the small end of the
specification's range, where ``IN`` jumps furthest at each packet. Because the code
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

The run uses Gear integration, saves only the vectors that the figures use, and places time-step marks from 1
ns before to 4 ns after every rising edge of ``CK``, where the comparator decides. Without these marks, and
earlier with charge meters built from current-controlled sources on the supplies, ngspice's time step
collapsed now and then at a clock edge, in decisions a few millivolts from the trip point or at the start of a
pump. The supply current is therefore integrated from the source's own current. Up to commit 8b92f70 the deck
also placed marks up to 8 ns after every falling edge, where the pumps start. They took about a fifth of the
time points, and no collapse came at a falling edge without them (section Processor time below), so the
transfer deck leaves them out. The start-up and overload benches keep them. A run whose step still collapses
is run again with the next of three fixed solver settings (KLU with a truncation tolerance of 7, KLU with 30,
Sparse with 7), and ``transfer_runs`` prints how many runs it took. The processor time of all of them is
printed as ``transfer_cpu``.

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
crossover and finds microvolts. The rest of the difference, 1.1 to 2.3 fC, has not been taken apart by a
run. Part of it can be the early rise of ``RECH_ENB`` in ``aru_logic``, which makes the packet smaller at
every code (pump notes, Sizing). Because the difference is the same at every current (47.31 to 47.46 fC
at tt from 4.7 to 200 nA), the calibration takes it out as a gain error, which is why the conversion
error is met. The effective packet grows by 0.3 % from 4.7 to 200 nA at tt and by 0.65 % at
``ss_hot``. This is the ramp error at ``IN``, which the sizing predicts as 0.20 and 0.25 % at 200 nA, so at
``ss_hot`` it is 2.6 times the prediction. This bow is what the INL measures.

The leakage segment finds 0.1499 nA of the 0.15 nA at every corner, so the calibration of the short form
measures the offset of finding S1 and the conversion error with leakage stays within 0.04 % of the one
without.

Both detector capacitances
^^^^^^^^^^^^^^^^^^^^^^^^^^

The table gives the bench at both ends of the detector capacitance from the CI run of commit a46c34a
(``.ci/run`` on a clean clone, eight cores), on the extracted channel, with the time-step marks of that
commit. Runs K and K1 of the section Processor time, outside CI, gave the same figures to the digits shown.

.. list-table:: Transfer bench at 0.5 and 0.1 pF
   :header-rows: 1

   * - figure
     - limit
     - tt, 0.5 pF
     - ``ss_hot``, 0.5 pF
     - ``ff_cold``, 0.5 pF
     - tt, 0.1 pF
     - ``ss_hot``, 0.1 pF
     - ``ff_cold``, 0.1 pF
   * - ``conv_err_pct`` (% of reading)
     - 1
     - 0.39
     - 0.79
     - 0.27
     - 0.10
     - 0.29
     - 0.28
   * - ``conv_err_leak_pct`` (% of reading)
     - 1
     - 0.46
     - 0.75
     - 0.21
     - 0.11
     - 0.27
     - 0.30
   * - ``inl_pct_fs`` (% of 200 nA)
     - 0.5
     - 0.039
     - 0.075
     - 0.031
     - 0.021
     - 0.046
     - 0.025
   * - ``idd_analog_ua`` (``AVDD``)
     - 10
     - 6.89
     - 6.64
     - 7.25
     - 7.00
     - 6.69
     - 7.35
   * - ``idd_bias_ua`` (``IBIAS``)
     -
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - ``idd_vintref_ua``
     -
     - 0.196
     - 0.209
     - 0.206
     - 0.198
     - 0.200
     - 0.199
   * - ``idd_vpumphi_ua``
     -
     - 0.414
     - 0.455
     - 0.431
     - 0.412
     - 0.437
     - 0.410
   * - ``idd_vtrimhi_ua``
     -
     - 0.081
     - 0.035
     - 0.095
     - 0.080
     - 0.033
     - 0.089
   * - ``idd_vpumplo_ua`` (sinks, not counted)
     -
     - -0.498
     - -0.492
     - -0.528
     - -0.502
     - -0.475
     - -0.508
   * - ``idd_total_ua``
     - 10
     - 8.58
     - 8.34
     - 8.98
     - 8.69
     - 8.36
     - 9.05
   * - ``idd_pred_dev_pct``
     - 20
     - 4.5
     - 4.3
     - 6.2
     - 5.9
     - 4.5
     - 7.0
   * - ``idd_digital_ua`` (``DVDD``)
     -
     - 11.11
     - 10.08
     - 13.44
     - 11.19
     - 9.80
     - 12.56
   * - effective packet at 4.7 nA (fC)
     -
     - 47.35
     - 48.02
     - 46.64
     - 48.07
     - 48.16
     - 47.17
   * - effective packet at 200 nA (fC)
     -
     - 47.52
     - 48.36
     - 46.69
     - 48.05
     - 48.08
     - 47.29
   * - processor time (s)
     -
     - 952
     - 831
     - 965
     - 895
     - 818
     - 902

Every row is met at both capacitances. The total current leaves at least 0.95 uA of the 10 uA row
(``ff_cold`` at 0.1 pF), where the sizing refuses less than 0.5 uA. At 0.1 pF ``AVDD`` draws 0.05 to 0.12 uA
more; these runs do not split that into its parts. At 4.7 nA the effective packet is 0.3 to 1.5 % larger at
0.1 pF. From 4.7 to 200 nA it spreads by 0.06, 0.18 and 0.29 % at tt, ``ss_hot`` and ``ff_cold`` at 0.1 pF,
against 0.35, 0.69 and 0.18 % at 0.5 pF, so at tt and ``ss_hot`` the conversion error and the INL are
smaller at 0.1 pF. The runs at 0.1 pF compare the in-loop packet with its prediction too (3.5 to 5.7 %),
but the locked row on it reads the 0.5 pF run alone.


Counters on one segment
^^^^^^^^^^^^^^^^^^^^^^^

The bench reads the second half of the 200 nA segment as a frame in both counter modes. At tt the
settled part of the segment holds 55 clock edges, so the frames are 28 cycles long. In the CI run of
commit 1fe4281 the pumps of the segment have the stamps 0, 2, 4, 6, 11, 13, 15, 17, 19, 21, 23, 25 | 30,
32, 34, 36, 38, 40, 42, 44, 49, 51, 53. The second frame starts at 28, with *N* = 11, *TF* = 30, *TL* = 53
and *TLp* = 25. By hand, with the 50 fC target packet at 10 MHz (500 nA per packet per cycle):

.. math::

   R_2 = \frac{10 \cdot 500\ \mathrm{nA}}{53 - 30} = 217.4\ \mathrm{nA}, \qquad
   \varphi = \frac{28 - 25}{30 - 25} = 0.6, \qquad
   R_1 = \frac{(11 - 0.6) \cdot 500\ \mathrm{nA}}{53 - 28} = 208.0\ \mathrm{nA}

and the bench prints 217.391 and 208 nA. The true reading is 200 nA times 50 / 47.46, 210.7 nA, and a
frame of 28 cycles is quantized to about 4 % at each end, which the 100 us and 320 us frames of the
figures reduce to their budget.

In run K at tt (section Processor time), with the marks of this change, the second frame starts on a pump
(stamps 28, 30, 32, 34, 36, 38, 40, 42, 47, 49, 51 and 53, after a last pump at 23), so *φ* = 1 and both
modes read 11 times 500 nA over 25 cycles, 220 nA, as the bench prints.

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

Each time point of the extracted channel, with its 195 transistors and 834 parasitic capacitors, costs about 7
ms, and a corner took about 145,000 points. A quiet cycle of the 4.7 nA segment took 124 of them, about 50 in
the 12 ns after the falling edge and 67 in the 8 ns around the rising edge, because ngspice restarts the step
small after every mark.

The rows at 0.1 pF run the bench a second time at each corner, so we first cut the deck's processor time by
leaving out the marks after the falling edges. The runs below are all outside CI. A script renders the
transfer command's deck for the extracted channel and the corner header of the CI run of commit 8b92f70,
runs ngspice and reads the figures with the command's own code. Runs H keep the marks of that commit, runs K
leave out the falling ones, and H1 and K1 are the same at 0.1 pF. The deck of runs K is the one that signoff
renders after this change.

.. list-table:: Processor time of the transfer bench before and after the cut
   :header-rows: 1

   * - corner
     - detector
     - before (s)
     - after (s)
     - change
     - time points before
     - time points after
   * - tt
     - 0.5 pF
     - 1013
     - 925
     - -8.7 %
     - 144,692
     - 113,528
   * - ``ss_hot``
     - 0.5 pF
     - 943
     - 828
     - -12.2 %
     - 137,623
     - 107,335
   * - ``ff_cold``
     - 0.5 pF
     - 1008
     - 929
     - -7.9 %
     - 145,832
     - 113,578
   * - tt
     - 0.1 pF
     - 950
     - 835
     - -12.1 %
     - 145,142
     - 113,833
   * - ``ss_hot``
     - 0.1 pF
     - 860
     - 748
     - -13.0 %
     - 138,263
     - 108,064
   * - ``ff_cold``
     - 0.1 pF
     - 977
     - 820
     - -16.0 %
     - 146,828
     - 114,385

The runs at 0.5 pF ran as one batch of six on the eight cores (HB and KB, the decks of H and K run again, with
the same figures), and those at 0.1 pF in one batch of nine. The time points fall by 22 %, and the processor
time by 8 to 16 %, so the points left out cost less than the average. The same deck took 727 s in one batch
and 828 s in another (K at ``ss_hot``), so only runs of one batch are compared here.

.. list-table:: Largest change of each figure over the six runs
   :header-rows: 1

   * - figure
     - cut of the marks (H to K)
     - inert change of the deck
     - quantization
   * - ``conv_err_pct`` (% of reading)
     - 0.107 (``ss_hot``, 0.1 pF)
     - 0.074
     - 0.1, one stamp period of a 100 us frame
   * - ``conv_err_leak_pct`` (% of reading)
     - 0.072 (``ff_cold``, 0.5 pF)
     - 0.064
     - 0.1
   * - ``inl_pct_fs`` (% of 200 nA)
     - 0.018 (``ss_hot``, 0.1 pF)
     - 0.0068
     - 0.1, as above at 200 nA
   * - effective packets (fC)
     - 0.086 (``ff_cold``, 0.5 pF, 50 nA)
     - 0.029
     - 0.047, 0.1 % of the packet
   * - ``idd_total_ua``
     - 0.037
     - 0.0004
     -
   * - ``idd_digital_ua``
     - 0.68 (``ff_cold``, 0.5 pF)
     - 0.0014
     -
   * - ``offset_na`` and ``leakage_na``
     - 0.0004
     - 0.00001
     - 0.01, the offset resolution of the calibration
   * - pumps in a frame of the 200 nA segment
     - 2
     - 0
     - 1

The inert change adds six charge meters to the supplies (current-controlled sources into 1 nF, which take
nothing from the channel) to the decks of runs H and K (runs M_H and M_K at ``ss_hot`` and ``ff_cold``),
which moves the step history by at most 28 points in a hundred thousand. It moves the conversion error by as
much as 0.074 %, so most of what the cut moves in the conversion error is the step history and not the
marks. Three figures moved by more than their quantization. The conversion error at ``ss_hot`` with 0.1 pF
moved by 0.107 % (0.179 to 0.286 %), the packet at 50 nA at ``ff_cold`` by 0.18 % (46.57 to 46.66 fC), and
the second 28-cycle frame of the 200 nA segment at ``ff_cold`` holds 12 pumps after the cut against 10
before, because its edges now fall next to other pumps. At ``ff_cold`` with 0.5 pF every packet came out
0.02 to 0.09 fC larger, which the calibration takes out as gain.

``DVDD`` moved most, and it is in no row. Over the span between the first and last settled pumps of the
200 nA segment, 10.4 of its 12.9 uA at ``ff_cold`` come with the pumps (2.47 uA in the zero segment), and
the span held 22 pumps in 53 cycles before the cut and 23 in 52 after it. The charge meters read the same
12.91 and 13.63 uA, so the mean moves with the pumps that the span holds and not with the sampling of the
current. ``AVDD`` draws nearly the same with and without pumps, so the total moved by 0.4 % at most.

These cuts were tried and not taken:

.. list-table::
   :header-rows: 1

   * - change
     - processor time
     - what moved
   * - two pumps in place of four in the segments below 100 nA (73.3 us in place of 111.6 us, channel of
       commit 1fe4281, ``signoff sim``)
     - about a third less simulated time
     - A single interval reads a single packet, and packets scatter by about 0.3 fC (47.13 to 47.44 fC at
       tt from one low segment to the next, 46.36 to 46.67 fC at ``ff_cold``). The conversion error at
       ``ss_hot`` rose to 1.10 %, over its row.
   * - marks cut to 0.2, 0.75 and 2 ns after each rising ``CK`` edge and 2 and 5 ns after each falling one
       (commit 1fe4281, ``signoff sim``)
     - 808 and 753 s at tt and ``ss_hot``
     - At ``ff_cold`` the time step collapsed on ``trim_mid0``, the node between the select and drive
       switches of trim bit 0, at 2 ns after a rising edge, with both KLU settings.
   * - no marks, with an added switch that holds ``trim_mid`` of a clear bit at ``VTRIMHI``
     - 647 s at tt (65,190 points)
     - At ``ff_cold`` and ``ss_hot`` the step collapsed on ``trim_mid0`` at a rising edge (2.35 and
       22.65 us), at ``ss_hot`` with bit 0 set.
   * - marks 1 and 0.5 ns before each rising edge alone
     - 701 and 676 s at tt and ``ss_hot``
     - At ``ff_cold`` the step collapsed on ``trim_mid0``, 1.2 ns after a rising edge at 43.15 us with KLU
       and a truncation tolerance of 7 and at 70.65 us with Sparse, and in the power-up ramp (23 ns) with
       KLU and 30.
   * - the marks 3 and 4 ns after each rising edge left out as well
     - 8 % fewer points than runs K
     - Every run passed at the three corners and both capacitances. It is not taken for 8 % of the points
       with only six runs behind it.

The added switch passed DRC and LVS on the pump, but the step collapsed on ``trim_mid0`` with the bit set as
well, so the collapses do not come from the node floating, and the pump stays as it was. With the marks
thinned or left out, every collapse after the power-up came 0 to 1.2 ns after a rising edge, in the
comparator's decision, and none at a falling edge.

With the cut, the six runs of the bench take 670,700 time points against 428,100 for the three runs before,
1.57 times, and about 1.75 times the processor time. In the CI run of commit a46c34a they took 5363 s (952 to
965 s at 0.5 pF and 818 to 902 s at 0.1 pF), against 2986 s for the three runs in the CI run of commit
8b92f70, and the whole run took 172.5 processor-minutes against 132.5.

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
