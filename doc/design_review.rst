Design review
=============

The plan of gorgebias was reviewed before design work began, as the
gorgebias specification asks in its section Design review. The first table
keeps every finding of the design review of the architecture, by its number
there, with the test or run that covers it. It is kept true as those tests
and runs are built.

At present the package ``gorgebias`` contains ``npn_array``, ``rppd_array``
and ``ring_sub``, with the test cells ``npn3x3``, ``rppd_pair`` and
``ring_sub_test``. CI runs ``signoff/primitives.toml`` on them, and its kit
DRC, LVS, extraction and the benches for delta-VBE and rppd matching pass.
None of the covering tests and runs below is part of that, so each one is
marked not built yet. The rows of ``ref10u`` are written in the locked
limits file, but no ``ref10u`` layout or bench exists to run them.

Findings of the design review of the architecture
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 18 6

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - Choosing the break node with the fewest terminals lands on the
       cascode mid-node between MP1 and its cascode. No gate is tied there,
       so nothing is moved to N'' and the loop is never opened. Every
       netlist then gives one stable crossing, a copy with a Trojan latch
       included. Where the Trojan loop had no node in common with the main
       loop the tool simply stopped, and a stop is not a catch.
     - blocker
     - A node may be broken only if every positive loop through it exits
       by the gate or base of a device that is not diode-connected. Those
       terminals alone go to N''. A mirror diode closed through its own
       cascode stays on N' with its load. If no node is common to every
       loop, the node on the largest number of loops is broken and Vx is
       swept in both directions. Sweeps that differ by more than 1 mV add a
       stable crossing. The tool fails when it finds no loop, when N'' is
       empty or when the map is flat.
     - Cases in ``tests/cases/`` whose cascode gates are biased externally,
       whose cascode bias is copied from ``pg``, and whose Trojan loop is
       separate from the main loop. The Trojan latch ``[[fault]]`` on
       ``spec:returnmap_stable`` must be reported as caught.
     - not built yet
   * - 2
     - The drain of MN2 sits at VDD - VSG and moves with the supply. The kit
       model shifts VGS of a 10/2 device by about 4 mV/V, which puts the
       line figure at 2.4 to 3.4 %/V at every corner against a 2 %/V limit.
     - blocker
     - MN2 is cascoded (MN2C) so that its VDS equals that of MN1, which gave
       0.02 %/V in a reduced deck. The budget carries a line entry.
     - The ``line`` row at every corner and temperature.
     - not built yet
   * - 3
     - With R2 equal on both sides the loop gain stays close to one from
       zero current almost up to the operating point. The start-up must
       then release within 140 mV at ss, -40 C, and a mirror error of one
       sigma gives a second stable point at about 1.7 uA out.
     - serious
     - R2B is made about 11 % lower than R2A, which removes the band. R1 and
       R2 are centred again for that ratio.
     - ``returnmap_stable_mc`` and ``ramp_iout_mc_cold``. The return map
       without start-up at three temperatures must show one stable crossing
       above ``va`` = 0.1 V.
     - not built yet
   * - 4
     - The kit gives the area of each npn13G2 instance a 10 % sigma
       regardless of its emitter count. The offset of a 10/2 NMOS pair has
       a sigma of 2.2 mV. Mismatch at 3 sigma comes to 6 to 9 % where 3 %
       was planned, and the output reaches about 12.75 uA at fast, -40 C.
       CI sampled the typical corner only.
     - serious
     - Q1 is four units and Q2 is 32 units over four 3x3 arrays. The pair is
       at least 30/6 and the mirror is made larger. ``iout_mc_extremes``
       samples the slow and fast corners.
     - ``iout_mc_extremes``, and ``make mc N=300`` at each corner at review.
     - not built yet
   * - 5
     - A row with ``samples`` runs at the typical corner only, so no sampled
       row was ever judged at the extreme corners. Faults that re-ran the
       sampled rows made CI take 50 to 120 minutes on two cores.
     - serious
     - Each binding row is written twice, as a nominal row over all corners
       and, where matching matters, as a separate mismatch row. Faults are
       aimed at nominal rows only. The CI time table is updated with
       measured times, with 45 minutes planned.
     - The locked rows, and a timed ``.ci/run`` whose run times are summed
       from ``report.json``.
     - not built yet
   * - 6
     - VCE is found in the dc and ramp benches by probing ``va``, ``vb`` and
       ``ve``. A layout fault leaves only the nets with a label in the top
       cell available for probing. The half-length rppd and weak start-up
       faults therefore void their runs and are not caught.
     - serious
     - A metal label in the ``ref10u`` top cell is placed on every net that
       a bench probes.
     - The half-length rppd and weak start-up ``[[fault]]`` entries must be
       reported as caught.
     - not built yet
   * - 7
     - The power-down current prints as about 4e-5 in uA. Against a limit of
       1 uA the sign-off command takes such a value for a missing unit
       prefix and fails the row.
     - serious
     - The pd bench lists ``idd_ua`` in ``as_printed``.
     - The ``pd_idd`` row at every corner and temperature.
     - not built yet
   * - 8
     - A start-up pull-down driven with its gate at VDD still sinks about a
       microampere at 0.3/50. A shrunk device then still starts the core,
       and the weak start-up fault is missed. A patch to the schematic alone
       cannot fail a row that is simulated on the extracted netlist.
     - serious
     - The pull-down copies the bias current of the start-up. The fault
       patch cuts its width by a factor of 1,000, which takes the injection
       under the 70 nA that leaves the core dead. A patch aimed at a spec
       row changes the layout generator as well as the schematic.
     - The weak start-up ``[[fault]]`` on ``spec:ramp_iout`` must be reported
       as caught, with the patched copy LVS clean.
     - not built yet
   * - 9
     - The guard-ring check only asks that a device sit within any closed
       ring. With the ring of the npn array deleted the array still lies
       inside the block ring, and the fault is missed.
     - serious
     - For each device group, the closest enclosing ring of the same type
       must contain no device other than that group and its dummies.
     - Generated layouts with the inner ring kept, removed and nested. The
       guard-ring ``[[fault]]`` must be reported as caught.
     - not built yet
   * - 10
     - When ``req`` drops for 50 ns between clock edges the count stays at
       64. ``ready`` is asserted again immediately, before the output
       current has recovered.
     - serious
     - An asynchronous clear resets the count while ``en`` is low.
     - A 50 ns drop of ``req`` both in ``rtl/enable_seq_tb.v`` and in the
       ``seq`` bench, with ``seq_margin`` not below 0.
     - not built yet
   * - 11
     - RC extraction splits VDD and VSS into pieces (``VSS__2``) that are not
       held as fixed nodes. The graph then shows false loops through a piece
       (``ng`` to ``VSS__2`` and back) and the return map stops with an
       error.
     - serious
     - Before the graph is built, each ``NET__N`` piece is merged into
       ``NET`` and every parasitic resistor of the extractor is shorted.
     - The loop list of an RC-extracted ``ref10u`` must match that of the
       schematic. A small case with two sources tied to ``VSS__1`` must
       give no loop.
     - not built yet
   * - 12
     - MN1 and MN2 have no source or drain net in common, so a pair drawn
       with shared diffusion cannot hold them.
     - minor
     - ``pair_id`` can also draw the pair with separate diffusions.
     - LVS of a pair test cell whose two devices share no terminal.
     - not built yet

The design review of the architecture reported no fault in these parts of
the plan: the headroom at 3.0 V (ss, -40 C), the supply current over all
corners, the output compliance budget, the VCE of each npn13G2, leakage in
power-down, the rppd size, settling close to the operating point, and the
1 mV sweep step compared with the transition width at the operating point.

Cases from the second review of the plan
----------------------------------------

These four cases were found by reading the plan and the specification. Only
case 3 has been simulated so far, as its row states. The severity is the
project's judgement.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 18 6

   * - No.
     - Failing case
     - Severity
     - Rule taken
     - Covering test or run
     - Status
   * - 1
     - Loop tool and return map, row ``returnmap_stable``. The sweep up and
       down cannot find a second stable state that Vx is unable to flip.
       Take a latch of two cross-coupled inverters (``x`` and ``y``) and an
       NMOS gated by ``x`` that pulls ``ng`` to VSS. The reference works
       with ``x`` low and is dead with ``x`` high, and each state holds. The
       core loop and the latch loop have no node in common, so only the core
       is broken while the latch remains closed. Nothing connects Vx to
       ``x`` or ``y``, and the latch stays in its initial state during both
       sweeps. The two sweeps then match to 1 mV, a single stable crossing
       is printed and the ``.op`` check of it passes. If the latch comes up
       with ``x`` low at power-on, the ramp rows pass as well.
     - blocker
     - A positive loop that stays closed is broken and swept too, over
       every combination of its states. Where that cannot be done the map
       is reported as unproven and the row fails.
     - The latch as a loop-tool case, for which the return map must report
       two stable states.
     - not built yet
   * - 2
     - Loop tool, element table and cleaning of extracted netlists. Magic
       assigns source and drain of a MOS by geometry, and LVS treats the two
       as interchangeable, so loop weights taken from an extracted netlist
       can flip. Take a self-biased pair of NMOS M2 (gate ``n``, drain
       ``p``) and PMOS M4 (gate ``p``, drain ``n``, source VDD). The loop
       weight is 2 and the loop is positive. With M4 extracted as drain VDD
       and source ``n``, the ``p`` to ``n`` edge carries weight 0, the loop
       sums to 1 and the tool finds no positive loop. In ``ref10u`` one
       cascode extracted the other way round turns its (S, D, 2) edge
       backwards, which opens the main loop. Fingers extracted in mixed
       order give loops that do not exist and send the wrong terminals to
       N''.
     - blocker
     - Every extracted MOS is oriented from its LVS-matched schematic device
       before the graph is built. A device with no match stops the tool with
       an error.
     - Netlists with drain and source swapped on each device, which must
       give the same loop list.
     - not built yet
   * - 3
     - Loop tool, element table. The one-way edges of a diode-connected MOS,
       a diode-connected npn and a diode hide a positive loop that closes
       through the source of a diode-connected device. The circuit runs at
       3.3 V. NMOS M1 is diode-connected on ``a`` with its source on ``b``,
       and 1 MOhm ties ``a`` to VDD while 100 kOhm ties ``b`` to VSS. The
       weak NMOS M2 (0.3/3) is gated by ``a`` and sinks from ``c``, which
       200 kOhm pulls to VDD. PMOS M3 (10/1) is gated by ``c`` and sources
       into ``b``. One stable state has ``a`` at about 1 V with M3 off. In
       the other, ``b`` sits close to VDD, M1 is cut off, ``a`` goes up to
       VDD and M2 keeps M3 conducting. The graph has edges from ``a``
       to ``b``, from ``a`` to ``c`` and from ``c`` to ``b`` but none out of
       ``b``, so the tool finds no positive loop even though ``a`` follows
       ``b`` upwards.
     - serious
     - Each one-way element gets a reverse edge of weight 0. These are
       (S, G) for a diode-connected MOS, (E, B) for a diode-connected npn
       and (K, A) for a diode.
     - The circuit is ``tests/cases/diode_latch.spice``. The test
       ``diode_latch_two_states`` runs it at tt, 27 C, and both states hold
       through a 5 us transient (``a`` = 1.063 V, ``b`` = 0.224 V, and
       ``a`` = 3.3 V, ``b`` = 3.255 V). The loop-tool case that must list
       the loop through ``b`` is still to come.
     - circuit and simulation built, loop-tool case not built yet
   * - 4
     - Ports (IOUT), output compliance budget, rows ``iout``, ``ramp_iout``
       and ``enable_iout``, and ``biastree8``. The IOUT port must deliver
       10 uA into any voltage up to VDD - 1.2 V (1.8 V at the 3.0 V supply).
       The budget estimate is 1.85 V, a margin of only 50 mV, and every
       bench fixes IOUT at 1.0 V. A gate bias on the output cascode that is
       0.2 V short of plan brings compliance down to about 1.65 V with no
       row failing. The stacked cascode input of ``biastree8`` needs at
       least 1.6 V, and no row or bench connects it to the reference.
     - serious
     - A binding row of the project's own checks the output current with
       IOUT at 0 V and at VDD - 1.2 V, at every corner and temperature,
       within the limits of ``iout`` (7.5 to 12.5 uA). A bench runs
       ``ref10u`` driving ``biastree8``.
     - The new output current row, and the bench of ``ref10u`` driving
       ``biastree8``.
     - not built yet

All four cases stand open on the pending list through the items of the loop
tool, the return map, ``ref10u`` and ``biastree8``, none of which is built
yet.
