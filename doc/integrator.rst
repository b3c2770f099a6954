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

``aruslope.integrator`` sizes every device from the gm/ID tables. The densities are set at the typical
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

The predictions come from a nodal analysis of the whole small-signal circuit (``aruslope.loop``), with
the loop opened by the same probe that the bench uses (Tian's double injection between ``SUM`` and
``INM``). Every transistor contributes its gm, gds and gmb from its corner's table, and its intrinsic
capacitances as PSP gives them (the charge matrix, ``c_xy = -dQx/dVy``), plus its overlaps and
junctions. The nonreciprocal part matters: the transcapacitance ``cdg`` of the second stage lags the
loop by about 25 degrees at 100 MHz, and without it the model put the margin 6 to 9 degrees too high.
The mirrors are solved with their drains where they sit, so each current carries its channel-length
modulation. In the pump state plate B appears as its capacitance behind the time constant of the pump
switch that the pump notes predict, and in the other states the open switch leaves its junction on
``IN``. The rppd adds its own capacitance to the substrate, half at each end.

On the schematic netlist the model agrees with the bench within 6 % in crossover and 2.3 % in phase
margin at the three corners and both detector capacitances, and within 0.9 % in the OTA supply
current (``signoff sim signoff/channel.toml loopgain --corner CORNER --schematic``, 2026-12-20).
