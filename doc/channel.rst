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
     - OTA, comparator and pump switches
   * - ``DVDD``
     - supply
     - pump logic
   * - ``VSS``
     - ground
     - the only ground, and the substrate tie

``AVDD`` and ``DVDD`` are separate nets in the layout, although the detector group feeds both from the same
rail, so that the logic's supply current can be read on its own.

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
differs per corner, the bench is a command (``aruslope.transfer``) that renders the deck from the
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

The analog current is the mean current of ``AVDD`` between the first and last settled pumps of the
200 nA segment, from the current of the supply source itself. ``idd_digital_ua`` is the same for
``DVDD`` and is printed only. The figures are compared with the sizing's predictions of the in-loop
packet at the reference current (the packet at the predicted code, raised by the ramp error at that
current) and of the analog current (the OTA's and the comparator's). The schematic lacks the
coupling of the pump array's top plate sheet, so on the schematic the packet is compared with the
sizing's schematic prediction.

The bench also reads the second half of the 200 nA segment as one frame in both counter modes from
the simulated ``PUMP`` edges (``segment_continuous_na`` and ``segment_restart_na``).

Simulation
^^^^^^^^^^

The run uses Gear integration, saves only the six vectors that the figures use, and places time-step
marks from 1 ns before to 4 ns after every rising edge of ``CK`` and up to 8 ns after every falling edge.
Without the marks, and earlier with charge meters built from current-controlled sources on the supplies,
ngspice's time step collapsed now and then at a clock edge, in decisions a few millivolts from the trip
point or at the start of a pump. The supply current is
therefore integrated from the source's own current. A run whose step still collapses is run again with
the next of three fixed solver settings (KLU with a truncation tolerance of 7, KLU with 30, Sparse with
7), and ``transfer_runs`` prints how many runs it took. The processor time of all of them is printed as
``transfer_cpu``.
