gm/ID tables of the hv devices
==============================

Every transconductance that the sizing uses is read from a table of its corner, never from a fixed
gm/ID (finding R2 of the design review). ``aruslope.gmid`` builds these tables for
``sg13_hv_nmos`` and ``sg13_hv_pmos`` with one ngspice run per corner, and looks an operating point
up by corner, gate length, gm/ID (or current density) and bias.

The sweep
---------

Each corner's deck (``build/gmid/runs/CORNER/gmid.sp``, rendered from ``templates/gmid.sp.j2``) loads
the kit's hv models once and holds one 10 um wide instance of each device per gate length. All
instances of a type share their gate, drain and bulk sources. The PMOS sources are VCVS copies of the
NMOS ones with the sign turned, so one DC sweep drives both types. The run sweeps VGS and VDS in one
``dc`` command and repeats it for each source-bulk voltage with ``alter``, and writes each sweep as a
binary raw file. It runs with one ngspice thread.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - gate length
     - the kit's shortest (0.45 um NMOS, 0.4 um PMOS), then 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 5 and 10 um
   * - ``|VGS|``
     - 0 to 3.6 V in 20 mV steps
   * - ``|VDS|``
     - 0.05 to 3.55 V in 100 mV steps
   * - ``|VSB|``
     - 0, 0.25, 0.5, 0.75, 1, 1.5, 2, 2.5 and 3 V

The steps in VSB widen above 1 V, where only the switches of the pump use the table: their sources
sit at the references, and the PMOS of the plate-A transmission gate to ``VPUMPLO`` sees up to 2.5 V
from its n-well at ``AVDD``. ``Table.conductance`` gives the on-conductance of such a switch as ``ids /
vds`` at the smallest VDS, 50 mV, for a length on the grid.

From the operating point of every instance the run saves ``ids``, ``gm``, ``gds``, ``gmb``, ``vth`` and
``vdss``, and the capacitances. These are the intrinsic ones of the gate, drain and source rows as PSP
gives them (``cgg``, ``cgd``, ``cgs``, ``cdg``, ``cds``, ``cdb``, ``csg``, ``csd``, ``csb``, each
``-dQx/dVy`` and not reciprocal), the overlaps ``cgsol`` and ``cgdol``, and the junctions ``cjd`` and
``cjs``. The integrator's loop model needs all of them. Without the transcapacitance ``cdg`` of the
second stage it put the phase margin 6 to 9 degrees too high. The capacitances keep the sign that the
PSP model gives them.

The corners are the three sign-off corners and the six crossings of the plan. Only the process and
the temperature matter to a transistor table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
   * - ``tt``
     - tt
     - 27 C
   * - ``ss_hot``
     - ss
     - 85 C
   * - ``ff_cold``
     - ff
     - -20 C
   * - ``slow_cold``
     - ss
     - -20 C
   * - ``fast_hot_low``
     - ff
     - 85 C
   * - ``slow_fast_passives``
     - ss
     - 27 C
   * - ``fast_slow_passives``
     - ff
     - 27 C
   * - ``skew_sf``, ``skew_fs``
     - sf, fs
     - 27 C

The tables are stored as ``build/gmid/CORNER_DEVICE.npz`` (compressed, single precision), each with
its corner, process, temperature, device, width, the sweep grid, the ngspice version and the
processor time of its run. The PMOS table holds magnitudes of its currents and voltages.

Lookup
------

``gmid.lookup(corner, device, length, vds, vsb, gm_id=...)`` (or ``density=`` for ID/W in A/m)
returns ``vgs``, ``vth``, ``vdss`` and, per metre of width, ``ids``, ``gm``, ``gds``, ``gmb``,
``cgg``, ``cgd`` and ``cgs``. The point is solved on each of the eight neighbouring sweeps in length,
VSB and VDS, and the results are interpolated, geometrically where both values are positive, with
the length weight taken in log L. At a fixed gm/ID a device changes far more slowly with its bias
than at a fixed VGS, which is why we solve first and interpolate afterwards. gm/ID is solved on the
falling branch above its peak, so a request above the peak (weak inversion) or below the value at
3.6 V is refused, as are a length, VDS or VSB outside the grid, an unknown corner (``nokit`` in the
tests) and an unknown device.

At a grid point of length, VDS and VSB (1 um, 1.05 V and 0.5 V, with a gm/ID of 12), the lookup
agrees with a direct operating point within 0.28 % in current, gm and cgg at every corner, the worst
being ``ff_cold`` (``tests/test_gmid.py`` holds it to 1 %). Between grid points the looked-up
VGS carries a few millivolts of error. At 1.2 um, 1.0 V and 0.375 V with a gm/ID of 20 the current
at that VGS is within 8 % of the direct run, and the output conductance within 15 %.

Largest gm/ID at 1 uA
---------------------

The input pair of the OTA runs at about 1 uA per device, so its gm/ID is bounded by weak inversion
and by the width we allow. The command

.. code-block:: sh

   .venv/bin/python -m aruslope gmid-max                     # sg13_hv_pmos, 1 uA, VDS 1 V, tt and ss_hot
   .venv/bin/python -m aruslope gmid-max --width-max 20e-6 --corner ff_cold

prints, per corner, the peak gm/ID over every length with the width that would carry 1 uA at the
peak's current density, and the best gm/ID within the width limit. From the tables built on this
machine (``make``, 2026-12-20) it printed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak gm/ID (at L, width for 1 uA)
     - Best within 100 um
     - Best within 20 um
   * - ``tt``
     - 26.1 (0.4 um, 705 um)
     - 25.5 (0.4 um)
     - 22.7 (0.4 um)
   * - ``ss_hot``
     - 21.2 (0.4 um, 438 um)
     - 20.9 (0.4 um)
     - 19.1 (0.4 um)

These are a little above the plan's 21 at tt and 18 at ``ss_hot``, which assumed no particular
width. The weak-inversion limit ``1 / (n kT/q)`` bounds them: ``1 / UT`` is 38.7 at 27 C and 32.4
at 85 C, so ``n`` is about 1.5 here. The tests hold the peak of every corner between ``1 / (2 UT)``
and ``1 / UT`` at the corner's temperature.

``make`` also writes a plot per device (``build/gmid/sg13_hv_nmos.png`` and ``sg13_hv_pmos.png``):
gm/ID against current density at the shortest length, 1 um and 10 um, at the three sign-off corners.

Sweep time
----------

Each run prints the processor time of its ngspice process, which is also kept in
``build/gmid/sweep_seconds.json``. In the two-core CI run of commit 4c2d03f (``.ci/run`` on a fresh
clone under ``taskset -c 0,1``, two runs side by side) the nine corners took between
24.9 s (``ss_hot``) and 39.3 s (``fast_hot_low``) each,
294 s in all, which is about 5 % of the plan's CI budget of 100 processor-minutes.
The sweep grew twice in this release, from five to nine points of VSB and from nine to nineteen saved
quantities. Before both, the same runs took 14.7 to 18.1 s each (commit 731a299). Each table file is
now about 31 MB.

.. list-table::
   :header-rows: 1

   * - Corner
     - ngspice processor time
   * - ``tt``
     - 26.1 s
   * - ``ss_hot``
     - 24.9 s
   * - ``ff_cold``
     - 30.5 s
   * - ``slow_cold``
     - 29.0 s
   * - ``fast_hot_low``
     - 39.3 s
   * - ``slow_fast_passives``
     - 39.3 s
   * - ``fast_slow_passives``
     - 33.9 s
   * - ``skew_sf``
     - 36.4 s
   * - ``skew_fs``
     - 34.6 s
