Integrator ``aru_integrator`` and OTA ``aru_ota``
==================================================

The integrator holds ``IN`` at ``VINTREF`` while the detector current leaves it, so that the charge
shows up on ``OUT`` across the integration capacitor ``C_int``. ``aru_ota`` is a two-stage Miller OTA
with a PMOS input pair, an NMOS mirror load, an NMOS common-source second stage with a PMOS current
source, and a Miller capacitor ``C_c`` with an rppd nulling resistor ``R_z`` in series. Its bias comes
from ``IBIAS``. ``aru_integrator`` adds ``C_int`` from ``SUM`` to ``OUT`` (top plate on ``SUM``) and an
NMOS reset switch across it, driven by ``RST``. ``INM`` and ``SUM`` are separate pins so that the
loop-gain bench can put its probe between them. In ``aru_channel`` they are joined and become ``IN``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Function
   * - ``aru_ota``
     - ``INP``, ``INM``
     - non-inverting and inverting inputs
   * -
     - ``OUT``
     - output
   * -
     - ``IBIAS``
     - bias current input, 1 uA into the cell
   * -
     - ``AVDD``, ``VSS``
     - supply and ground
   * - ``aru_integrator``
     - ``VINTREF``
     - reference of the input, on ``INP``
   * -
     - ``INM``, ``SUM``
     - OTA input and the input plate of ``C_int``, joined outside
   * -
     - ``OUT``
     - integrator output
   * -
     - ``RST``
     - high closes the reset switch across ``C_int``
   * -
     - ``IBIAS``, ``AVDD``, ``VSS``
     - as in ``aru_ota``

Why this loop
-------------

Two budgets fight here. The ramp error on plate B (finding R2 of the design review) is

.. math::

   \epsilon = \frac{C_B \, C_c \, I}{C_{int} \, g_{m1} \, Q_t} = \frac{C_B \, I}{C_{int} \, Q_t \, 2\pi \, GBW}

because during a ramp of slope ``I / C_int`` the first stage must carry the current of ``C_c``, which
needs ``C_c I / (C_int g_m1)`` at the input. It must stay under 0.3 % at 200 nA at every corner. The
loop, on the other hand, must hold 60 degrees with ``C_int`` in series with everything on ``IN`` as
part of the output load (finding S2), which is about 0.65 pF with a 0.5 pF detector. A 2 pF ``C_int``
needs a GBW of about 13 MHz at ``ss_hot`` for the ramp error, and a second stage that keeps its pole
above that with 0.65 pF would take far more than the 10 uA row allows. We therefore trade area for
current. ``C_int`` grows until a GBW near 6 MHz is enough, and the nulling resistor is made larger than
``1/g_m2``, so its zero sits in the left half plane and lifts the phase near crossover.

The reset state is a unity-gain follower into the detector, with ``C_int`` across the switch. It does
not rely on the switch resistance at all. Its margin comes from the compensation, like the other two
states, and it is the worst state at every corner.

Sizing
------

``aruslope.sizing.integrator`` sizes every device from the gm/ID tables. The densities are set at the typical
corner, and every prediction is then made with the tables of each corner.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Design point
   * - ``MB0``, ``MB1``
     - NMOS diode on ``IBIAS`` and its mirror into ``MB2``
     - L = 5 um, gm/ID = 10, ``MB1`` at half of ``IBIAS``
   * - ``MB2``, ``M5``, ``M7``
     - PMOS diode and its mirrors for the tail and the second stage
     - L = 3 um, gm/ID = 8, units of the 0.5 uA bias branch
   * - ``M1``, ``M2``
     - input pair, two units a side, in a well tied to the tail
     - L = 0.5 um, gm/ID = 18 at 1 uA
   * - ``M3``, ``M4``
     - load mirror, two units a side
     - L = 2 um, gm/ID = 16
   * - ``M6``
     - second stage, units of the load
     - same density as the load, so that ``D2`` sits at ``D1``
   * - ``MRST``
     - reset switch
     - 1 um by 0.45 um

The tail runs at 2 uA. The loop is then chosen in three steps. For each second-stage current (3, 4,
5 or 6 uA), each bandwidth at the slowest corner (14 MHz down to 5 MHz in 0.5 MHz steps) and each
nulling factor ``k`` (1.5 to 4):

1. ``C_c = g_m1 / (2 pi GBW)`` with the lowest ``g_m1`` of the corners.
2. ``C_int`` from the ramp error target of 0.25 % at 200 nA with the largest plate-B capacitance of the
   corners, ``C_int = C_B I_max / (Q_t 2 pi GBW eps)``.
3. ``R_z = k / g_m2`` at the typical corner, drawn in rppd. At each corner it follows the kit's sheet
   resistance and temperature coefficients.

The first design, in that order of current, bandwidth and the best ``k``, whose predicted margin
reaches 66 degrees in all three states at both detector capacitances and every corner is taken. The
6 degrees above the row are kept for the wiring of the layout. A transconductance that the design
needs is never taken beyond the table: the ramp error budget's ``g_m1`` is checked against the largest
gm/ID of the pair's table at its current, and a request past it is refused. A specification that no
design serves inside the analog current row is refused with a message that names
``detector.capacitance_max`` and ``signal.current_max``.

The loop model
--------------

The predictions come from a nodal analysis of the whole small-signal circuit (``aruslope.sizing.loop``), with
the loop opened by the same probe that the bench uses (Tian's double injection between ``SUM`` and
``INM``). Every transistor contributes its gm, gds and gmb from its corner's table, and its intrinsic
capacitances as PSP gives them (the charge matrix, ``c_xy = -dQx/dVy``), plus its overlaps and
junctions. The nonreciprocal part matters: the transcapacitance ``cdg`` of the second stage lags the
loop by about 25 degrees at 100 MHz, and without it the model put the margin 6 to 9 degrees too high.
The mirrors are solved with their drains where they sit, so each current carries its channel-length
modulation. In the pump state plate B appears as its capacitance behind the time constant of the pump
switch that the pump notes predict, and in the other states the open switch leaves its junction on
``IN``. The rppd adds its own capacitance to the substrate, half at each end.

On the schematic netlist the model agrees with the bench within 5.7 % in crossover and 2.3 % in phase
margin at the three corners and both detector capacitances, and within 0.9 % in the OTA supply
current (``signoff sim signoff/channel.toml loopgain --corner CORNER --schematic`` on the design of
commit e2d3fe7, 2026-12-20).

A worked corner
---------------

At ``ss_hot`` the sizing for the default specification goes as follows. Plate B carries 49 units of
2.653 fF, so ``C_B`` is 130 fF, and the target packet is 50 fC. The pair runs at 1.04 uA a side with
a gm/ID of 15.1 at 85 C, so ``g_m1`` is 15.7 uS, the lowest of the three corners. The design bandwidth
of 6 MHz then gives ``C_c = 15.7 uS / (2 pi 6 MHz) = 0.417 pF`` at typical capacitance, and

.. math::

   C_{int} = \frac{130\,\mathrm{fF} \cdot 200\,\mathrm{nA}}{50\,\mathrm{fC} \cdot 2\pi \cdot 6\,\mathrm{MHz} \cdot 0.0025} = 5.52\,\mathrm{pF}

which is drawn as one 60.6 um square. At ``ss_hot`` the cap corner makes these 0.458 pF and 6.07 pF,
and the ramp error is ``130 fF * 0.458 pF * 200 nA / (6.07 pF * 15.7 uS * 50 fC) = 0.25 %``. The
second stage carries 3.13 uA with ``g_m2`` = 42.5 uS. The nulling resistor is ``3.5 / g_m2`` at the
typical corner, 71.0 kohm, and 78.9 kohm at ``ss_hot`` (sheet resistance and temperature), so its
zero sits at ``1 / (2 pi C_c (R_z - 1/g_m2))`` = 6.3 MHz. In the pump state with 0.5 pF the loop
crosses at 5.4 MHz with 81 degrees.

After each packet ``IN`` steps by ``50 fC / (6.07 + 0.5 + 0.13) pF`` = 7.5 mV. With the pump-state
crossover of 5.4 MHz (a time constant of 29 ns), 200 ns later, when the next pump can start at full
rate, 8 uV are left, which is 1.1 aC on plate B, or 0.002 % of the packet against the budget of
0.05 % (finding R9). The follower slew of the reset state on a rising step is the lower of
``I_tail / C_c`` (4.5 V/us) and ``I_2 / (C_out + C_c)`` with 0.66 pF on ``OUT`` (2.8 V/us), so
2.7 V/us. This figure only sets how long the channel benches hold ``RSTN`` after power-up. The slope that
the start-up bench measures is slower, because ``D2`` must first fall to turn ``M6`` off, and the sizing
predicts it from a large-signal model of the follower (start-up and overload notes).

Predictions
-----------

``build/sizing.json`` holds, under ``integrator``, every device, the compensation and ``C_int`` as
drawn, and per corner the figures below, the crossover and margin of each state at both detector
capacitances, and the node voltages of the operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA supply
     - GBW
     - Ramp error at 200 nA
     - Rate-dependent residue
     - Reset slew
     - Least margin
   * - tt
     - 5.67 uA
     - 7.0 MHz
     - 0.20 %
     - 0.0003 %
     - 2.8 V/us
     - 75.6 degrees (reset, 0.5 pF)
   * - ``ss_hot``
     - 5.63 uA
     - 5.5 MHz
     - 0.25 %
     - 0.002 %
     - 2.7 V/us
     - 81.1 degrees (reset, 0.5 pF)
   * - ``ff_cold``
     - 5.73 uA
     - 9.0 MHz
     - 0.16 %
     - 0.0001 %
     - 2.9 V/us
     - 68.8 degrees (reset, 0.5 pF)

The OTA with its bias takes 5.6 to 5.8 uA of the 10 uA analog row. That leaves 4.2 uA at the
fastest corner for the comparator, which the plan budgets at about 1 uA, and for the margin. The
sizing refuses a design that would leave less than 1.5 uA.

The predicted area is 1938 um2 for ``aru_ota`` and 5856 um2 for ``aru_integrator``, from the device
tiles, the capacitors and the resistor with a routing factor of 1.6. The layouts came out larger (see
Layout), so the estimate is not yet held to the layout.

Loop-gain bench
---------------

``build/benches/loopgain.sp`` puts ``aru_integrator`` and ``aru_pump`` together as in the channel,
with ``SUM`` on the pump's ``IN``, the detector capacitance ``cdet`` (the bench parameter) and the
150 fF allowance on ``OUT``. A 1 Gohm resistor from ``OUT`` to ``SUM`` sets the operating point,
because the integrator has no DC path of its own. At crossover ``C_int`` is a few kohm, so the
resistor moves the loop gain there by a few parts in a million; ``tests/test_integrator.py`` holds the
predicted crossover to the same value within 0.01 % with 100 Gohm. One ngspice run sets each state
in turn with ``alterparam`` (recharge, pump, and reset with recharge closed and the pump open, as
``RSTN`` low does), finds the operating point, and runs the two AC sweeps of Tian's probe from 1 kHz
to 1 GHz at 40 points a decade. The deck writes the loop gain of each state, and ``aruslope.benches.loopgain``
finds the crossover and margin, refuses a loop that never crosses 1 or crosses it more than once, and
prints the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``pm_deg``, ``ugf_hz``
     - margin and crossover of the integrating state with the lower margin (pump or recharge)
   * - ``pm_reset_deg``, ``ugf_reset_hz``
     - the same in the reset state
   * - ``pm_pred_dev_pct``, ``ugf_pred_dev_pct``
     - largest deviation from the prediction over the three states
   * - ``idd_ota_ua``, ``idd_pred_dev_pct``
     - OTA supply current from ``AVDD`` and its deviation from the prediction
   * - ``cpu_seconds``
     - processor time of the run

The probe was checked once against a second method: the same loop opened at the OTA input by a
1 GH inductor and a 1 GF capacitor, which close it at DC and open it at every frequency of the sweep.
At tt in the pump state with 0.5 pF, on the schematic, the probe gave 7.102 MHz and 76.95 degrees and
the opened loop 7.134 MHz and 77.08 degrees (``tests/test_integrator.py``, which holds them to 3 % and
2 degrees).

Results on the extracted layout
-------------------------------

The figures below come from ``signoff run signoff/channel.toml -j 4`` on the extracted netlists of
``aru_integrator`` and ``aru_pump``, on the code of commit a338a34, 2026-12-20. Each entry gives the
measured margin and crossover, with the prediction in parentheses.

.. list-table::
   :header-rows: 1

   * - Corner, detector
     - Recharge
     - Pump
     - Reset
   * - tt, 0.1 pF
     - 84.8 deg, 11.5 MHz (91.8, 12.7)
     - 82.5 deg, 9.3 MHz (88.8, 10.1)
     - 83.4 deg, 11.6 MHz (90.6, 12.9)
   * - tt, 0.5 pF
     - 75.4 deg, 7.3 MHz (79.5, 7.6)
     - 73.3 deg, 6.6 MHz (77.2, 6.9)
     - 71.4 deg, 7.5 MHz (75.6, 7.9)
   * - ``ss_hot``, 0.1 pF
     - 92.9 deg, 8.5 MHz (100.5, 9.0)
     - 88.4 deg, 7.0 MHz (94.9, 7.4)
     - 91.9 deg, 8.5 MHz (99.7, 9.1)
   * - ``ss_hot``, 0.5 pF
     - 80.0 deg, 5.7 MHz (84.3, 6.0)
     - 77.3 deg, 5.2 MHz (81.4, 5.4)
     - 76.7 deg, 5.9 MHz (81.1, 6.1)
   * - ``ff_cold``, 0.1 pF
     - 76.8 deg, 14.1 MHz (83.3, 15.6)
     - 75.5 deg, 11.5 MHz (81.4, 12.6)
     - 75.1 deg, 14.3 MHz (81.7, 15.9)
   * - ``ff_cold``, 0.5 pF
     - 69.6 deg, 8.8 MHz (73.5, 9.2)
     - 67.9 deg, 8.1 MHz (71.6, 8.4)
     - 65.0 deg, 9.2 MHz (68.8, 9.6)

Every state holds 60 degrees: the least margin of an integrating state is 67.9 degrees and of the
reset state 65.0 degrees, both at ``ff_cold`` with 0.5 pF. The predictions stay within 9.8 % in
crossover and 8.1 % in margin. The layout's wiring (about 70 fF on ``OUT`` and 15 fF on ``D2``, which
the prediction leaves out) lowers the margin by 4 to 8 degrees against the schematic, which is what
the 6 degrees of design margin above the row were kept for. The OTA drew 5.70 uA at tt, 5.64 uA at
``ss_hot`` and 5.77 uA at ``ff_cold``, within 0.9 % of the prediction.

Crossing corners
----------------

The loop-gain deck of the sign-off run was run once outside CI at the six crossing corners of the plan, on
the extracted cells of commit 532e750, at both detector capacitances. The sizing predicts only at the
sign-off corners, so only the measured margins are given: the worse integrating state, and the reset state.

.. list-table::
   :header-rows: 1

   * - crossing
     - 0.1 pF: integrating, reset
     - 0.5 pF: integrating, reset
   * - slow and cold (ss, 2.97 V, -20 C)
     - 76.9, 75.8 degrees
     - 73.0, 70.6 degrees
   * - fast and hot at low supply (ff, 2.97 V, 85 C)
     - 83.6, 87.7 degrees
     - 72.2, 71.0 degrees
   * - slow transistors, fast passives (ss, 3.3 V, 27 C)
     - 78.7, 82.2 degrees
     - 67.7, 65.7 degrees
   * - fast transistors, slow passives (ff, 3.3 V, 27 C)
     - 75.5, 74.5 degrees
     - 76.6, 73.9 degrees
   * - skewed sf (3.3 V, 27 C)
     - 82.2, 83.1 degrees
     - 73.0, 71.1 degrees
   * - skewed fs (3.3 V, 27 C)
     - 82.8, 83.7 degrees
     - 73.6, 71.7 degrees

The least margin, 65.7 degrees in reset with 0.5 pF, is at slow transistors with fast passives.

Processor time
--------------

The loop-gain bench prints its own processor time. In the sign-off run above its six runs took 2.0
to 5.8 s each, 24 s in all, with four runs side by side. In the two-core CI run of commit 4c2d03f they
took 1.4 to 4.6 s each, 19 s in all, against the plan's budget of 2 processor-minutes. That whole
``.ci/run`` took 885 s of wall time and 21.9 processor-minutes (pump notes).


Layout
------

``aruslope.layout.ota`` and ``aruslope.layout.integrator`` draw both cells with the kit's PCells
(pmosHV, nmosHV, cmim, rppd, ntap1, ptap1) and join them with the project's router. Every device
instance carries its role from the sizing as GDS property 1, and both generators write the placement
record that the symmetry check reads.

``aru_ota`` is a column of three rings with the compensation beside and below it. At the top the PMOS
sources ``MB2``, ``M5`` and ``M7`` sit in an n-well ring tied to ``AVDD``, in three rows of units that
put every device's centroid on the middle of the block (``M7 M5 M5 M7``, ``M7 MB2 M7``, ``M7 M5 M5
M7``). Below them the input pair is one row in common centroid (``M1 M2 M2 M1``), in a well of its own
inside an n-well ring tied to ``TAIL``. The p+ ring tied to ``VSS`` holds the load mirror in the same
pattern, then the bias row (``MB0 MB1 MB0``) and the six units of ``M6``. Every one of the seven device
rows ends in a dummy of the row's size at both ends, with its drain, gate and source on the row's bulk,
so that LVS drops it. The nulling resistor stands right of the rings with both ends at its foot, level with the
foot of the NMOS ring. The Miller capacitor sits under that ring, so that its top plate leaves on a
TopMetal1 tab right beside the ``NZ`` end. Its bottom plate lands in its upper left corner, under the
NMOS ring, and no other net is routed under it.

The pins are Metal3 squares with labels in one row at the bottom. ``INP`` and ``INM`` rise on drawn
Metal3 trunks in reserved lanes up the left side of the column to the height of the pair's gates, and
the router joins only the tops of the trunks to the gates. Left to the router, ``INP`` ran 27 um beside
``D2`` down the middle of the column with 3.4 fF between them. With the lanes it keeps more than 1 um
from ``D1``, ``D2``, ``OUT`` and ``NZ`` on every metal above Metal1.

``aru_integrator`` holds ``aru_ota`` as a subcell on the left and the integration capacitor on its
right. No wire of the integrator crosses the subcell, and the pins that the two cells share sit right
under the subcell's pins. The reset switch sits in a p+ ring of its own under the capacitor's left
side, and the top plate leaves on a tab below the capacitor, right of the switch. ``SUM`` runs from
that tab straight down to its pin in a reserved corridor with a free track on each side, and ``INM``
and ``VINTREF`` have corridors of their own from the subcell's pins. The reset line has a fourth
corridor up the left side of the switch's ring and reaches the gate from above. The ring's inside
below the gate is kept for the drain on the left and the source on the right, so ``RST`` cannot run
between them, which is where the router first took it, 0.3 um from ``SUM``. A larger ``C_int`` of
several units is drawn as a row with its plates joined and one top plate exit.

The side bars of a tap ring are lengthened by at most 60 nm where the PCell would put their end
contacts closer than 0.18 um to the contacts of the bar across the corner (Cnt.b). A 1 um ntap1 bar
keeps its contacts 80 nm from its long edges, and about one ring height in six failed without it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Sizing estimate
   * - ``aru_ota``
     - 44.0 um by 78.1 um
     - 3440 um2
     - 1938 um2
   * - ``aru_integrator``
     - 108.0 um by 82.4 um
     - 8904 um2
     - 5856 um2

Both cells are clean in DRC, LVS and extraction in the sign-off run of the results above. The wiring
capacitances below come from ``signoff extract``, which writes the flat
netlists that the benches simulate. Each total is the sum of every coupling of the net in that netlist.

.. list-table::
   :header-rows: 1

   * - Net
     - Cell
     - Total
     - Largest parts
   * - ``D2``
     - ``aru_ota``
     - 15.5 fF
     - 9.9 fF to ``VSS``, 1.5 fF to ``OUT``, 1.0 fF to ``IBIAS``, 0.9 fF to ``TAIL``
   * - ``NZ``
     - ``aru_ota``
     - 5.2 fF
     - 3.5 fF to ``VSS``, 1.5 fF to ``OUT``, 0.2 fF to ``D2``
   * - ``OUT``
     - ``aru_ota``
     - 29.2 fF
     - 13.5 fF to ``VSS``, 7.3 fF to ``AVDD``, 2.9 fF to ``VBP``
   * - ``OUT``
     - ``aru_integrator``
     - 72.8 fF
     - 51.5 fF to ``VSS``, 7.4 fF to ``AVDD``, 5.1 fF to ``SUM``
   * - ``SUM``
     - ``aru_integrator``
     - 15.9 fF
     - 10.6 fF to ``VSS``, 5.1 fF to ``OUT``, 0.03 fF to ``RST``
   * - ``INM``
     - ``aru_integrator``
     - 7.1 fF
     - 3.1 fF to ``VSS``, 2.0 fF to ``VINTREF``, 1.4 fF to ``TAIL``

The bench adds its 150 fF allowance for the comparator on top of the 72.8 fF of wiring on ``OUT``,
and the 5.1 fF from ``SUM`` to ``OUT`` lies across ``C_int``. Magic leaves the body of the rppd as a node of its own, tied
to nothing, with about 11 fF to ``VSS`` and 0.2 fF each to ``SUM`` and ``OUT``. The kit's rppd model already carries the
body's capacitance to the substrate, so this node only adds a small coupling.

The planted fault ``pair_off_centroid`` draws the outer ``M1`` unit on the right one router step
further out. The symmetry check finds the pair's centroids 250 nm apart, over its 5 nm tolerance.
