Readout model and calibration
=============================

The counters outside the channel count the ``PUMP`` pulses of a frame and latch the clock stamps of
its pumps. In this release they are modelled in Python by ``aruslope.readout``, which turns the pump
and clock edges of a bench into stamps and reads them in both time-counter modes of the thesis
(*Counting and Integrating Microelectronics Development for Direct Conversion X-ray Imaging*, section
4.3.2). ``aruslope.calibration`` measures the offset and the gain from those readings and converts a
reading into a current.

Stamps and frames
-----------------

The comparator decides on the rising edge of ``CK``, the logic samples the decision on the falling
edge, and ``PUMP`` rises about 1 ns later for one clock period. The counters count the rising edges of
``CK``, so the stamp of a pump is the index of the last rising edge at or before the rising edge of
``PUMP``, and a pump decided on edge *k* carries stamp *k*. The first edge of the record is 0, which is
also where the continuous time counter is restarted. A pump is always followed by a recharge cycle,
so two stamps are at least 2 apart.

The model refuses edges that are not finite numbers, not strictly increasing, or that fall before the
first clock edge or more than one period after the last. Two pump edges in one clock cycle are refused
as well. A frame of length *L* starting at *s* holds the stamps from *s* up to but not including
*s* + *L*, so a pump stamped exactly on a boundary belongs to the frame that begins there.

Counter modes
-------------

.. list-table:: Symbols
   :header-rows: 1

   * - Symbol
     - Meaning
   * - *N*
     - pumps in the frame
   * - *TF*, *TL*
     - stamps of the first and last pump in the frame
   * - *s*
     - stamp of the frame start
   * - *TLp*
     - stamp of the last pump before the frame, in any earlier frame of the series
   * - *TFn*
     - stamp of the first pump after the frame
   * - *Q f*
     - packet times clock frequency (500 nA for 50 fC at 10 MHz), the current of one packet per cycle

In mode 2 the time counter restarts at the first pump of a frame and only ``TimeLast`` is read. This
is equation 4.3 of the thesis:

.. math::

   R_2 = \frac{(N - 1)\, Q f}{TL - TF}

In mode 1 the counter runs through the whole series. The charge already present at the frame start
is interpolated between the last pump before the frame and the first pump in it, as a fraction of a
packet, and the reading counts from the frame start:

.. math::

   \varphi = \frac{s - TLp}{TF - TLp}, \qquad R_1 = \frac{(N - \varphi)\, Q f}{TL - s}

A single pump in the frame gives *Q f* / (*TF* − *TLp*) this way, which is also the limit of the
formula when that pump sits on the frame start.

.. list-table:: Frames that are not read by the general formulas
   :header-rows: 1

   * - Case
     - Mode 1
     - Mode 2
   * - one pump, earlier pump exists
     - *Q f* / (*TF* − *TLp*)
     - none
   * - no earlier pump in the series
     - falls back to *R*\ :sub:`2`, none below two pumps
     - *R*\ :sub:`2`
   * - no pump, pumps on both sides
     - *Q f* / (*TFn* − *TLp*)
     - none
   * - no pump, no pump on one side
     - none
     - none

Worked example
^^^^^^^^^^^^^^

A regular train of one pump every 104 cycles at 50 fC and 10 MHz is 500 nA / 104 = 4.808 nA. Read in
frames of 1000 cycles, stamps 0, 104, 208 and so on give the table below. Mode 2 loses the part of
each frame before its first pump and after its last one, but for a regular train that costs nothing.
Mode 1 gives the exact rate in every frame because the interpolated charge makes up for the cycles
between the frame start and the first pump.

.. list-table:: Regular train, 1000-cycle frames
   :header-rows: 1

   * - *s*
     - *N*
     - *TF*, *TL*
     - *TLp*
     - *R*\ :sub:`2`
     - φ
     - *R*\ :sub:`1`
   * - 0
     - 10
     - 0, 936
     - none
     - 9 · 500 nA / 936
     - none
     - as *R*\ :sub:`2`
   * - 1000
     - 10
     - 1040, 1976
     - 936
     - 9 · 500 nA / 936
     - 64 / 104
     - (10 − 64/104) · 500 nA / 976
   * - 2000
     - 9
     - 2080, 2912
     - 1976
     - 8 · 500 nA / 832
     - 24 / 104
     - (9 − 24/104) · 500 nA / 912
   * - 3000
     - 10
     - 3016, 3952
     - 2912
     - 9 · 500 nA / 936
     - 88 / 104
     - (10 − 88/104) · 500 nA / 952

Every entry equals 500 nA / 104. The stamps are quantized to one clock period at each end of an
interval, and that spread is part of every predicted reading.

Over several consecutive frames the mode 1 reading is taken as one interval from the first frame
start to the last pump, with the same interpolation at the start. Such a series reports its pump count
and its resolution *Q f* divided by its length in cycles. A series without any pump reads 0 within that
resolution. A series with one pump and no pump before it gives no reading and is refused.

Ideal pump train
^^^^^^^^^^^^^^^^

``readout.train`` builds the stamps of an ideal channel for a current and a packet. The charge starts
at a given value and grows by *I* / *f* per cycle. On edge *k* the channel pumps when the charge is
not negative and edge *k* − 1 was not a pump, and one packet is then taken off. Currents at or above
full scale (*Q f* / 2, 250 nA at 50 fC) are refused. Near full scale the train pumps on every second
cycle.

Offset
------

The offset reading ``R0`` is measured, never assumed zero. It is the mode 1 reading over consecutive
zero-input frames, and the series must resolve 10 pA, that is *Q f* / (frames × *L*) must not exceed
10 pA. At 50 fC and 10 MHz this takes 50000 cycles (5 ms), so at least 16 frames of 320 us. A shorter
series is refused with the resolution it reaches and the number of frames it needs. With no pump over
the whole series ``R0`` is 0 and its bound is the resolution of the series.

The worked case is finding S1 of the design review. With 0.15 nA of leakage at ``IN`` the pumps are
3333 cycles apart, so a single 320 us frame holds one pump or none and resolves only 0.156 nA. Taking
``R0`` = 0 from such a frame, the reference frame reads 4.85 nA, ``g`` is 1.032, and 200 nA converts
to 194.0 nA, 3 % low. Over 32 frames of 320 us (10.24 ms) the model finds 31 pumps and ``R0`` =
0.150 nA.

Gain
----

The 4.7 nA reference frame gives ``Rref``, read in mode 1 when a pump before the frame exists and in
mode 2 otherwise. The gain is

.. math::

   g = \frac{R_\mathrm{ref} - R_0}{I_\mathrm{ref}}

The stamp quantization of two clock periods over the span of the frame's pumps must stay within the
calibration residue of 0.25 %, so 2 / (*TL* − *TF*) must not exceed 0.0025 and the span must be at
least 800 cycles. At 4.7 nA (one pump every 106.4 cycles) that is 9 pumps. A 100 us frame of an
ideal train holds 9 or 10 pumps spanning at least 851 cycles, and a 20 us frame is refused. The message names the pump
count, the count needed and the reference current. A frame with fewer than two pumps, or one that
reads no more than ``R0``, is refused as well.

The gain and offset hold at the supply and temperature where they were measured, so the calibration
is run again after either changes. The short form on the transfer bench measures both in the same run
as the readings it converts, so its rows hold for a calibration at each corner.

Conversion
----------

A reading ``R`` is converted as (``R`` − ``R0``) / ``g``. For the case of S1 the model gives the
figures below, with the reference frame built at 4.85 nA (source plus leakage) and the 200 nA input at
200.15 nA over a 100 us frame.

.. list-table:: 200 nA with 0.15 nA of leakage
   :header-rows: 1

   * - Offset
     - ``R0``
     - ``g``
     - mode 2 frame
     - mode 1 frame
   * - assumed zero
     - 0
     - 1.0319
     - 193.92 nA (−3.04 %)
     - 194.02 nA (−2.99 %)
   * - 32 frames of 320 us
     - 0.150 nA
     - 1.0000
     - 199.96 nA (−0.02 %)
     - 200.06 nA (+0.03 %)

Short form on the transfer bench
--------------------------------

Simulating 10 ms of zero input for every run of the transfer bench would take too long, so the bench
uses a short form of the same calibration. Over any segment the charge that leaves ``IN`` equals the packets pumped plus the
change of charge on ``C_int``. The zero segment gives the leakage from the drift of ``OUT`` and this
charge balance. The 4.7 nA segment gives the effective packet. From the leakage and the effective
packet, ``readout.train`` builds the zero-input and reference frame readings that the long form would
see, and ``R0`` and ``g`` follow from them as above.

Results
-------

The transfer bench's figures are in the channel notes.
