Primitives datasheet
====================

The central cells of the reference are drawn by three procedures of the Tcl
package ``gorgebias``. Each test cell sits in its own substrate ring and is
signed off by ``signoff run signoff/primitives.toml``, which runs the kit's
KLayout DRC deck, LVS by Magic extraction and netgen, and the benches on the
extracted netlists. Every figure below comes from that run, made on
2026-12-25 with signoff 1.6c on the committed sources, at the corners of the
locked primitives limits (tt, slow and fast at 27 C) unless a temperature is
named. The hand calculations beside them were made for this datasheet.

npn13G2 array
-------------

``npn_array`` places nine copies of the kit's npn13G2 cell (one emitter of
0.07 x 0.9 um each) on a pitch of 5.8 x 6.21 um, at which the p+ rings of
neighbouring cells coincide. The centre unit is Q1 and the eight ring units
are Q2. Collector and base are taken up to Metal3 tracks, the emitter from its
Metal2 plate, and each group ends on three Metal4 columns above the array.

.. list-table:: ``npn3x3``, 5 uA into each diode-connected group
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Hand calculation
   * - delta-VBE at 27 C (mV)
     - 55.17
     - 55.20
     - 55.13
     - 53.78 (VT ln 8)
   * - delta-VBE at -40 C (mV)
     - 42.40
     - 42.44
     - 42.36
     - 41.78
   * - delta-VBE at 125 C (mV)
     - 74.35
     - 74.39
     - 74.32
     - 71.34
   * - sigma of delta-VBE, 40 seeds at tt (mV)
     - 2.56
     -
     -
     - 2.74

The measured delta-VBE lies 1.5 to 4.2 % above VT ln 8, the most at 125 C.
The hand figure for sigma takes the kit's 10 % area sigma on each instance,
so the 1:8 ratio carries sqrt(0.1² + 0.1²/8) = 10.6 % and delta-VBE moves by
VT times that. The array occupies 712.7 um² with its ring.

Note that Magic alone extracts the kit cell with one unconnected emitter. The
sign-off extraction mends this, and the project's unit tests count devices
and collector nets only.

rppd array
----------

``rppd_array`` places rppd units from the kit's Magic generator with
``bar 0``, one column each, in the order ABBA ABBA for two resistors (A B C C
B A for three). Consecutive units of one resistor are joined on Metal3 tracks,
alternately below and above the row, and the free ends rise to Metal2 pins.
Dummy units at each end are tied to the substrate ring by Metal1 straps.
Magic writes no EXTBlock, so ``layout/extblock.py`` adds it 0.2 um beside and
0.18 um beyond the resistor poly in every cell that holds a body.

.. list-table:: Resistance of one resistor, 10 uA forced
   :header-rows: 1

   * - Cell
     - Units
     - tt (kOhm)
     - slow (kOhm)
     - fast (kOhm)
     - Hand calculation at tt (kOhm)
   * - ``rppd_pair``
     - 4 of 0.5 x 4 um
     - 8.685
     - 9.498
     - 7.873
     - 8.685, used to fit the head resistance
   * - ``rppd_pair_wide``
     - 4 of 2 x 12 um
     - 6.343
     - 6.963
     - 5.723
     - 6.34
   * - ``rppd_trio``
     - 3 of 1 x 3 um
     - 2.522
     - 2.753
     - 2.291
     - 2.50
   * - ``ring_sub_test``
     - 1 of 0.5 x 2 um
     - 1.156
     - 1.257
     - 1.054
     - 1.14

The hand figures take 260 Ohm per square over the drawn length and the
model's width plus 6 nm, and a head resistance of 0.116 kOhm for a 0.5 um
unit, scaled inversely with width. The head figure is fitted to the tt value
of ``rppd_pair``, so that row is no independent check. The slow and fast
corners move the sheet resistance by +10 % and -10 %.

.. list-table:: Matching of two resistors, 40 seeds at tt
   :header-rows: 1

   * - Cell
     - 3 sigma of the difference
     - Limit
     - Status
   * - ``rppd_pair``
     - 2.99 %
     - 1 % (stretch)
     - missed
   * - ``rppd_pair_wide``
     - 0.74 %
     - 1 %
     - met

Mismatch falls with the square root of area as expected. Scaling the
``rppd_pair`` figure by the area ratio of 12 predicts 0.86 % for the wide
pair. Without mismatch the two resistors of each pair agree within 1e-12 %.

Substrate ring
--------------

``ring_sub`` draws a closed ptap ring outside a given box, at least 0.78 um
wide, on Metal1 labelled ``VSS``. The contact area is kept 0.14 um inside the
diffusion, because Magic places contact cuts on a fixed 0.34 um lattice up to
the edge of the contact area, and a ring flush with it failed Cnt.c and Cnt.g2
in the kit deck. The 0.5 um contact area that remains always holds a column of
cuts.

Layout checks
-------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - Wiring capacitance (fF)
     - DRC
     - LVS
   * - ``npn3x3``
     - 712.7
     - 41.5
     - clean
     - 9 devices, 7 ports
   * - ``rppd_pair``
     - 243.6
     - 12.4
     - clean
     - 8 devices, 5 ports
   * - ``rppd_pair_wide``
     - 715.3
     - 45.5
     - clean
     - 8 devices, 5 ports
   * - ``rppd_trio``
     - 441.8
     - 19.2
     - clean
     - 9 devices, 7 ports
   * - ``ring_sub_test``
     - 81.6
     - 1.1
     - clean
     - 1 device, 3 ports

Density and antenna rules are not run by the sign-off on these cells, and
the wiring capacitance is extracted without wire resistance.
