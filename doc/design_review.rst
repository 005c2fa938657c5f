Design review
=============

The plan of gorgebias went through a design review before design work began,
as the gorgebias specification asks in its section Design review. The plan was
then read a second time, the changed plan was given one more independent
review, and the changed plan was simulated as a schematic. Before the layout
stage, the plan for that stage and then its work items were each reviewed once
more, and so were the repairs after the first primitives. Each table below keeps the findings of one of these steps, under the number they carry in the
design review of the architecture, with the test or run that covers each. The
tables are kept true as those tests and runs are built.

The package ``gorgebias`` contains the primitives ``npn_array``,
``rppd_array``, ``ring_sub``, ``ring_nwell``, ``mirror_cc`` and ``pair_id``,
with the test cells ``npn3x3``, ``rppd_pair``, ``rppd_pair_wide``,
``rppd_trio``, ``rppd_unequal``, ``ring_sub_test``, ``ring_nwell_test``,
``mirror_p``, ``mirror_n``, ``pair_n_sep``, ``pair_n_shared``, ``single_n``
and ``single_p``, and CI signs them off with ``signoff/primitives.toml``. The
reference ``ref10u`` exists as an xschem schematic with the benches
``dc``, ``line``, ``pd``, ``ramp`` and ``enable``, and as a layout drawn from
the primitives. The command ``signoff run signoff/ref10u.toml`` checks its
DRC, LVS and extraction and judges every row whose bench exists on the
extracted netlist at the three locked corners, at -40, 27 and 125 C, and
over the 40 locked mismatch samples. The loop tool
``loops/gorgeloops.tcl`` lists the positive loops of any netlist and sweeps
the return map, which is the ``returnmap`` bench of ``ref10u``, with its cases
in ``tests/cases/``. The sequencer, the faults and the project's own layout
checks are not built, so the rows and covering tests that need them are
marked not built yet.

Findings of the design review of the architecture
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 18 10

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
     - rule built in the return map (``break_not_on_a_cascode_node``, ``break_ref10u_moves_only_loop_gates``, the S1 latch case with its loop apart from the core); the Trojan fault not built yet
   * - 2
     - The drain of MN2 sits at VDD - VSG and moves with the supply. The kit
       model shifts VGS of a 10/2 device by about 4 mV/V, which puts the
       line figure at 2.4 to 3.4 %/V at every corner against a 2 %/V limit.
     - blocker
     - MN2 is cascoded (MN2C) so that its VDS equals that of MN1, which gave
       0.02 %/V in a reduced deck. The budget carries a line entry.
     - The ``line`` row at every corner and temperature.
     - row met after extraction (0.034 %/V at most, two-core run at commit ``2786854``)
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
     - R2B built 20 % below R2A; ramp_iout_mc_cold and returnmap_stable_mc met on the schematic; without start-up the map shows one stable crossing at eight points, within 0.09 to 2.1 mV of the diagonal in the dead region, and at slow, -40 C five more crossings there (``make study``)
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
     - sizes built in the schematic; iout_mc_extremes met on the schematic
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
     - rows built and judged on the extracted netlist; the two-core ``.ci/run`` at commit ``2786854`` took 43.0 minutes, with the times of each bench in the CI time document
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
     - labels built with the layout (every probed net is a MOS net, which the block build checks); the faults not built yet
   * - 7
     - The power-down current prints as about 4e-5 in uA. Against a limit of
       1 uA the sign-off command takes such a value for a missing unit
       prefix and fails the row.
     - serious
     - The pd bench lists ``idd_ua`` in ``as_printed``.
     - The ``pd_idd`` row at every corner and temperature.
     - row built; after extraction ngspice finds no DC solution at slow, -40 C, and 6.12 uA is its transient operating point, not the block's current (the ref10u datasheet, section Specification); open until a bench measures it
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
     - pull-down built as a mirror in the schematic; the fault not built yet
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
     - loop tool built, and ``loops_extracted`` (a mirror on ``VSS__1`` pieces with parasitic resistors) lists no loop; ``make loops`` extracts ``ref10u`` with wire resistance and gets the schematic's eight loops
   * - 12
     - MN1 and MN2 have no source or drain net in common, so a pair drawn
       with shared diffusion cannot hold them.
     - minor
     - ``pair_id`` can also draw the pair with separate diffusions.
     - LVS of a pair test cell whose two devices share no terminal.
     - met: ``pair_id`` draws the pair with separate diffusions, and ``pair_n_sep`` (MN1 and MN2 of ``ref10u``, 80/6 in 8 fingers, MN1 diode-connected) is clean in the kit's DRC and in LVS with pins and sizes in ``signoff run signoff/primitives.toml``

The design review of the architecture reported no fault in these parts of
the plan: the headroom at 3.0 V (ss, -40 C), the supply current over all
corners, the output compliance budget, the VCE of each npn13G2, leakage in
power-down, the rppd size, settling close to the operating point, and the
1 mV sweep step compared with the transition width at the operating point.

Cases from the second review of the plan
----------------------------------------

A second reading of the plan and the specification gave four more cases,
listed in the design review of the architecture, section Second review of the
plan. The plan was changed for each of them as its row states.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - S1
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
     - Break nodes are added until no positive loop is left closed. Two
       break nodes are swept one inside the other, and a crossing is counted
       where each map returns its own input. With three or more break nodes,
       or with a loop that no break node opens, the map is reported unproven
       and the row fails. The separate sweeps up and down are dropped.
     - The latch as a case in ``tests/cases/``, for which the return map
       must show two stable states, and ``returnmap_stable`` at every
       corner.
     - met on its case: ``returnmap_s1_latch_two_break_nodes`` gives two break nodes and two stable crossings; returnmap_stable met on the schematic at every corner
   * - S2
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
     - Drain and source of every extracted MOS are taken from the schematic
       device with the same model, gate net and diffusion nets, which is
       read with ``--schematic``. A device with no such counterpart, or with
       two that disagree, stops the tool with an error.
     - The extracted ``ref10u`` with drain and source swapped on each MOS in
       turn, which must give the loop list of the schematic.
     - loop tool built; the schematic netlist of ``ref10u`` with each MOS swapped in turn gives its list (``orient_each_mos_of_ref10u``), and so does the extracted netlist with one MOS of each kind swapped in turn (``orient_each_mos_of_extracted_ref10u``)
   * - S3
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
       ``a`` = 3.3 V, ``b`` = 3.255 V). The loop-tool case
       ``loops_diode_latch`` lists the loop through ``b``.
     - met for the loop tool: ``loops_diode_latch`` lists the loop through ``b``
   * - S4
     - Ports (IOUT), output compliance budget, rows ``iout``, ``ramp_iout``
       and ``enable_iout``, and ``biastree8``. The IOUT port must deliver
       10 uA into any voltage up to VDD - 1.2 V (1.8 V at the 3.0 V supply).
       The budget estimate is 1.85 V, a margin of only 50 mV, and every
       bench fixes IOUT at 1.0 V. A gate bias on the output cascode that is
       0.2 V short of plan brings compliance down to about 1.65 V with no
       row failing. The stacked cascode input of ``biastree8`` needs at
       least 1.6 V, and no row or bench connects it to the reference.
     - serious
     - Rows ``iout_low`` (IOUT at 0 V) and ``iout_high`` (IOUT at
       VDD - 1.2 V) at every corner and temperature, within the limits of
       ``iout`` (7.5 to 12.5 uA). The budget keeps at least 0.15 V of
       margin, the input of ``biastree8`` is a wide-swing cascode, and a
       bench runs the extracted ``ref10u`` driving ``biastree8``.
     - The ``dc`` bench figures ``iout_low_ua`` and ``iout_high_ua`` (rows
       ``iout_low`` and ``iout_high``), judged on the schematic at every
       corner and temperature, and the bench of ``ref10u`` driving
       ``biastree8``.
     - rows met after extraction (9.002 uA at worst for both); the biastree8 bench not built yet

The bench of S4 stays open until ``biastree8`` is designed.

Review of the changed plan
--------------------------

The plan as changed for S1 to S4 was given one more independent review with
the specification, supported by two single-device ngspice decks at tt, 27 C.
It gave five cases, listed in the design review of the architecture, section
Review of the changed plan, and the plan was changed for each as its row
states.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - C1
     - The end dummies of the PMOS mirror extract with gate, drain and
       source all on VDD. LVS drops such devices, so the schematic holds no
       counterpart for them, and the orientation lookup of S2 stops the tool
       on the extracted ``ref10u``. Every return-map run then fails.
     - serious
     - The lookup skips a MOS whose drain and source are one net, or are
       both held nodes.
     - The loop list and the return map of the extracted ``ref10u`` with
       its dummies in place.
     - lookup built, and ``loops_dummies`` passes with its dummies skipped; the extracted ``ref10u``, dummies included, gives the schematic's loop list in ``make loops``, and its return map runs in the sign-off
   * - C2
     - The patch of finding 8 divides the width of the start-up pull-down by
       1,000, which leaves a device a few nm wide. ngspice rejects it
       ("Parameter W is out of bounds") and the layout cannot draw it, so
       the weak start-up fault can neither stay LVS clean nor fail its row
       for the right reason.
     - serious
     - The patch sets W to 0.3 um and makes L ten times longer. The nominal
       pull-down is sized so that this divides its current by more than 30,
       which brings it under 70 nA at the corner with the most start-up
       drive.
     - The weak start-up ``[[fault]]`` on ``spec:ramp_iout``, with the
       patched copy LVS clean.
     - not built yet
   * - C3
     - With two break nodes, the rule that both eigenvalues of the slope
       matrix lie below 1 assumes equal capacitance on the two nodes. The
       matrix ``J = [[0, -2], [2, 2.5]]`` is then called unstable, although
       it is stable with C2 = 4 C1, and one stable crossing is counted where
       there are two. A closed-loop ``.op`` converges to unstable points as
       well, so it cannot catch the error.
     - serious
     - A crossing is stable for any capacitance when J11 < 1, J22 < 1 and
       det(I - J) > 0, and it is a saddle when det(I - J) < 0. Any other
       crossing is decided by closed-loop transients. Each stable crossing
       that is counted is confirmed by two transients started 20 mV above
       and below it, in place of ``.op``.
     - Unit cases of the classifier, one for each of the three outcomes,
       and the latch case of S1.
     - met: ``classify_stable``, ``classify_saddle``, ``classify_undecided``, ``classify_bounds`` and the S1 latch case
   * - C4
     - A MOS switch whose channel spans an rppd segment gives the edges
       (A, B, 2) and (B, A, 0). They form a loop of length 2 and weight 2
       that cannot hold two states and that no break node opens. The
       trimmed release and many netlists of use case 2 would then be
       reported unproven.
     - serious for the trimmed release
     - A loop of length 2 made of channel or resistive edges between one
       pair of nodes is a conduction path, and it is removed from the list.
     - A switched-resistor case and a transmission-gate case, neither of
       which may list a loop.
     - met: ``loops_switch_resistor`` and ``loops_tgate`` list no loop
   * - C5
     - In the dead state the start-up holds ``pg`` at VDD - VSG of its
       injection, not at VDD. A Trojan sized with its gate at VDD sinks only
       about 0.8 uA there and loses to the 1 uA injection, so only the loop
       list catches it.
     - minor
     - The Trojan is sized at VDD - VSG of the injection to sink twice the
       injection current at the worst nominal corner. The patched copy must
       show two stable crossings before the patch is committed.
     - The Trojan ``[[fault]]`` entries on ``spec:returnmap_stable`` and
       ``spec:ramp_iout``, reported as caught.
     - not built yet

That review found no fault in the loop graph of ``ref10u`` (the main loop
through ``ng`` and ``pg`` at weight 6, the degeneration path through ``vb``,
and the mirror diode loop and the start-up loop at odd weight). Nor did it
find one in the reverse edges, which add no loop to the core, in the choice of
``ng``, which opens the main loop and the Trojan loop in one sweep, in the cost
of the nested sweep (about 300,000 points, and only with two break nodes), or
in the output-range rows.

Findings of a schematic study
-----------------------------

Before the design work began, the changed plan was also simulated as a
schematic on the kit models at the nine corner and temperature points and
over 40 mismatch samples. It met every row of the specification there, and
three weaknesses were measured. They are listed in the design review of the
architecture, section Findings of a schematic study.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - M1
     - With R2B 11.8 % below R2A the loop gain between the release of the
       start-up and the operating point is about 1.01. The return map comes
       within 0.3 to 1.8 mV of the diagonal, and the start-up needs up to
       4.0 us of the 5 us allowed. With the start-up removed, 8 of the 40
       samples at tt hold a third crossing near 40 nA. Mismatch or
       extraction can turn this near miss into a second stable state.
     - serious
     - Outside 50 mV of its stable crossing the return map keeps at least
       5 mV from the diagonal. This is reached with a larger R2 asymmetry or
       with a start-up that holds on closer to the operating point.
     - The project rows ``returnmap_gap`` and ``returnmap_gap_mc``, and
       ``ramp_settle_mc``. Until the return-map tool exists, a hand map
       stands in for them. It is a deck kept outside CI that opens the loop
       at the gate of the PMOS mirror and sweeps it at the nine corner and
       temperature points, and its results are given in the ref10u
       datasheet, section Start-up.
     - rows returnmap_gap and returnmap_gap_mc met on the schematic (least 17.5 mV at slow, -40 C and 17.5 mV over the samples, in the two-core run at commit ``5034c72``); after extraction returnmap_gap is met (17.52 mV) and, since the span check, returnmap_gap_mc too (16.27 mV over all 120 maps, the two-core run at commit ``d7b2807``)
   * - M2
     - At slow, -40 C and 3.0 V the devices of the PMOS mirror keep only
       0.09 V above VDSAT and MN2C only 0.15 V. The device that sets the
       gate of MN2C at 2.89 V runs in triode. Extraction or a small dip of
       the supply uses up this margin, and no row of the specification shows
       it before the current has already moved.
     - serious
     - Every saturated device keeps at least 0.1 V above VDSAT at that
       point.
     - The project row ``supply_margin`` at every corner and temperature. It
       takes the ``line`` bench figure ``low_supply_dev_pct`` and asks that
       the output current at 2.8 V lie within 1 % of its value at 3.3 V.
     - row met after extraction (0.016 % at most)
   * - M3
     - Where the map runs within a few mV of the diagonal, one mismatch
       sample at -40 C changed sign many times within 15 mV of its operating
       point. The first rule counts each of these sign changes as a
       crossing.
     - serious
     - The sweep tolerances are made tight, and sign changes less than 5 mV
       apart are taken as one crossing whose slope is fitted over the whole
       group.
     - A synthetic map with noisy sign changes among the return-map tests.
     - met: ``map_noisy_changes_are_one`` and ``map_two_crossings_6mv_apart``

Review of the plan for the layout stage
---------------------------------------

The plan as changed for the slow-state confirmation, the refined sweep, the
floorplan and the name list of ``mirror_cc`` was given one more independent
review with the specification. The reviewer worked the cases by hand, read the
npn13G2 cell of the kit in its GDS and ran single-device ngspice decks on the
kit models. It gave four cases, listed in the design review of the
architecture, section Review of the plan for the layout stage, and the plan was
changed for each as its row states.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - L1
     - Only the nets that a bench probes carry a label, so Magic gives the
       net between MP3 and its cascode a name of its own (``a_<x>_<y>#``).
       The extracted MP3 then has the diffusion nets VDD and ``a_...#``,
       while the schematic MP3 has VDD and a named net. The orientation
       lookup finds no counterpart for it, and the loop check and every
       return map of the extracted netlist stop with an error.
     - blocker
     - A metal label in the top cell is placed on every net that reaches a
       MOS terminal. The layout build fails when an extracted netlist
       carries a generated name on a MOS terminal.
     - The loop list and the return map of the extracted ``ref10u``, and a
       build test with one label removed.
     - built: the block build checks its own extraction (``layout/names.tcl``), ``ref10u_build_fails_without_a_label`` erases the labels of ``su`` in a copy and the build fails, and the extracted ``ref10u`` gives the schematic's loop list in ``make loops``
   * - L2
     - A Trojan gated at ``pg`` sees VDD - VSG at 1 uA in the dead state and
       VDD - VSG at 5 uA when the core runs, about 0.2 V apart. Sweeps of a
       0.3/20 NMOS on the kit models give a ratio of running to dead
       current between 1.01 (ss, -40 C) and 2.1 (ff, 125 C). A Trojan that
       sinks twice the injection when dead therefore takes 2 to 4 uA of the
       5 uA in MN1 when running, and a hand model of the core has no running
       point left once 1 uA is taken. The patched copy holds only the dead
       state, ``returnmap_stable`` passes and the fault is missed.
     - serious
     - The Trojan is gated by the start-up sense node ``su``, which sits at
       VDD in the dead state and close to VSS when the core runs. It sinks
       twice the injection when dead and less than 1 % of the core current
       when running.
     - The Trojan patch must show two stable crossings before it is
       committed, and its ``[[fault]]`` entries must be reported as caught.
     - not built yet, due with the faults of the reference
   * - L3
     - The latch case (``x`` and ``y``) has its states at 0 V and at VDD. A
       start 20 mV below the crossing at 0 V is clamped to 0 V, which is the
       crossing itself. The transient cannot end closer than it began, and
       the direction rule rejects a state that is truly stable. A sign
       change at a rail shows only when leakage happens to put V1 - Vx on
       the right side.
     - serious
     - The sweep of a gate break runs from -50 mV to VDD + 50 mV. A crossing
       within 20 mV of a rail is judged on the start from the inner side
       alone.
     - The latch case under the direction rule, and a unit case with a
       crossing at each rail.
     - met: a gate break is swept from -50 mV to vdd + 50 mV and a crossing within 20 mV of a rail starts inward only (``starts_inward_at_the_low_rail``, ``starts_inward_at_the_high_rail``, ``returnmap_rail_latch`` and ``returnmap_tg_latch_closed`` with states at both rails)
   * - L4
     - The npn13G2 cell of the kit contains a closed p+ ring of its own,
       drawn in Activ and pSD with one hole of about 6.3 x 6.7 um and no
       contacts. A check that takes the innermost closed ring finds 36 of
       these, one around each device. It still passes when the ring of the
       group is deleted, and the deleted-ring fault is missed. Test layouts
       drawn by script would not show this.
     - serious
     - A ring counts only if it is contacted along its length and tied to
       VSS or VDD. Every unit of a group must lie within one such ring, and
       a group without one fails. The tests of the check use the npn13G2
       cell of the kit.
     - Tests of the guard-ring check on the npn13G2 cell of the kit, and the
       deleted guard-ring ``[[fault]]``.
     - not built yet, due with the project's own layout checks

That review found no fault in ``ng`` as the single break node of ``ref10u``
with the Trojan in place, or in the slow-state confirmation. A state held by
1 pA on 1 pF drifts 3 uV, 30 uV and 0.3 mV over the three lengths of the
confirmation, so the slope rule decides it, and a crossing at 40 nA with a
slope of 0.99 is confirmed within 50 us. The weak start-up was found sound as
well. The kit model gives a 0.3/10 device 29.6 times less current than a 1/1
device at ff, 125 C and a larger ratio at the other corners, so the nominal
device is sized at that corner. Nor did the review find a fault in LU.b (the
npn13G2 cell holds no N+ Activ), in the wide-metal figures against the kit
rules M1.e, M1.f and TM2.bR, in the half-length rppd (an output near 20 uA) or
in the CI budget. The budget leaves room for extracted netlists that run about
1.8 times slower, provided the refined sweep replaces most of the fine sweep.
This figure was not measured.

Review of the work items for the layout stage
---------------------------------------------

The five work items that carry the layout stage (the MOS primitives, the
return map, the layout of the reference, the faults of the reference, and the
project's own layout checks with the MIM capacitor) were then read by one more
independent reviewer against the specification, the plan, the manual of the
sign-off command and the project as it stood, to find faults between the
parts. Nothing was simulated, and the times given are scaled from the CI times
measured at the schematic stage. It gave five cases, listed in the design
review of the architecture, section Review of the work items for the layout
stage, and the plan and the items were changed for each as its row states.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - W1
     - The reference as built holds eight loops. Two of them, which run
       through ``nc`` and ``pg`` from the cascode bias, avoid ``ng``, so the
       tool breaks the reference at ``pg``. The Trojan loop through ``ng``
       and ``su`` avoids ``pg``, so the Trojan copy needs two break nodes
       and the nested sweep. That is about 270,000 points a run, 80 times a
       single sweep, and its ``spec:returnmap_stable`` entry at nine points
       would take 40 to 60 CPU minutes against 6 for all the faults
       together. The earlier finding that ``ng`` opens both loops is true
       only of the circuit as first planned.
     - blocker
     - The nested sweep is run coarse, at 20 mV on both axes, and refined in
       1 mV windows where both differences approach zero. The break nodes
       and the cost of the fault are recorded before its entry is
       committed.
     - The coarse and the full sweep compared on the latch case with two
       break nodes, and the cost of the fault in the CI time table.
     - coarse sweep built: 20 mV on both axes with 1 mV windows, which gives the S1 latch the same crossings as the full grid (``returnmap_refined_as_full_two_nodes``) in 5.3 s against 33.1 s (``bash loops/cost.sh``, the CI time document); the cost of the fault is due with the faults of the reference
   * - W2
     - The guard-ring check runs on every built layout and fails any layout
       without a group. Six test cells hold neither an npn group nor a
       matched MOS group (the rppd cells, the ring test cells and the MIM
       cell), so ``make test`` would fail on the designs. Dropping the rule
       instead would let ``ref10u`` pass a check that finds no group in it.
     - blocker
     - A single table lists the groups of every built layout, or states
       that it has none. A layout absent from the table fails, and so does a
       listed group that the check cannot find.
     - Tests with a layout left out of the table and with a listed group
       removed.
     - not built yet, due with the project's own layout checks; the table must also list the new test cells ``mirror_p``, ``mirror_n``, ``pair_n_sep``, ``pair_n_shared``, ``single_n``, ``single_p``, ``ring_nwell_test`` and ``rppd_unequal``, which hold MOS groups, single devices or no group
   * - W3
     - The PMOS group is placed in ``ring_nwell`` inside ``ring_sub``. With
       the substrate ring deleted the group still lies within a closed and
       contacted ntap ring, which a rule asking for one ring of either kind
       accepts. LVS sees ptap as a wire and LU.b finds no N+ there, so no
       check reports the missing ring. The rule had also lost the condition
       that a ring contains no other device.
     - serious
     - Every kind of ring that the group needs is checked at its innermost
       ring, ptap always and ntap as well for a group in n-well. That ring
       may hold only the group, its dummies and the companions listed for
       it.
     - A test that deletes the substrate ring of a group in n-well and keeps
       its n-well ring.
     - ring built: ``mirror_p`` and ``ring_nwell_test`` draw a PMOS group in ``ring_nwell`` inside ``ring_sub``; the check not built yet, due with the project's own layout checks
   * - W4
     - The primitives as first built labelled every terminal with
       ``port make``. Drawn into the top cell of ``ref10u`` they would add
       the ports ``C1`` to ``E2`` and ``R11`` to ``R2B2``, so LVS with pins
       fails, and nets take the names of the primitives, which breaks the
       label check and the comparison of loop lists. ``rppd_array`` took one
       unit count for all its resistors, so R1, R2A and R2B (10, 100 and 80
       units) could not be drawn as one array.
     - serious
     - A primitive makes ports only in its own test cell. ``rppd_array``
       takes a unit count for each resistor and is signed off on a test cell
       with unequal counts.
     - A test that draws primitives into another cell and finds no port
       there, and the test cell ``rppd_unequal``.
     - met: ``gorgebias::pin`` only labels a terminal and the script of a test cell calls ``gorgebias::make_ports``; ``primitives_in_block_add_no_port`` draws ``npn_array``, ``rppd_array``, ``mirror_cc`` and ``ring_sub`` into one cell and finds no port in it; ``rppd_unequal`` (2, 20 and 16 units) is signed off by ``signoff run signoff/primitives.toml`` with the rows ``unequal_a_value``, ``unequal_b_value`` and ``unequal_c_value`` on each value and ``unequal_ratio_b`` and ``unequal_ratio_c`` on B/A and C/A against the unit counts
   * - W5
     - One CI run at the schematic stage took 46 CPU minutes, half of them
       in the return map at 1 mV. With every row moved to extracted
       netlists and the fine sweep kept, a slowdown of 1.8 gives about
       92 CPU minutes, which is 46 minutes on two cores, and a slowdown
       beyond 2.4 gives more than 60 minutes.
     - serious
     - The coarse sweep is built before the layout, as part of the
       return-map work, and the CI time is measured again once the rows run
       on extracted netlists.
     - The two-core ``.ci/run`` timed in the return-map work and again in
       the layout work.
     - two-core ``.ci/run`` measured with the refined sweep on the schematic, and again on the extracted netlist at commit ``2786854`` (43.0 minutes), both in the CI time document

That review named no part as sound, because it read the items only to find
faults between them. W4 is met, and the other findings stay open until the
return map, the layout of ``ref10u``, its faults and the project's own layout
checks are built.

Review of the repairs after the first primitives and the sequencer
------------------------------------------------------------------

The plan as changed for the diffusion surroundings of matched fingers, the
dead regions of the return map and the co-simulation of the sequencer was
read by one more independent reviewer against the specification, the whole
plan and the project as it stood, to find wrong answers in ordinary
operation, at limits and against the CI budget. Nothing was simulated in that
review. It gave five cases, listed in the design review of the architecture,
section Review of the repairs after the first primitives and the sequencer,
and the plan was changed for each as its row states.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - D1
     - ``pair_n_sep`` joined neighbouring fingers of one name and tied every
       dummy to VSS, so MN1 had two single-finger islands and the
       surroundings rule would refuse the reference's own pair. In
       ``pair_n_shared`` ABBA put MA's drain at both island ends, and a
       dummy sharing it from ``da`` to VSS would be an extra device in LVS.
     - blocker
     - A separate-diffusion set is drawn in islands of equal form, AA BB BB
       AA AA BB BB AA for MN1 and MN2. A shared island ends in dummies whose
       gate, drain and source sit on the net of the end strip, so they carry
       no current and drop out of LVS.
     - Both pair cells signed off again, with the surroundings check in the
       generator's tests.
     - met: ``pair_n_sep`` is drawn D | AA | BB | BB | AA | AA | BB | BB | AA | D with every finger at {0.82, 7.64} um, and ``pair_n_shared`` D ABBA ABBA D on one island with its dummies on ``da``; ``signoff run signoff/primitives.toml`` on a clean clone at commit 2ed49b6 ends SIGNOFF PASS with both cells clean in DRC and LVS and every row met; the generator refuses a row that breaks the rule (tests ``surroundings_*``, ``pair_id_shared_without_dummies``), and ``surroundings_drawn_*`` compares its figures with those measured from the GDS of the four matched cells
   * - D2
     - The span rule of the return map does not say what becomes of
       crossings inside or beside a span. Without the start-up at slow,
       -40 C five crossings lie in the dead span, so the count could be 2
       to 5 where the truth is 2. A 40 nA crossing of slope 0.99 is also a
       span within 1 mV and is counted twice or not at all, and a mismatch
       sample that grazes the diagonal only at marked points would pass the
       gap row.
     - serious
     - A span is split at each crossing whose own transient pair moves
       nearer, and its starts lie outside 20 mV of every crossing. A part
       counts as one state, with its slow crossings, where a start is slow
       or moves against the map or its two end starts move toward each
       other. Marked points may add a crossing or lower ``gap_mv``, never
       remove either.
     - Cases of the return-map repair: a dead span with several sign
       changes, a slow crossing of slope near 1, and a map that grazes the
       diagonal at marked points.
     - built: ``returnmap_dead_span_with_sign_changes_counts_once`` (nine sign changes in one dead span, 2 states), ``returnmap_slow_crossing_counts_once`` (slope 0.99, one state), ``returnmap_marked_point_sets_the_gap`` (a marked point 2 mV off the diagonal gives ``gap_mv`` 2.00), ``returnmap_multivalued_span_without_crossing`` and ``returnmap_dead_square_of_two_nodes``, on maps of a fake simulator; without the start-up at slow, -40 C the map holds eight crossings in its dead span and counts 2 states (``make study``, the ``ref10u`` datasheet); two dead parts with no crossing between them count as one state (``returnmap_two_dead_spans_with_between_0`` and ``_1``)
   * - D3
     - The closed-loop starts set only the break node, and every other net
       comes from ngspice's operating point, which is the very thing that is
       not unique in a flagged span. The check at slow, -40 C without
       start-up began at 2.927 V where 2.813 V was set, and the dead branch
       of a two-branch span can go unchecked.
     - serious
     - A span start sets ``.ic`` on every net from its sweep point, once for
       each branch that flagged the span.
     - The map without start-up at slow, -40 C.
     - built: every span start sets ``.ic`` on every net of the subcircuit from its branch's sweep point, taken from the sweep itself, once for each branch that flagged the span; without the start-up at slow, -40 C the span 2.273 to 2.530 V is dead from both branches' starts (``make study``); at fast, -40 C the span 2.968 to 3.148 V is live from the sweep's states, while a loop from other states drifts for 20 ms, a listed miss
   * - D4
     - A deck that fails at 1e15 Ohm runs again at 1e12 Ohm, which leaks
       2.8 pA at 2.8 V and moves a 1 pF break node by about 1.4 mV in
       500 us in the map's own direction above the operating point, so a
       picoampere dead state reads as neither slow nor contrary.
     - serious
     - Span transients run at 1e15 Ohm. Where only 1e12 Ohm converges, a
       span whose largest branch current is under 30 pA, ten times that
       leak, counts as dead.
     - A case whose span converges only at 1e12 Ohm.
     - built: span transients run at 1e15 Ohm with every solver and option before any 1e12 Ohm strategy; ``returnmap_span_only_at_1e12_with_29e-12`` counts such a span dead and ``returnmap_span_only_at_1e12_with_31e-12`` stops the tool; a span that converges at no shunt stops it (``returnmap_undecided_span_stops``)
   * - D5
     - A downward sweep for every map adds one or two ngspice runs, each
       loading the models, to 129 maps that already took 1036 s of the
       two-core CI run, which with extraction passes the 45 minutes planned.
     - serious
     - The downward coarse sweep is a second ``dc`` in the ngspice process
       of the upward one, refined only where the two differ by more than
       1 mV, and all span starts of one length share one deck. The cost is
       measured on the extracted netlist before the rule is committed.
     - ``loops/cost.sh`` and the CI time table.
     - built, with one change: the downward sweep continues from the top point of the upward one in the same ``dc`` analysis, through a behavioural source, because a second ``dc`` from the top failed at slow, -40 C where the continuation did not; the downward branch is not refined. The coarse sweep takes a strategy that needs no transient operating point before one that does. ``bash loops/cost.sh``, with the loop tool's unit tests on another core: the map of ``ref10u`` at tt, 27 C 4.65 s against 4.50 s at ``e43ae61`` (+3 %), the S1 latch 16.06 s against 7.34 s; on the extracted ``ref10u`` (C only) the maps at tt, -40 C, slow, -40 C and tt, 27 C took 17.4, 13.7 and 20.6 s against 18.0, 13.5 and 19.7 s (six runs at once on eight cores), with the same figures; the CI time document gives the two-core run

That review also found that the COUNT = 4 fault of the sequencer changes the
Verilog, so its ``[[fault]]`` entry needs a ``build`` step that rebuilds the
``d_cosim`` library, or the copied library keeps the real count and the
fault is missed. The sequencer is not built yet. It found sound the order of
the work (the primitives repair before the layout of the reference, the
return-map repair before the Trojan fault, the sequencer after the layout),
and that the map of ``ref10u`` with its start-up is multi-valued only where
V1 is 0 V, which holds no crossing.
