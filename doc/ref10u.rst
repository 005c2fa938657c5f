ref10u datasheet
================

``ref10u`` sources 10 uA from a 3.0 to 3.6 V supply. The current is set by a
delta-VBE/R loop of npn13G2 devices in a 1:8 ratio with rppd resistors, to
which a VBE/R2 term is added on each side so that the temperature slopes of
the two terms cancel. A cascoded sg13_hv_pmos mirror closes the loop and
gives a 1:2 copy at IOUT. A start-up branch injects current while the core
is dead and lets go once ``ng`` has risen, and EN low turns every branch off.

The block is drawn as an xschem schematic (``blocks/ref10u/ref10u.sch``) and
as a layout from the project's primitives, and its rows are judged on the
netlist extracted from that layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - ground and the only substrate net
   * - EN
     - input
     - active high, driven to VDD when high; low turns the block off
   * - IOUT
     - output
     - sources 10 uA into a load between 0 V and VDD - 1.2 V

Circuit
-------

Q1 (four units, at ``va``) and Q2 (32 units, at ``vb`` over R1 to ``ve``)
are both diode-connected, so VCE equals VBE. R2A loads ``va`` and R2B loads
``vb``. R2B is 20 % lower than R2A, which keeps the loop gain clearly above one
at every current below the operating point. The NMOS pair MN1 and MN2 holds
``va`` and ``vb`` equal. MN2 is cascoded by MN2C, whose gate ``nc`` is two
NMOS diodes above VSS fed by the copy MP4, so the drain of MN2 no longer
follows the supply.

The PMOS mirror MP1, MP2 and the output pair MP3 share the gate ``pg``, and
their cascodes share ``pc``, which is set by the long diode MPB carrying a
copy of the bias current (MN5 mirrors MNA). MP2 is diode-connected through its
cascode.

The start-up biases MNS1 from the long PMOS MPS1. MNS2, twelve times as wide
as MNS1 at the same length, mirrors that current and pulls ``pg`` down
through the switch MNS3 while the sense transistor MNS4 sees ``ng`` low and
leaves ``su`` high. Once ``ng`` passes the threshold of the long, narrow MNS4,
``su`` falls and the injection stops. The threshold must lie below the lowest
operating ``ng``, which the dc bench puts at 1.158 V (fast, 125 C). The
pull-down is a mirror, so its current scales with its W/L, and the weak
start-up fault of the specification (W of 0.3 um, ten times the length) cuts
its W/L by a factor of 800.

EN low drives ``enb`` high through the inverter MPI and MNI. MPD1 then pulls
``pg`` to VDD, MND1 pulls ``ng`` to VSS, and MPS1 and MPS2 turn off, so no
branch carries current. EN high must reach VDD, because MPD1 and MPI take their
gates from EN, and a high level about a PMOS threshold below VDD turns MPD1 on,
which at the fast corner, 125 C makes the output current fail its row.

.. list-table:: Devices (every MOS is sg13_hv_nmos or sg13_hv_pmos, W and L in um)
   :header-rows: 1

   * - Device
     - Type
     - Size
     - Connection
   * - Q1
     - npn13G2
     - 4 units
     - collector and base at ``va``, emitter at VSS
   * - Q2
     - npn13G2
     - 32 units
     - collector and base at ``vb``, emitter at ``ve``
   * - R1
     - rppd
     - 10 units of 1 x 10.9
     - ``ve`` to VSS, 28.8 kOhm
   * - R2A
     - rppd
     - 100 units of 1 x 10.9
     - ``va`` to VSS, 288 kOhm
   * - R2B
     - rppd
     - 80 units of 1 x 10.9
     - ``vb`` to VSS, 230 kOhm
   * - MN1, MN2
     - NMOS
     - 80 / 6, 8 fingers
     - sources at ``va`` and ``vb``, gates at ``ng``, MN1 diode-connected
   * - MN2C
     - NMOS
     - 20 / 1, 2 fingers
     - gate ``nc``, from ``n2`` to ``pg``
   * - MP1, MP2
     - PMOS
     - 12 / 6, 2 fingers
     - gates at ``pg``
   * - MP3
     - PMOS
     - two of 12 / 6
     - gates at ``pg``, drain ``pm3``
   * - MP1C, MP2C
     - PMOS
     - 10 / 1
     - gates at ``pc``, drains at ``ng`` and ``pg``
   * - MP3C
     - PMOS
     - 20 / 1, 2 fingers
     - gate at ``pc``, drain at IOUT
   * - MP4
     - PMOS
     - 2.4 / 6
     - copy of the core current into ``nc``
   * - MNB, MNA
     - NMOS
     - 1 / 10 and 10 / 1
     - diodes from ``nc`` to VSS
   * - MN5, MPB
     - NMOS, PMOS
     - 10 / 1 and 1 / 15
     - copy of the bias current into the diode that sets ``pc``
   * - MPS1, MNS1
     - PMOS, NMOS
     - 0.3 / 30 and 2 / 2
     - start-up bias ``sb``
   * - MNS2
     - NMOS
     - 12 / 2, 2 fingers
     - mirrored pull-down
   * - MNS3
     - NMOS
     - 2 / 0.5
     - switch from ``ms`` to ``pg``, gate ``su``
   * - MNS4, MPS2
     - NMOS, PMOS
     - 0.5 / 4 and 0.3 / 60
     - sense of ``ng`` and its load
   * - MPI, MNI, MPD1, MND1
     - PMOS, NMOS
     - 1 / 0.5
     - power-down

Layout
------

.. figure:: ref10u_layout.png
   :width: 100%

   The layout as drawn by ``layout/ref10u.tcl``, rendered with the kit's
   layer colours by ``make picture``. The rppd array runs along the bottom,
   the wiring band lies above it, and the groups stand above the band, from
   the left the npn block, the NMOS pair, the PMOS group and the small group.

The layout is drawn by ``layout/ref10u.tcl`` from the primitives of the
package ``gorgebias`` and from wires, vias and labels only. Each group sits in
a substrate ring of its own, and VSS is the only net that taps the
substrate. The PMOS devices stand in n-well rings tied to VDD.

.. list-table:: Groups, with their rings
   :header-rows: 1

   * - Group
     - Devices
     - Drawn as
     - Size (um)
   * - npn block
     - Q1, Q2
     - four 3x3 arrays in a 2x2 block, Q1 the four centres on a common
       centroid and Q2 the 32 ring units
     - 55.8 x 43.0
   * - resistor array
     - R1, R2A, R2B
     - one rppd array of 190 units of 1 x 10.9 um, 10, 100 and 80 units
       interleaved, with one dummy at each end
     - 385.8 x 23.7
   * - NMOS pair
     - MN1, MN2, MN2C
     - a separate-diffusion ``pair_id`` (AA BB BB AA, 8 fingers each), with
       MN2C in a row above it
     - 148.3 x 36.9
   * - PMOS group
     - MP1, MP2, MP3, MP1C, MP2C, MP3C, MP4, MPB
     - the mirror as one common-centroid row, the cascodes as a second row
       with dummies, and MP4 and MPB above, in one n-well ring
     - 98.5 x 55.3
   * - small group
     - start-up, bias and power-down devices
     - a column of NMOS rows (MNS1 with MNS2 and MNA with MN5 as mirrors) and
       a column of PMOS rows in an n-well ring
     - 149.3 x 57.9

Each upper npn array sits three cell pitches above the lower one, so the
kit cells' rings coincide from one to the other and the side columns run on
from the lower array into the upper; the centre columns are bridged on
Metal4. The left and right arrays stand 1 um apart. The groups are
joined above the primitives. Each net leaves a group on a Metal4 drop of its
own to a Metal5 bus in a band of ten 1 um tracks between the resistor array
and the groups, and the ports are labelled on their buses at the left end of
the band. The end of each resistor at VSS joins the array's ring directly.

The block measures 467.2 x 95.7 um (44,702 um²), against 20,000 um² for the
stretch row ``area``. The resistor array alone is 385.8 um long, because its
192 units of 1 um stand on a 2 um pitch in one row, and the groups above it
are set by the 80 um MN pair and the 60 um start-up load. A resistor array
folded into two rows would halve its length, but the generator draws one
row only.

The sign-off finds no violation in the kit's KLayout DRC deck (its density
and antenna rules are not run), and LVS matches the 251 devices and 4 ports
of the schematic after the fingers of each device are merged and the dummies,
whose terminals all sit on one supply, are dropped. The extraction, with
coupling capacitance and without wire resistance, adds 1,775 fF of wiring
capacitance in all (the figure ``ref10u.wiring_fF``). These figures come from
the same run as the extracted column under Specification.

Every net that touches a MOS terminal carries a label of its schematic name
in the top cell: each MOS row labels its tracks with the nets it is given,
and the npn and rppd terminals are relabelled with the block's nets. The
build extracts its own GDS with Magic and fails where a MOS terminal sits on
a net the schematic does not name, such as a generated ``a_X_Y#`` name. The
unit test ``ref10u_build_fails_without_a_label`` erases every label of
``su`` in a copy and shows the build fail.

Operating point
---------------

The dc bench at tt, 27 C, 3.3 V, with IOUT at 1.0 V, gives these node
voltages and currents, on the schematic and on the extracted netlist alike.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - output current
     - 9.905 uA
   * - supply current
     - 23.49 uA
   * - ``va``, ``vb``, ``ve``
     - 0.6547, 0.6537, 0.0604 V
   * - ``ng``, ``n2``, ``nc``
     - 1.469, 0.969, 1.850 V
   * - ``pg``, ``pc``
     - 2.218, 1.517 V
   * - ``su``
     - 0.035 V (start-up released)

Specification
-------------

Every row is judged on the netlist extracted from the layout, at the locked
corners (tt at 3.3 V, slow at 3.0 V, fast at 3.6 V) at -40, 27 and 125 C,
and the mismatch rows over the 40 fixed seeds that the sign-off draws when
it is given no ``--seed``. The extracted column comes from
``signoff run signoff/ref10u.toml`` with signoff 1.6c, run by the two-core
``.ci/run`` on a clean clone at commit ``2786854`` on 2026-12-25, except
the three rows of the return map, which come from the two-core run at
commit ``d7b2807`` on 2026-12-26, the first with the span check. The
schematic column comes from the same command before the layout was drawn,
at commit ``fc79113`` for the rows and ``5034c72`` for the return-map rows,
both on 2026-12-25. Each figure is the worst over its corners, with the
corner where it fell.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst
     - Extracted, worst
     - Status
   * - ``iout``
     - 7.5 to 12.5 uA
     - 9.002 uA (slow, 125 C)
     - 9.002 uA (slow, 125 C)
     - met
   * - ``iout_low`` (IOUT at 0 V)
     - 7.5 to 12.5 uA
     - 9.002 uA (slow, 125 C)
     - 9.002 uA (slow, 125 C)
     - met
   * - ``iout_high`` (IOUT at VDD - 1.2 V)
     - 7.5 to 12.5 uA
     - 9.002 uA (slow, 125 C)
     - 9.002 uA (slow, 125 C)
     - met
   * - ``idd``
     - at most 50 uA
     - 26.80 uA (fast, -40 C)
     - 26.8 uA (fast, -40 C)
     - met
   * - ``vce``
     - at most 1.2 V
     - 0.750 V (slow, -40 C)
     - 0.7501 V (slow, -40 C)
     - met
   * - ``vce_ramp``
     - at most 1.2 V
     - 0.750 V (slow, -40 C)
     - 0.7516 V (slow, -40 C)
     - met
   * - ``ramp_settle``
     - at most 5 us
     - 1.57 us (slow, -40 C)
     - 1.802 us (slow, 125 C)
     - met
   * - ``ramp_iout``
     - 7.5 to 12.5 uA
     - 9.002 uA (slow, 125 C)
     - 9.002 uA (slow, 125 C)
     - met
   * - ``enable_settle``
     - at most 5 us
     - 0.94 us (slow, 125 C)
     - 1.324 us (slow, 125 C)
     - met
   * - ``enable_iout``
     - 7.5 to 12.5 uA
     - 9.002 uA (slow, 125 C)
     - 9.002 uA (slow, 125 C)
     - met
   * - ``line``
     - at most 2 %/V
     - 0.034 %/V (fast, 125 C)
     - 0.03386 %/V (fast, 125 C)
     - met
   * - ``pd_idd``
     - at most 1 uA
     - 1.9 nA (fast, 125 C)
     - no DC solution at slow, -40 C (6.124 uA is ngspice's transient
       operating point)
     - open
   * - ``supply_margin`` (project row)
     - at most 1 %
     - 0.016 % (fast, -40 C)
     - 0.0165 % (fast, -40 C)
     - met
   * - ``iout_mc``
     - 7.5 to 12.5 uA
     - 9.520 uA (tt, 125 C)
     - 9.49 uA (tt, 125 C, sample 20)
     - met
   * - ``iout_mc_extremes``
     - 7.5 to 12.5 uA
     - 11.333 uA (fast, 125 C)
     - 8.706 uA (slow, 125 C, sample 20)
     - met
   * - ``ramp_settle_mc``
     - at most 5 us
     - 1.53 us (tt, 125 C)
     - 1.728 us (tt, 125 C, sample 21)
     - met
   * - ``ramp_iout_mc``
     - 7.5 to 12.5 uA
     - 9.520 uA (tt, 125 C)
     - 9.49 uA (tt, 125 C, sample 20)
     - met
   * - ``ramp_iout_mc_cold``
     - 7.5 to 12.5 uA
     - 8.858 uA (slow, -40 C)
     - 8.821 uA (slow, -40 C, sample 20)
     - met
   * - ``returnmap_stable``
     - exactly 1
     - 1 at every point
     - 1 (tt, -40 C)
     - met
   * - ``returnmap_stable_mc``
     - exactly 1
     - 1 in every sample
     - 1 in every sample
     - met
   * - ``returnmap_gap`` (project row)
     - at least 5 mV
     - 17.52 mV (slow, -40 C)
     - 17.52 mV (slow, -40 C)
     - met
   * - ``returnmap_gap_mc`` (project row)
     - at least 5 mV
     - 17.53 mV (tt, -40 C)
     - 16.27 mV (tt, 27 C, sample 4), at a marked point
     - met


Extraction leaves the dc figures as they were: at tt, 27 C the dc bench of
the same run prints the output current, the supply current and every node
voltage of the Operating point table to the printed digits. The settling
rows move most. The supply-ramp settling grows from 1.57 to 1.80 us and the
enable settling from 0.94 to 1.32 us, each still well inside 5 us. The
mismatch rows draw other samples after extraction, because every finger of
a device is an instance with a mismatch draw of its own, so the extremes of
the current rows move by up to 1.3 % with no change to the circuit.

Three rows stay open. ``pd_idd`` reads 6.12 uA at slow, -40 C against
0.06 pA for the schematic at the same corner. Every strategy of the pd bench
reaches that operating point, yet no MOS channel in it carries more than
0.16 uA, and leaving out the junction areas of a single MNS2 finger gives
0.08 pA while leaving out those of MNS4 gives -6.1 uA. The figure therefore
follows the numerics of ``su`` and ``ms``, which float with EN low, rather
than a leakage path of the layout. The pd bench does not measure the block's
power-down current at that point, and the row stays open until a bench does.
The rows ``seq_margin`` and ``seq_delay`` wait for the sequencer. Of the
stretch rows, ``area`` is missed at 44,702 um² (see Layout), and noise and
PSRR have no bench yet.

The return map of sample 20 at tt, -40 C gave no map before the span check,
its fine and coarse sweeps 2.8 mV apart at Vx = 2.43 V. With the span check
its coarse sweep is taken at the first strategy that needs no transient
operating point, and it gives one stable crossing at 2.2053 V with a gap of
17.66 mV. The least gap over the samples, 16.27 mV at tt, 27 C, sample 4,
lies at Vx = 2.464 V, a point of a fine window reached only through ngspice's
transient operating point, which the map counts toward the gap. The closed
loop found that span live.

The output current moves by less than 1 % over temperature at each corner.
The spread between corners comes from the rppd sheet resistance, which the
slow and fast corners move by +10 % and -10 %. Mismatch adds a sigma of
1.10 % over the 40 seeds at tt, 27 C.

Design aims
-----------

These aims go beyond the rows and gate nothing.

.. list-table::
   :header-rows: 1

   * - Aim
     - Figure
     - Status
   * - output current within 12 % of 10 uA over corners, temperature and samples
     - -12.7 % (slow, 125 C, seed 2) to +13.3 % (fast, 125 C, seed 27)
     - not met, met at the nominal corners (-10.0 % to +9.4 %)
   * - supply current at most 25 uA
     - 26.80 uA at fast, -40 C, 23.49 uA at tt, 27 C
     - not met at the fast corner
   * - settling within 2 us
     - 1.57 us on the ramp at slow, -40 C, 0.94 us on enable
     - met
   * - line sensitivity at most 0.1 %/V
     - 0.034 %/V
     - met

Start-up
--------

The start-up is judged by the return map of the loop tool, which is the
``returnmap`` bench of ``signoff/ref10u.toml``. Every positive loop of the
reference passes ``pg``, so the tool opens it there. The gates of MP1 and MP4
move to a new node driven by Vx, and every other terminal stays on ``pg``, so
MP2 keeps its diode load through its cascode and the start-up still pulls on
``pg``. Vx is swept from 50 mV below VSS to 50 mV above VDD in 20 mV steps,
and again in 1 mV steps wherever the map comes within 20 mV of the diagonal
or changes sign. Each stable crossing is confirmed by two closed-loop
transients from 20 mV above and below it, which must move towards it. The
method and its rules are in the loop tool manual.

.. figure:: returnmap_ref10u.png

   Return map at tt, 27 C and at slow, -40 C, drawn by ``make plots`` on the
   sources of commit ``f4f1b1c``. Above about 2.5 V (2.1 V at slow) MP1 and
   MP4 are off, the start-up pulls ``pg`` down and V1 falls far below the
   diagonal.

.. list-table:: Return map with the start-up, from the two-core ``.ci/run`` at commit ``5034c72``
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt, crossing (slope), gap
     - 2.2010 V (0.408), 18.7 mV
     - 2.2181 V (0.440), 21.7 mV
     - 2.2648 V (0.482), 24.5 mV
   * - slow, crossing (slope), gap
     - 1.8583 V (0.404), 17.5 mV
     - 1.8777 V (0.436), 20.3 mV
     - 1.9281 V (0.480), 24.6 mV
   * - fast, crossing (slope), gap
     - 2.5409 V (0.410), 19.9 mV
     - 2.5552 V (0.444), 23.2 mV
     - 2.5975 V (0.486), 24.4 mV

Each map has exactly one crossing, and it is stable. The least gap is
17.5 mV at slow, -40 C, against the 5 mV that the project asks for. Over the
40 mismatch samples at tt every map has one stable crossing as well. The
crossings are those of the 1 mV sweep of the run at commit ``f09f739``. The
gaps at 125 C are 0.2 to 0.5 mV below that run's, because the gap is now
also read at the edges of the 50 mV window around the crossing, between
sweep points.

.. list-table:: Return map over 40 mismatch samples at tt, same run (op_v read from the runs' logs)
   :header-rows: 1

   * - Temperature
     - ``op_v``
     - Sigma of ``op_v``
     - Gap
   * - -40 C
     - 2.1953 to 2.2046 V
     - 1.7 mV
     - 17.5 to 20.2 mV
   * - 27 C
     - 2.2101 to 2.2230 V
     - 2.4 mV
     - 20.5 to 23.2 mV
   * - 125 C
     - 2.2526 to 2.2725 V
     - 3.8 mV
     - 24.2 to 25.2 mV

The crossing at tt, 27 C is compared with ``pg`` of the dc bench at the same
point by the unit test ``returnmap_ref10u_against_dc_bench``: both give
2.2181 V.

Without its start-up (MPS1, MPS2 and MNS1 to MNS4 removed) the reference is
studied outside CI by ``make study``, which runs the supply-ramp bench and the
return map at the nine points. The table comes from its run on the sources
of the commit that stops taking a halt of the downward sweep for a span,
155 s on six cores. The supply ramp leaves the core dead at
every point, with 0.01 to 4.9 nA of output after 20 us.

.. list-table:: ``make study``: ``ref10u`` without its start-up
   :header-rows: 1

   * - Point
     - Stable states
     - Dead span, largest branch current
     - Closed loop from ``pg`` at 3.2 V, 20 ms
   * - tt, -40 C
     - 2
     - 2.390 to 3.030 V, 6.76 uA
     - dead, 2.6 fA
   * - tt, 27 C
     - 2
     - 2.723 to 3.011 V, 81.1 nA
     - dead, 0.4 pA
   * - tt, 125 C
     - 1
     - none
     - runs
   * - slow, -40 C
     - 2
     - 2.273 to 2.530 V, 88.2 nA
     - dead, 1.3 fA
   * - slow, 27 C
     - 2
     - 2.377 to 2.758 V, 74.6 nA
     - dead, 10 fA
   * - slow, 125 C
     - 1
     - none
     - runs
   * - fast, -40 C
     - 1
     - none (2.968 to 3.148 V checked, live)
     - dead, 6.5 pA, ``pg`` still rising
   * - fast, 27 C
     - 1
     - none
     - runs
   * - fast, 125 C
     - 1
     - none
     - runs

The last column is a closed-loop transient of 20 ms with ``pg`` at 3.2 V and
``ng`` and ``nc`` at 10 mV, outside the study (deck of the form of the unit
test ``returnmap_dead_span_against_transients``). At the three points of
125 C and at fast, 27 C the core leaves the dead state by its own leakage
within 20 ms, so a single stable state is the right count there, and the
ramp bench, which ends at 20 us, calls it dead only because it starts
slowly. At slow, 125 C it was still at 1 to 4 nA after 2 ms, and running at
20 ms. At the other four points the map counts the dead state. At fast, -40 C the
map misses it: the span where
the map lies within 1 mV of the diagonal is checked, and from the sweep's own
states every start moves down with the map, while from ``pg`` at 3.2 V with
``ng`` and ``nc`` at 10 mV the loop drifts up by 39 mV in 20 ms at 6.5 pA. The
unit test ``returnmap_ref10u_without_startup_fast_cold`` asks for two stable
states there and is a listed miss.

Hand calculations
-----------------

The output current at tt, 27 C is compared with the branch current
delta-VBE/R1 + VBE/R2B taken from the bench's own node voltages. The rppd unit
of 1 x 10.9 um comes to 2.875 kOhm by the rule of the primitives datasheet
(260 Ohm per square over the model's width plus 6 nm, and a head resistance
of 58 Ohm at 1 um). Then Q2 carries ``ve``/R1 = 2.102 uA, R2B carries
``vb``/R2B = 2.842 uA, and twice the branch current of 4.944 uA is 9.888 uA
against the 9.905 uA of the bench (-0.17 %). On the other side R2A carries
2.277 uA, which leaves 2.667 uA in Q1. Delta-VBE from the node voltages is
61.36 mV, against 59.94 mV for VT ln(8 IQ1 / IQ2), 2.4 % more, as the
primitives datasheet found for the kit's npn13G2 at 27 C.

The mismatch sigma is compared with the kit's npn13G2 statistics alone. An
area sigma of 10 % on each instance gives 5 % for the four Q1 units and 1.8 %
for the 32 Q2 units, so delta-VBE moves by VT times 5.3 %, or 1.37 mV of its
61.4 mV. That term sets the current in Q2, 42.5 % of the branch, so it alone
moves the output by 0.95 %, against the 1.10 % of the 40 seeds, which also
hold the MOS and rppd mismatch.

The settle time, the highest VCE and the line sensitivity are measured by
``benches/ref10u/settle.inc``, ``vce.inc`` and ``line.inc``. The unit tests
run the same files on synthetic waveforms whose figures are known: a current
that leaves the 1 % band last at 5.01 us and at 4.99 us, VCE peaks of either
group in either order, and an output current that rises or falls by
10 uA/V, whose line sensitivities work out to 43.48 and 76.92 %/V.

Simulation notes
----------------

The return map runs its sweep and its transients with a shunt of 1e15 Ohm
from every node to ground, and with 1e12 Ohm where that fails to converge,
which at slow, 27 C it does. In the ``.ci/run`` at commit ``f09f739`` one
sweep and one set of transients out of 129 needed the smaller shunt, and in
the two-core run at commit ``5034c72``, with its 20 mV sweep, ten sweeps and
one set. The nominal figures of the map with the start-up come out the same
at both shunts to the printed digits.

The least gap over the samples was 15.1 mV in the run at ``f09f739`` (tt,
-40 C, seed 8), at Vx = 2.42 V, where MP1 and MP4 carry almost no current and
the start-up has not yet taken over. That map jittered there by up to 2.8 mV
from one 1 mV point to the next, with ngspice's current tolerance of 1 pA.
The return map now runs at a current tolerance of 1e-16 A, and the same
sample gives a smooth map there and a gap of 17.87 mV with both its refined
and its full sweep. The least gap over the samples is now 17.53 mV (tt,
-40 C, seed 38).

The extracted netlist holds about 1,800 coupling capacitors, which gave
ngspice's default sparse solver a fill-in that made each Newton step about
75 times slower. The dc, line and pd decks therefore include the netlist
without its capacitors, which carry nothing at dc, and the ramp and enable
decks, which need them, run with the KLU solver. On the schematic at the
slow corner and -40, 27 and 125 C the ramp and enable decks gave the same
figures with both solvers, the settling times within 0.01 %. The return map
leaves the capacitors out of its sweeps and tries KLU first, as the Loop
tool manual gives in its section Return map.

The dc, line and pd decks skip ngspice's first plain Newton step
(``.option noopiter``), because the long rppd chains left its matrix singular
in some mismatch samples, and the dc and line decks start the operating point
near the running state with ``.nodeset``. The ramp and enable decks
integrate with Gear's method, because the trapezoidal rule made the current of
the IOUT source ring by about 2 % from one time point to the next.

Operating-point strategies
~~~~~~~~~~~~~~~~~~~~~~~~~~

That one strategy lost a sample where the circuit is sound. In a draw with
seed 20261228, the dc deck at slow, 27 C (sample 612280012) failed its
operating point after gmin stepping, source stepping and the transient
operating point, and then went on to print ``iout_high_ua`` from an
operating point that belonged to another step. Each deck now runs through
``benches/ref10u/fallback.tcl``, which tries the strategies below in this
order, each in an ngspice run of its own, and prints the figures of the
first that converges on the running core together with a line naming it.
A strategy with any ngspice error in its log gives no figure at all.

.. list-table::
   :header-rows: 1

   * - Bench
     - Strategies in order
   * - ``dc``, ``line``
     - as written; without ``noopiter``; without the ``.nodeset``; a
       ``.nodeset`` of every net from the end of a 1 us supply ramp
   * - ``pd``
     - as written; without ``noopiter``; from the end of a supply ramp
   * - ``ramp``
     - as written; ``uic`` from the zero state
   * - ``enable``
     - as written; ``.ic`` of every net from the end of a supply ramp with EN
       low, and ``uic``

A dc or line strategy whose output current is under 1 uA has found the dead
core and is passed over. Where every strategy that converges finds it, the
first one's figures are printed, so that the rows judge the dead core. The
return map keeps strategies of its own, a shunt of 1e15 Ohm and then 1e12 Ohm
to ground on every node, and the same two again without ``noopiter``.

At tt, 27 C each strategy alone gives the figures of the deck as written
within 0.01 % (dc) and 0.1 % (line, pd, ramp and enable) in the unit tests.
At the fixed seeds every deck is served by its first strategy. The run of
``signoff run signoff/ref10u.toml`` at commit ``e954b9c`` gave the same 1025
figures, to the printed digits, and the same verdict as the ``.ci/run`` on a
clean clone at commit ``73752af``, which ran the decks alone.

Review draws were made outside CI, each with
``signoff run signoff/ref10u.toml --only spec --seed SEED``: the draw of the
first failure, and three more seeds. A draw is a score and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 10 10 40 40

   * - Seed
     - Commit
     - What failed
     - What served, or what stays open
   * - 20261228
     - ``73752af``
     - the dc deck at slow, 27 C, sample 612280012, which voided 1 of 240
       runs of ``iout_mc_extremes``
     - every other item held on the schematic passed
   * - 20261228
     - ``904839e``
     - the dc strategies as written and without ``noopiter`` on sample
       612280012 (the second at its IOUT = 0 V step)
     - the strategy without the ``.nodeset``, at 8.994 uA; every item held
       on the schematic passed
   * - 20261229
     - ``904839e``
     - two of 120 return maps: sample 612290008 at tt, 125 C, whose coarse
       sweep failed at both shunts, and sample 612290002 at tt, -40 C, whose
       fine sweep at 1e15 Ohm missed its coarse sweep at 1e12 Ohm by 4.8 mV
     - mended at ``0641bf8`` by the strategies without ``noopiter`` and by
       running the fine sweep again with the coarse sweep's shunt; in the
       draw at ``0641bf8`` every item held on the schematic passed
   * - 20261230
     - ``0641bf8``
     - the dc strategy as written on sample 612300023 at fast, 125 C, and
       three of 120 return maps (samples 612300008 and 612300028 at -40 C,
       612300032 at 27 C)
     - the dc strategy without ``noopiter``; sample 612300028 passes since
       the return map tries KLU first, and 612300032 since a closed-loop run
       that loses its start goes on to the next strategy; 612300008 stays
       open as a listed miss of the unit tests
   * - 20261231
     - ``0641bf8``
     - one of 120 return maps (sample 612310001 at -40 C)
     - stays open as a listed miss

Two return maps of the review draws stay open. In one (sample 612310001)
the coarse point at Vx = 2.150 V lies 1.5 mV off the start of the fine sweep,
both at 1e15 Ohm, just over the 1 mV that the tool accepts. In the other
(sample 612300008) the coarse sweep at 1e12 Ohm with KLU and the fine sweep
at 1e15 Ohm differ by 41 mV at Vx = 2.390 V. Each
is a case of the unit tests (the review samples), and they are left for the
repair of the return map's dead regions and starts. The three draws at
``0641bf8`` ran side by side, each with ``-j 2``, and took 30 to 32 minutes of
wall time each.


Not run
-------

The crossing corners (slow and cold against fast and hot at 3.0 V,
transistors against passives), the 300-sample mismatch run, the faults of the
specification and the sequencer are not run. The project's own layout checks
(guard rings, LU.b and the space beside wide metal) are not built, so the
layout is judged by the kit's DRC deck alone, without its density and antenna
rules. No LEF, symbol or Verilog-A view is written.
