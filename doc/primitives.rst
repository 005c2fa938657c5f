Primitives datasheet
====================

The cells of the reference are drawn by six procedures of the Tcl package
``gorgebias``: the npn13G2 array, the rppd array, the common-centroid MOS row
``mirror_cc``, the interdigitated pair ``pair_id``, and the substrate and
n-well rings. A block joins them with the wiring procedures described under
Wiring of a block. Each test cell sits in its own substrate ring and is signed off
by ``signoff run signoff/primitives.toml``, which runs the kit's KLayout DRC
deck, LVS by Magic extraction and netgen, and the benches on the extracted
netlists. Every figure below comes from that run with signoff 1.6c on the
committed sources, at the corners of the locked primitives limits (tt, slow
and fast at 27 C) unless a temperature is named. The figures of the npn13G2
array and of the rppd cells were made at earlier commits and were the same in
the run at commit 2ed49b6 on a clean clone (2026-12-25), which made every
figure of the MOS cells. The hand calculations beside them were made for this
datasheet.

A primitive labels its terminals on metal with the net names it is given and
makes no port, so that a block drawn from primitives keeps its own ports and
its schematic's net names. The script of a test cell ends with
``gorgebias::make_ports``, which turns the labels drawn into that cell into
ports.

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

``rppd_array`` also takes one unit count for each resistor. Unequal counts
fill one half of the row with each resistor's units spread evenly and mirror
it, so that every resistor's centroid lies at the middle of the row. The odd
unit of a resistor with an odd count sits in the middle. The test cell
``rppd_unequal`` holds resistors A, B and C of 2, 20 and 16 units of 1 x 3 um,
the ratios of R1, R2A and R2B of ``ref10u`` (10, 100 and 80 units).

.. list-table:: ``rppd_unequal``, 10 uA forced into each resistor
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Hand calculation at tt
   * - A (kOhm)
     - 1.682
     - 1.836
     - 1.527
     - 1.667
   * - B (kOhm)
     - 16.82
     - 18.36
     - 15.27
     - 16.67
   * - C (kOhm)
     - 13.45
     - 14.69
     - 12.22
     - 13.33
   * - B / 10 A - 1 (%)
     - 2.2e-5
     - 2.4e-5
     - 2.0e-5
     - 0
   * - C / 8 A - 1 (%)
     - 1.7e-5
     - 1.9e-5
     - 1.5e-5
     - 0

The hand figures use the unit model above, 0.833 kOhm for a 1 x 3 um unit.
Every unit carries its own heads, so the ratios equal the unit counts, and
the rows ask for the ratios within 0.1 %.

MOS rows
--------

``mirror_cc`` and ``pair_id`` draw a single row of thick-oxide fingers
(``sg13_hv_nmos`` or ``sg13_hv_pmos``) from Magic's own device layers, so
that fingers of two devices can share one diffusion. Options are given as
key and value over a dictionary of defaults.

.. list-table::
   :header-rows: 1

   * - Option
     - ``mirror_cc``
     - ``pair_id``
     - Meaning
   * - ``device``
     - ``sg13_hv_pmos``
     - ``sg13_hv_nmos``
     - kit device
   * - ``w``, ``l``
     - 12, 6
     - 80, 6
     - width and length in um of one unit (``mirror_cc``) or one device (``pair_id``)
   * - ``fingers``
     - 2
     - 8
     - fingers of that unit or device, each ``w / fingers`` wide
   * - ``units``
     - none
     -
     - each name with its number of units; one name draws a single transistor
   * - ``names``
     -
     - none
     - the two devices, A and B
   * - ``nets``
     - none
     - none
     - each name with its drain, gate and source nets
   * - ``dummies``
     - 1
     - 1
     - dummy fingers at each end
   * - ``dummy_net``
     - VDD
     - VSS
     - net of a dummy on its own diffusion (by default the supply of the device type); refused for a shared pair
   * - ``diffusion``
     -
     - ``separate``
     - ``shared`` for a common source, ``separate`` for a pair with no common terminal

``mirror_cc`` splits every name's fingers evenly between two mirrored halves
of the row, in runs of two, and places the names' single fingers side by side
at the inner end of each half. Every name with an even number of fingers then
has its centroid exactly at the middle of the row. The row is cut into
diffusion islands of two fingers, each pair facing on a common net, and the
end dummies stand on islands of their own. A row with an odd number of
fingers pairs its first finger with the inner dummy on the left. Where two
neighbours share no net, or an odd row has no dummy, every finger gets an
island of its own. A single name is one island.

``pair_id`` with ``diffusion separate`` draws islands of two fingers of one
device, in the order ABBA ABBA of islands, and islands of one finger where
the finger count is odd. With ``diffusion shared`` the fingers run ABBA ABBA
on one island, and the dummies at its ends take the net of the end strip on
gate, drain and source, so that they carry no current and drop out of LVS.

Every finger of a matched set must see the same diffusion around it. With SA
and SB the distances from a gate to the two ends of its island, the devices
of a row must have the same multiset of unordered {SA, SB} over their
fingers, scaled to a common finger count, on the 5 nm grid. In a shared
island this cannot hold together with a common centroid, so there no matched
finger may sit at an island end instead. The generator computes SA and SB
from its own placement and refuses a row that breaks the rule, naming the
device and the figures. The hv MOS models of the kit carry no stress term, so
no simulation shows the effect, and the rule is a layout rule only.

Each diffusion strip is contacted over the width of the finger and rises on
Metal1 to a Metal2 track above the row, one track for each net. Each gate has
a contacted poly pad below the row and rises to a track below it. A net on
both a gate and a diffusion (a diode connection) is joined by a Metal3 strap
at the left end. Dummy fingers tie their gate to their own diffusions on
Metal1 and rise to the track of their net. Each track carries its net's label
at its left end, and ``gorgebias::tie`` carries a track to a ring or a wire of
the caller.

.. list-table:: Rules of the generator
   :header-rows: 1

   * - Rule
     - Value (um)
   * - contact area, diffusion and poly
     - 0.54
   * - contact area to gate
     - 0.14
   * - diffusion, poly and Metal1 beyond a contact area
     - 0.14, 0.07, 0.06
   * - gate length, least
     - 0.5
   * - finger width, least
     - 0.3
   * - finger width below which the diffusion is a dog-bone
     - 0.82
   * - dog-bone's wide part to the gate
     - 0.14
   * - diffusion to diffusion between islands
     - 0.42
   * - n-well beyond PMOS diffusion
     - 0.62

Magic cuts contacts on a fixed 0.34 um lattice. A contact area of 0.54 um
always holds one cut wherever the row is placed, and the diffusion, poly and
metal around the area are sized from the area, not from the cut. A contacted
strip is therefore 0.82 um tall. A narrower finger gets a dog-bone diffusion:
the strips keep their 0.82 um, centred on the finger, and stand 0.14 um off
the gate poly, and the gate's pad moves down to clear them. The least finger
is 0.3 um, the width of the start-up devices of ``ref10u``, and widths keep
to the 10 nm grid so that a dog-bone's centre lies on the 5 nm grid.

.. list-table:: MOS test cells
   :header-rows: 1

   * - Cell
     - Devices
     - Row, left to right
   * - ``mirror_p``
     - MP1, MP2 and MP3 of ``ref10u``, 1, 1 and 2 units of 12/6 in 2 fingers
     - D | MP3 MP3 | MP1 MP2 | MP2 MP1 | MP3 MP3 | D, in ``ring_nwell``
   * - ``mirror_n``
     - MNS1 and MNS2 of ``ref10u``, 1 and 12 units of 2/2, MNS1 diode-connected
     - D MNS2 | MNS2 MNS2 | MNS2 MNS2 | MNS2 MNS1 | three times MNS2 MNS2 | D
   * - ``pair_n_sep``
     - MN1 and MN2 of ``ref10u``, 80/6 in 8 fingers, MN1 diode-connected
     - D | AA | BB | BB | AA | AA | BB | BB | AA | D
   * - ``pair_n_shared``
     - MA and MB, 20/2 in 4 fingers, common source
     - D ABBA ABBA D on one diffusion, the dummies on ``da``
   * - ``ring_nwell_test``
     - one 4/1 PMOS
     - in ``ring_nwell`` inside ``ring_sub``
   * - ``single_n``
     - MNS4 (0.5/4) and MNI (1/0.5) of ``ref10u`` and a 0.3/20 NMOS, each drawn alone
     - one row each, stacked
   * - ``single_p``
     - MPS1 (0.3/30) and MPI (1/0.5) of ``ref10u``, each drawn alone
     - one row each, stacked, in ``ring_nwell``

A bar in the row column marks a break between diffusions, and D a dummy
finger. ``mos_column`` stacks single transistors, each a ``mirror_cc`` of
one name with one finger and no dummies, 6 um apart, so that every row can
carry its source track to a ring at the left. ``single_n`` and ``single_p``
are drawn with it.

Diffusion surroundings
----------------------

The figures below were measured by ``layout/surroundings.py`` on the GDS
files of the clean-clone run at commit 2ed49b6, from the Activ islands and
the gates (Activ under GatPoly) alone, and agree with the generator's own
placement within 1 nm in the unit tests. The figures of commit df617d9,
measured by the same script, are given for comparison. Each pair is {SA, SB}
in um, with the number of fingers that see it.

.. list-table:: {SA, SB} of the matched fingers
   :header-rows: 1

   * - Cell
     - Device
     - Commit 2ed49b6
     - Commit df617d9
   * - ``mirror_p``
     - MP1, MP2, MP3
     - every finger {0.82, 7.64}
     - MP1 2 x {0.82, 7.64}, MP2 2 x {14.46, 21.28}, MP3 2 x {0.82, 34.92} and 2 x {7.64, 28.1}
   * - ``mirror_n``
     - MNS1, MNS2
     - every finger {0.82, 3.64}
     - MNS1 {0.82, 20.56}, the twelve MNS2 from {0.82, 17.74} to {9.28, 9.28}
   * - ``pair_n_sep``
     - MN1, MN2
     - every finger {0.82, 7.64}
     - MN1 2 x {0.82, 0.82} and 6 x {0.82, 7.64}, MN2 8 x {0.82, 7.64}
   * - ``pair_n_shared``
     - MA
     - 2 x {3.64, 23.38}, 2 x {12.1, 14.92}
     - 2 x {0.82, 20.56}, 2 x {9.28, 12.1}
   * - ``pair_n_shared``
     - MB
     - 2 x {6.46, 20.56}, 2 x {9.28, 17.74}
     - 2 x {3.64, 17.74}, 2 x {6.46, 14.92}

The MA and MB fingers of ``pair_n_shared`` still differ, as a shared island
with a common centroid must, but the nearest matched finger now lies a dummy
gate (3.64 um) from the island end where MA's end fingers lay 0.82 um from it.

``mirror_n`` holds 13 matched fingers, an odd count, so the left dummy shares
an island with the first MNS2 and the right dummy stands alone. MNS1's gate
therefore sits 0.62 um left of the middle of the row, and 0.31 um from the
centroid of MNS2. This does not matter for the start-up mirror. Its ratio is
set by random mismatch, 8 % sigma from a 3.6 mV threshold sigma of the
difference, while even a threshold gradient of 1 mV per mm across the die
moves MNS1 against MNS2 by 0.31 uV, about 1e-4 of that sigma.

Matching of the MOS cells
-------------------------

The bench ``mos`` holds the outputs of each mirror at the voltage of its
diode-connected input, so that only mismatch and layout move the ratio. MP2
is the input of ``mirror_p`` at 5 uA and MNS1 of ``mirror_n`` at 0.1 uA, the
currents these devices carry in the reference. The offset of ``pair_n_sep``
is taken from the current of MN2 at the gate voltage of MN1 (5 uA), divided
by gm/Id of MN1. ``pair_n_shared`` has both sides diode-connected at 5 uA,
and its offset is the difference of the two gate voltages. gm/Id is measured
by the bench from a 1 % step of the input current, with tolerances tight
enough that the step itself is resolved, and the first operating point is
read from its own plot at full precision. Carried as an ngspice string it
kept six digits, which spread gm/Id of MP2 over the samples by 7e-3 where
the step itself gives 1.4e-3. The unit tests run the bench on
stand-in cells of exponential devices whose ratios, offsets and gm/Id are
known, where ngspice's default tolerances had put gm/Id 0.5 % low.

The kit gives every device a threshold sigma of A / sqrt(W L), with A of
4.5 mV um for ``sg13_hv_pmos`` and 7 mV um for ``sg13_hv_nmos``, and a
current-factor sigma of 0.4 and 0.5 % um. The hand figure of a ratio error is
gm/Id times the threshold sigma of the difference, combined with the
current-factor term. The rows ask the simulated spread to lie within 0.7 to
1.3 times the hand figure, which the estimate from 40 samples meets at about
three of its own standard deviations, and which a factor of 2 fails.

.. list-table:: Matching, 40 seeds at tt
   :header-rows: 1

   * - Figure
     - gm/Id (1/V)
     - Threshold sigma of the difference (mV)
     - Hand figure
     - Simulated
     - Row
   * - MP1 / MP2 - 1 (%)
     - 4.516
     - 0.750
     - 0.345
     - 0.371
     - 0.24 to 0.45
   * - MP3 / 2 MP2 - 1 (%)
     - 4.516
     - 0.650
     - 0.299
     - 0.262
     - 0.21 to 0.39
   * - MNS2 / 12 MNS1 - 1 (%)
     - 22.00
     - 3.643
     - 8.0
     - 7.97
     - 5.6 to 10.4
   * - MN1 and MN2 offset (mV)
     - 14.97
     - 0.452
     - 0.452
     - 0.417
     - 0.32 to 0.59
   * - MA and MB offset (mV)
     -
     - 1.565
     - 1.567
     - 1.409
     - 1.10 to 2.04

At commit df617d9 the simulated spreads were 0.353, 0.348, 7.14, 0.478 and
1.536 in the same order. The kit draws mismatch for each extracted device,
and the new rows extract their fingers in another order, so the same seeds
give other samples. Each estimate from 40 samples carries about 11 % of
statistical error, and every figure stays within its row.

Without mismatch every ratio error lies under 2e-7 % and every offset under
2e-7 mV at the three corners, against rows of 0.1 % (0.5 % for MNS2) and
0.05 mV, which a wrong unit count or a swapped wire fails by far. gm/Id moves
by under 3 % between the corners (MP2 4.410 to 4.617, MNS1 21.72 to 22.28, MN1
14.69 to 15.26). The start-up mirror is matched poorly on purpose, because
its 2/2 units are sized for a small injection, not for accuracy.

N-well ring
-----------

``ring_nwell`` draws a closed ntap ring, at least 0.78 um wide, outside a
given box and tied to VDD on Metal1, in an n-well that covers the box and
reaches 0.62 um past the ring. It returns the well's outline, around which
the caller places the substrate ring. The 4/1 PMOS of ``ring_nwell_test``,
diode-connected at 5 uA, has a VSG of 0.919 V at tt, 0.978 V at slow and
0.860 V at fast (row 0.7 to 1.2 V), and the schematic gives the same 0.919 V
at tt.

Substrate ring
--------------

``ring_sub`` draws a closed ptap ring outside a given box, at least 0.78 um
wide, on Metal1 labelled ``VSS``. The contact area is kept 0.14 um inside the
diffusion, because Magic places contact cuts on a fixed 0.34 um lattice up to
the edge of the contact area, and a ring flush with it failed Cnt.c and Cnt.g2
in the kit deck. The 0.5 um contact area that remains always holds a column of
cuts. ``ring_sub`` and ``ring_nwell`` draw their sides with one helper and
differ only in the diffusion, the contact and the well.

Wiring of a block
-----------------

A block joins its primitives with the wiring procedures of ``route.tcl``.
The primitives draw nothing on Metal5, and Metal4 only inside an npn13G2
array, so the wiring runs above them. Each point of a net is carried up to
Metal4 by a via stack and dropped vertically on Metal4 to a bus of its net on
Metal5. Buses run horizontally in a band that the block reserves, and the
band holds them on tracks 1 um apart, each net's span on the lowest track
whose last span ends at least 1 um before it.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Use
   * - ``route_point NET X Y LEVEL``
     - a point of a net on Metal1 to Metal4
   * - ``route_exits ROW NETS X``
     - each listed track of a MOS row carried right on Metal2 to a point of
       its own, from x onwards
   * - ``route_next X``, ``route_free X``
     - the first free drop at or right of x, and whether x is free
   * - ``route_buses Y COUNT``
     - the drops and buses, in a band of ``COUNT`` tracks from y upwards
   * - ``relabel NAMES``
     - terminals of a primitive labelled with the block's net names
   * - ``trial COMMAND``
     - the result of a drawing call made in a scratch cell, which sizes a
       part before it is placed
   * - ``npn_columns X Y``
     - the Metal4 columns of an npn13G2 array drawn at x y

Every drop keeps 1 um from every other, and ``route_point`` refuses one that
does not. Two drops of different nets can then never touch, since the only
other Metal4 is inside an npn array, and a block places its arrays where
their columns are free. ``route_buses`` refuses a net with a single point and
a band too small for its nets before it draws anything. ``relabel`` is needed
because Magic names a net with more than one label after the label it finds
first in the layout, whatever the name, so the npn terminal ``C1`` could
name the net ``va``.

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
   * - ``rppd_unequal``
     - 1299.3
     - 73.4
     - clean
     - 38 devices, 7 ports
   * - ``ring_nwell_test``
     - 195.7
     - 4.1
     - clean
     - 1 device, 4 ports
   * - ``mirror_p``
     - 1621.4
     - 79.9
     - clean
     - 4 devices, 6 ports
   * - ``mirror_n``
     - 578.0
     - 34.6
     - clean
     - 2 devices, 3 ports
   * - ``pair_n_sep``
     - 3014.4
     - 214.5
     - clean
     - 2 devices, 5 ports
   * - ``pair_n_shared``
     - 599.0
     - 39.6
     - clean
     - 2 devices, 6 ports
   * - ``single_n``
     - 772.0
     - 17.0
     - clean
     - 3 devices, 8 ports
   * - ``single_p``
     - 937.5
     - 21.3
     - clean
     - 2 devices, 6 ports

The LVS column gives the devices and ports of each schematic. The extracted
fingers of one device are merged and the dummies, whose terminals are all on
one supply, are dropped before they are compared. Density and antenna rules are not run by the sign-off on these
cells, and the wiring capacitance is extracted without wire resistance.
``pair_n_sep`` measures 142.6 x 21.1 um with its ring in its single row, and
``mirror_p`` 80.9 x 20.0 um. The reference's floorplan
plans 60 x 30 um for the mirrors and the pair, which two rows would suit
better, and the generator draws one row only.
