Packet pump ``aru_pump``
========================

The pump returns one packet of charge to ``IN`` for every pump cycle of the channel. It holds the
packet capacitor and a 5-bit binary trim bank, both built from one unit cap_cmim, with their top
plates joined on plate B. In recharge, plate B sits at ``VINTREF`` and every A plate at ``VPUMPLO``.
When recharge ends, the A plate of the packet capacitor moves to ``VPUMPHI`` and the A plate of every
set trim bit to ``VTRIMHI``, and one gap later the pump phase connects plate B to ``IN``. The packet is

.. math::

   Q(\mathrm{code}) = C_u \, (N_p \, (V_\mathrm{PUMPHI} - V_\mathrm{PUMPLO}) + \mathrm{code} \, (V_\mathrm{TRIMHI} - V_\mathrm{PUMPLO}))

and the trim code is found per chip by the search that the packet bench runs.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - ``IN``
     - channel input, the virtual ground of the integrator
   * - ``VINTREF``
     - recharge level of plate B
   * - ``VPUMPHI``, ``VPUMPLO``
     - packet swing of the packet capacitor's A plate
   * - ``VTRIMHI``
     - upper level of the A plate of a set trim bit
   * - ``PUMP_EN``
     - pump phase, high while plate B is on ``IN``
   * - ``RECH_EN``, ``RECH_ENB``
     - recharge phase and its complement
   * - ``TRIM0`` to ``TRIM4``
     - trim code, ``TRIM4`` is the MSB
   * - ``AVDD``, ``VSS``
     - supply of the trim inverters and the n-wells, and ground

The pump and recharge phases must not overlap, by at least 2 ns. The complement of the pump phase is
not used, because no A-plate switch moves on the pump phase (finding P2 of the design review). Each
reference must be decoupled at the channel, because the pump draws its charge from it within a nanosecond
(channel notes, Pins).

Sizing
------

The sizing (``aruslope.sizing.pump``) works from the specification and the kit's cap_cmim model. The
target packet is 200 nA at half the clock with 25 % headroom, which gives 50 fC. The unit is the
smallest square cap_cmim on the 10 nm grid with at least 2.2 fF, which is 1.16 um and 2.204 fF at
tt. The kit scales only the area part of the cap_cmim between its corners (0.9 and 1.1), so the unit
is 2.002 fF at ``ff_cold`` (bcs) and 2.406 fF at ``ss_hot`` (wcs).

In the layout the top plate is one TopMetal1 sheet over the whole array, because TopMetal1 width and
space (1.64 um each) do not fit between two units at the 2.9 um pitch. The sheet covers the 0.6 um
Metal5 margin around every MIM, so each unit carries a coupling in parallel to its MIM. The sizing
estimates it for a unit inside the array from the PCell's geometry and the kit's extraction
coefficients (TopMetal1 over Metal5, 42.7 aF/um2 over the margin, and 36.4 aF/um along each Metal5
edge, falling off as 2/pi atan(x/h) over half the 0.54 um gap to the next plate, with the 0.85 um of
oxide from the layer stack). This gives 180 aF of area and 67 aF of edge, 0.248 fF per unit, and the
unit comes to 2.452 fF at tt. The coupling is a metal capacitance, so it does not follow the cap
corners.

The sizing takes the most packet units that still leave at least 3 LSB and 0.8 fC of trim range at
both cap corners with an LSB under 0.9 % of the target, and then centres the target in the code range
with the trim swing. The unit count is always even, so that the trim LSB is the only group with an odd
count and takes the centre of the array. Where no even count fits at the 1.0 V pump swing, the swing
is lowered in 10 mV steps until one does (at 120 nA full scale this gives 12 units at 0.91 V).

For the default specification this is 18 units with a 1.0 V swing, and a 0.163 V trim swing
(``VTRIMHI`` = 1.263 V), which gives an LSB of 0.80 % and 5.1 LSB of margin at each end. The
predicted code is 15 at tt, 5 at ``ss_hot`` and 26 at ``ff_cold``.

These codes and margins are the packet bench's, whose ideal drive switches ``RECH_EN`` and ``RECH_ENB``
together. ``aru_logic`` raises ``RECH_ENB`` one inverter before ``RECH_EN`` falls, so the A plates start to
move while plate B is still on ``VINTREF``. Driven by it, the packet is smaller at every code. With
each reference through 1 kOhm and 10 pF, ``ff_cold`` then needs the top code, at which the trimmed
packet still meets its row.

Every prediction is written to ``build/sizing.json`` per corner and per code, and the prediction
without the sheet coupling is kept under ``schematic``. The post-processing of the packet bench takes
the prediction that matches the netlist it ran, which is the layout one when the netlist holds
parasitic capacitors.

Because the sizing is centred on the laid-out array, a schematic run sits about 10 % low. At
``ff_cold`` the schematic cannot reach the target even at code 31 (46.2 fC), which is expected and is
not a sign-off case. Against its own prediction the schematic agrees within 0.71 % at the three
corners (``signoff sim signoff/channel.toml packet --corner CORNER --schematic``, 2026-12-20: 0.50 %
at tt, 0.26 % at ``ss_hot``, 0.71 % at ``ff_cold``).

The prediction also carries the charge of the plate-B switches. The pump switch takes its channel
charge from ``IN`` when it closes and returns it when it opens, and the recharge switch never touches
``IN``, so to first order the switches move no net charge, and the predicted term is zero for the
two equal switches.

Switches
--------

All switches are hv devices. The A plate of the packet capacitor uses transmission gates to both
levels, because an NMOS alone does not pass 2.1 V at 2.97 V. Plate B uses two minimum NMOS switches
(0.3 um by 0.45 um), to keep their channel charge small. Each trim bit has a recharge switch to
``VPUMPLO``, a series pair to ``VTRIMHI`` (the bit's select switch next to the plate, so a cleared bit
sees no clock edge) and a clear switch that holds a cleared plate at ``VPUMPLO``, driven by an
inverter from the trim pin. The node between the select and drive switches floats in recharge, which
matters only for the first pump after the operating point (see the packet bench below).

Layout
------

``aruslope.layout`` draws the cell with the kit's PCells (cmim, nmosHV, pmosHV, ptap1, ntap1) in
klayout.db. For the default specification the 49 units fill a 7 by 7 interior in common centroid,
with the trim LSB in the middle and every group point-symmetric about it, inside a ring of 32 dummy
units. Each bottom plate goes down to a Metal3 landing, and a grounded Metal4 sheet under the array
keeps the bottom plate wiring away from the top plate sheet. The top plate leaves the array on
TopMetal2 to a Metal4 landing above the plate-B switches.

The switches sit in rows below the array, the NMOS inside a p+ guard ring and the PMOS in an n-well
with its tap bar. Every net but plate B is joined by the project's grid router on Metal1 to Metal4
(500 nm grid), and the pins are Metal3 squares with labels in one row at the bottom. The pins of the
two plate-B switches (``IN`` and ``VINTREF``) sit under their switches, with a corridor reserved up to
the switch and one free track on each side, so no other net runs along ``IN``. A reserved corridor
keeps other nets out, but it holds no metal, so the router checks its own shapes without it.

Plate B is drawn by the generator. A Metal2 strap joins the drains of its two switches, a Metal2 trunk
rises on the router column between them, in the middle of the space reserved above the switches, and a
Metal3 bar takes it to a Via3 whose Metal4 pad lies wholly under the top plate landing. Left to the
router, plate B ran up the edge of that space beside the gate landing of the recharge switch, and the
coupling from ``RECH_EN`` doubled (finding P12 of the design review). Each device instance
carries its role (``cap.pump``, ``cap.trim3``, ``dummy``, ``switch.plate_b.recharge``, ``tap``) as
GDS property 1.

The cell is 30.6 um by 58.3 um (1824 um2).

Symmetry check
~~~~~~~~~~~~~~

``aruslope.layout.symmetry`` reads a built GDS and the placement record that the generator writes
beside it, ``build/gds/aru_pump.placement.json``, which holds the placer's dummy counts and the unit
count of each group. The cmim instances with a ``cap.*`` or ``dummy`` role form one array on the grid
of their origins. Every ring site of the array must hold a dummy, and every group must have its
centroid within 5 nm of the array centre. The members of a matched transistor group
(``match.GROUP.MEMBER``) must share a centroid within the same 5 nm, and every row that holds a
matched unit must end in a dummy at both ends. The dummies in the GDS must match the record's counts,
for capacitors and transistors separately. A device without a role, a missing or unreadable GDS or
record, and a cell that the GDS does not hold are findings as well, so the check cannot pass without
having run. ``make check`` runs it on every GDS listed in ``LAYOUTS`` before the sign-off, and a
finding fails the target and CI. The ring rule is there for finding R7 of the design review, a dummy
dropped from the top or bottom row, which neither the row ends nor the centroids show. The planted
fault ``dummy_dropped`` leaves out one dummy of the top row, and the check finds it.

Packet bench
------------

The bench drives the pump against an ideal virtual ground at ``VINTREF`` and mirrors the current into
that source onto 1 pF, so the charge of each pump cycle is read from a voltage difference. One
ngspice run does the whole search, so a Monte Carlo sample keeps its mismatch. Each code is held for
two pumps and only the second is measured, because the first pump from the operating point or after a
trim change is not a steady-state packet (finding P5 of the design review). The deck sets a charge
tolerance of 0.01 aC, so that the same pump repeats within 0.002 fC (finding P9). The runs are:

1. one transient with code 0 and each bit alone, which gives every bit's step,
2. five transients of one pump cycle each, for the successive-approximation search from the MSB, in
   which a bit stays set while the packet is not above the target,
3. one transient with the searched code and its two neighbours, of which the one nearest to the
   target is chosen.

Every run sets the code of all six slots, also of those it does not measure, so that no run sees a
code that an earlier run left behind. ``aruslope.benches.packet`` replays every decision of the search from
the printed charges, refuses a run in which the deck and the replay disagree, and prints the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``q_err_pct``
     - packet at the chosen code against the 50 fC target
   * - ``q_pred_dev_pct``
     - packet at the chosen code against its prediction for the corner
   * - ``trim_step_dev_pct``
     - worst bit step against its prediction
   * - ``trim_code``
     - the chosen code

Bench timing
~~~~~~~~~~~~

A slot of the deck is one pump cycle and one recharge cycle of the channel, two clock periods ``T``
long, and each code takes two slots. The switch edges and the non-overlap of the two phases come from
the channel's drivers, not from the clock, so they stay fixed. Every other time is a fraction of the
period, and at 10 MHz the deck is the one that the results below were signed off with.

.. list-table::
   :header-rows: 1

   * - Time
     - Value
     - At 10 MHz
   * - switch edge
     - 0.5 ns
     - 0.5 ns
   * - non-overlap of pump and recharge, edge centre to edge centre
     - 2.5 ns
     - 2.5 ns
   * - first slot after the operating point
     - 0.2 T
     - 20 ns
   * - charge window start, before the slot start
     - 0.05 T
     - 5 ns
   * - charge window end, after the pump opens
     - 0.4 T, or 3 ns plus the settle time where that is longer
     - 40 ns
   * - trim change of the next code, after the window end
     - 0.1 T, with an edge of 0.01 T
     - 10 ns
   * - time step and largest step
     - T / 1000 and T / 100
     - 0.1 ns and 1 ns

The window takes in the recharge edge that follows the pump and its settling, and it always closes
before the next trim change, because a trim edge couples into ``IN`` through the wiring. Before this
scheme the window closed a fixed 40 ns after the pump opened, which overlapped the trim change at 1.5
``T`` for any clock above 12.5 MHz.

Settling of the pump
~~~~~~~~~~~~~~~~~~~~

The pump and recharge phases must each settle the packet to 0.01 % (``SETTLE_ACCURACY``). The sizing
predicts the time constants of both phases at every corner and trim code. Plate B is tied through its
switch to ``VINTREF`` and each capacitor group through its own switches to its reference, and the time
constants are the eigenvalues of ``G^-1 C`` for the node voltages of this network. Each switch
conductance is ``ids / vds`` at 50 mV from the gm/ID table of its corner, with the gate at the
corner's supply (or at ground for a PMOS), the source at its reference and the bulk at ``VSS`` or
``AVDD``. A set trim bit has its select and drive switches in series. The settle time is ``ln(10^4)``,
9.2, times the slowest time constant, and ``build/sizing.json`` holds it under ``packet.settle``.

For the default specification the slowest is the pump phase at ``ss_hot``, 2.47 ns at code 31, which
gives a settle time of 22.7 ns. ``tests/test_packet_timing.py`` holds the estimate against the decay
of the current into ``IN`` in a schematic run at ``ss_hot`` and code 31. In that run the current fell
with 2.18 ns, so the estimate is 13 % long. At tt (code 31, 1.28 ns against 1.12 ns) and at code 0
of both corners it was 14 to 16 % long, so the settle time errs on the safe side.

The sizing refuses a specification where the settle time does not fit. A clock too fast for the
pump is refused with a message that names ``clock.frequency`` and gives the highest clock for that
packet, for example a 1 uA full scale at 16 MHz, which needs 54 ns. A packet so large that its trim
swing leaves the NMOS trim switches less than 0.1 V of gate overdrive at some corner is refused with a
message that names ``signal.current_max`` and ``clock.frequency``. For a 200 nA full scale this
happens below 1.8 MHz, where ``VTRIMHI`` rises above 1.8 V.

Clock range
~~~~~~~~~~~

For a 200 nA full scale the sizing serves clocks from 1.8 MHz to 30 MHz, and the bench timing fits
everywhere in that range, because the settle time shrinks with the packet. Above 30 MHz the trim
range no longer holds the margin at both ends with a fine enough step, and the sizing refuses the
specification before the bench does. ``tests/test_packet_timing.py`` checks the rendered times from
2 MHz to 25 MHz, refuses a clock 0.1 % past the limit of a given settle time, and runs the packet
bench on the schematic at 16 MHz, where at tt it chose code 29 with 0.15 % of error against the
31.25 fC target.

Copies of the project at 2, 16 and 25 MHz passed drc, lvs and pex, and the four packet rows on
their extracted layouts (``signoff run signoff/channel.toml --only drc,lvs,pex,spec -j 2`` on the
code of commit ab01013, 2026-12-20).

.. list-table::
   :header-rows: 1

   * - Clock
     - Packet
     - ``packet_trimmed`` (30 samples)
     - ``packet_trimmed_corners``
     - ``packet_prediction``
     - ``trim_step_prediction``
   * - 2 MHz
     - 250 fC, 92 units
     - 0.0024 to 0.30 %
     - 0.25 % (``ff_cold``)
     - 0.24 % (``ff_cold``)
     - 1.4 % (``ff_cold``)
   * - 16 MHz
     - 31.25 fC, 12 units
     - 0.0029 to 0.30 %
     - 0.26 % (``ss_hot``)
     - 2.08 % (``ff_cold``)
     - 8.8 % (``ff_cold``)
   * - 25 MHz
     - 20 fC, 8 units
     - 0.0085 to 0.43 %
     - 0.22 % (tt)
     - 3.07 % (``ff_cold``)
     - 11.5 % (``ff_cold``)

The packet sits 1.7 to 3.1 % below its prediction at 16 and 25 MHz, against about 1 % at 10 MHz and
0.2 % at 2 MHz, because the charge that the sizing does not estimate (switch edges and plate-B wiring,
about 0.6 fC) is a larger part of a smaller packet. At 25 MHz ``ff_cold`` chose code 29 where 25 was
predicted, so two codes of range were left. Each sample took 6.7 to 11.2 s of processor time at the
three clocks, because the largest time step follows the period.

Results
-------

The figures below come from ``signoff run signoff/channel.toml -j 3`` on commit ab01013, on the
extracted netlist of the layout, 2026-12-20. The three corners run without mismatch, and the Monte
Carlo samples at tt. Like the codes under Sizing, they hold for the bench's drive and not for
``aru_logic``.

.. list-table::
   :header-rows: 1

   * - Run
     - Code (predicted)
     - Packet
     - ``q_err_pct``
     - ``q_pred_dev_pct``
     - ``trim_step_dev_pct``
   * - tt
     - 16 (15)
     - 50.04 fC
     - 0.087
     - 0.95
     - 4.7 (bit 1)
   * - ``ss_hot``
     - 6 (5)
     - 49.87 fC
     - 0.26
     - 0.97
     - 4.0 (bit 1)
   * - ``ff_cold``
     - 27 (26)
     - 49.89 fC
     - 0.22
     - 1.01
     - 5.1 (bit 1)
   * - 30 samples at tt
     -
     -
     - 0.013 to 0.39
     -
     -

The measured packet sits about 1 % below the layout prediction at every corner. Most of this is the
coupling of plate B to ``RECH_EN`` (0.30 fF in the extraction, which moves 3.3 V against the packet),
which the sizing does not estimate. In the same run the step, search and check runs of one code agree
within 0.004 fC.

Two earlier runs show what each change of commits 89d61fd and ab01013 did to these figures. On commit
89d61fd, with the bench timing of this page and the layout before it, ``signoff run ... --only
lvs,drc,pex,spec -j 4`` gave all 33 packet figures exactly as on commit 0532783, where the bench
timing was fixed. Commit ab01013 draws plate B in the generator and moves the via of the ``IN`` and
``VINTREF`` pin wires by one router row. The same codes are chosen at every corner, the packets move
by less than 0.01 fC, and the samples move by at most 0.007 %.

The sheet coupling was compared with the extraction of commit 5b4656e, whose layout is the same.
Between plate B and the packet capacitor's A plate Magic finds 4.52 fF for 18 units, 0.251 fF per
unit, against the sizing's 0.248 fF. The trim groups come to 0.250 (bit 4), 0.263 (bit 3), 0.254
(bit 2) and 0.230 fF (bit 1) per unit. The single unit of bit 0 gets 0.284 fF, because its wiring
leaves from the middle of the array.

Crossing corners
----------------

The packet deck of the sign-off run was run once outside CI at the six crossing corners of the plan, on the
extracted pump of commit 532e750, with the crossing's models, temperature and supply in place of tt's. The
prediction taken is the sign-off corner's with the same cap corner (``ff_cold`` for bcs, ``ss_hot`` for
wcs, tt otherwise), since the sizing predicts only at the sign-off corners.

.. list-table::
   :header-rows: 1

   * - crossing
     - code (predicted)
     - trimmed packet against target
     - against prediction
     - worst trim step
   * - slow and cold (ss, 2.97 V, -20 C)
     - 16 (15)
     - 0.13 %
     - 0.91 %
     - 4.4 %
   * - fast and hot at low supply (ff, 2.97 V, 85 C)
     - 16 (15)
     - 0.19 %
     - 0.85 %
     - 4.4 %
   * - slow transistors, fast passives (ss, 3.3 V, 27 C)
     - 27 (26)
     - 0.21 %
     - 1.00 %
     - 4.8 %
   * - fast transistors, slow passives (ff, 3.3 V, 27 C)
     - 6 (5)
     - 0.31 %
     - 1.02 %
     - 4.5 %
   * - skewed sf (3.3 V, 27 C)
     - 16 (15)
     - 0.07 %
     - 0.96 %
     - 5.2 %
   * - skewed fs (3.3 V, 27 C)
     - 16 (15)
     - 0.10 %
     - 0.94 %
     - 4.7 %

Processor time
--------------

The packet bench prints its own processor time. In the sign-off run of commit ab01013 above, the 33
runs (three corners and 30 samples) took 5.3 to 10.6 s each, 8.6 s on average, so one Monte Carlo
sample costs about 9 s of one core, and the 33 runs 4.7 processor-minutes against the plan's budget
of 12. The three planted faults took 275 s of wall time in that run. On commit 0532783 the whole
sign-off run, with DRC, LVS, extraction, the benches and the faults, took 329 s of wall time and 9.9
processor-minutes with four jobs.

The whole ``.ci/run`` on a fresh clone of commit 4c2d03f, with an empty ``HOME`` and held to two
cores (``taskset -c 0,1``) as on the CI machine, took 885 s of wall time and 21.9 processor-minutes
(20 min 46 s user and 69 s system, from the script's own ``times``). That run holds the OTA, the
integrator, the loop-gain bench and five planted faults besides the pump. The CI budget is 100
processor-minutes on two cores.
