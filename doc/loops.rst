Loop tool
=========

``loops/gorgeloops.tcl`` lists the positive feedback loops of a SPICE
netlist. It follows the thesis "A graphical method for determining the
uniqueness of operating points in self-biasing circuits" (Iowa State
University, 2015), sections 2.5 to 3.4: every device is mapped to a small directed graph with weighted edges, the
union of these graphs is the circuit graph, the held nodes are merged into
ground and ground is dropped, and every elementary cycle whose weight is even
and at least 2 is a positive feedback loop. A circuit with such a loop can hold
more than one operating point, and the return map decides whether it does.
The tool is a tclsh 8.6 program with no package beyond Tcl itself.

Use
---

.. code-block:: sh

   tclsh loops/gorgeloops.tcl loops FILE [--subckt NAME] [--schematic FILE] [--fixed NETS] [--max-loops N]
   tclsh loops/gorgeloops.tcl graph FILE [same options]
   tclsh loops/gorgeloops.tcl compare EXPECTED ACTUAL
   tclsh loops/gorgeloops.tcl returnmap FILE --subckt NAME [options below, under Return map]

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--subckt NAME``
     - Subcircuit to read. Without it, a file with elements at its top level
       is read there, and otherwise its one subcircuit that no other
       instantiates. Several such subcircuits are an error.
   * - ``--schematic FILE``
     - Schematic netlist that orients every MOS of an extracted FILE
       (see Orientation). It must hold a subcircuit of the same name.
   * - ``--fixed NETS``
     - Nets held by the bench, separated by commas or spaces. The default is
       ``VDD VSS EN IOUT``. Ground (``0`` or ``gnd``) is always held.
   * - ``--max-loops N``
     - Most weighted cycles the search may meet, 100,000 by default.

``loops`` prints the positive loops and ``graph`` the circuit graph, one
``edge FROM TO WEIGHT KIND:DEVICE ...`` line per merged edge. ``compare``
reads two lists written by ``loops`` and names every loop that is new or
missing in the second, by its nodes and weight. It takes dots and slashes in
node names as underscores, so a schematic list compares with the list of its
extraction. ``make loops`` runs it on ``ref10u`` against
``tests/cases/ref10u.loops``. A net given with ``--fixed`` that is on no
device is reported in a note on stderr, which catches a misspelt name.

Every error is printed as ``gorgeloops: ...`` on stderr with exit status 1,
and no list is printed then. An error in a line of a file names the file and line.

.. list-table::
   :header-rows: 1

   * - Error
     - Cause
   * - cannot read
     - a missing netlist, schematic or included file
   * - unparsed line
     - a card the tool does not know, or a line that is no element
   * - unbalanced bracket or quote
     - an expression cut off or garbled
   * - neither a device that the tool maps nor a subcircuit of the file
     - an ``X`` instance of an unknown name (``nokit``) or of a kit device
       that the table below does not hold
   * - neither a kit device nor a ``.model``, or not a MOS (bipolar, diode)
       model
     - an ``M``, ``Q`` or ``D`` element of an unknown model, or of a model of
       another type
   * - an element that the tool does not read
     - a dependent source, switch or transmission line
   * - too few nets, or a net count that differs from the ports or terminals
     - a device or instance line that is short, or a kit device with a net
       more or less than its terminals
   * - written twice, defined twice, names a port twice
     - a repeated device, subcircuit or port
   * - has no ``.ends``, ``.endc`` or ``.endl``, ``.ends`` outside a
       subcircuit, a continuation line with nothing to continue
     - a file cut off or garbled
   * - a ``.subckt`` inside ``.subckt``
     - a nested definition, which the tool does not read
   * - instantiates itself, includes itself
     - a recursive subcircuit or ``.include``
   * - holds no circuit
     - an empty file, or one whose every subcircuit is instantiated
   * - several top subcircuits
     - no ``--subckt`` where the file holds more than one top
   * - no schematic device, or schematic devices that disagree
     - an extracted MOS that ``--schematic`` cannot orient
   * - more than N loops
     - the search met more weighted cycles than ``--max-loops``

Output
------

.. code-block:: text

   loop 1 weight 2: a c b
     a c weight 1: XM2
     c b weight 1: XM3
     b a weight 0: XM1
   positive_loops = 1

Each loop starts at its node whose name sorts first (byte order) and follows
the loop's direction. The lines under it give each edge with its weight and
the devices that form it. Loops are sorted by their node list, then by weight,
and the devices of an edge by name, so the output does not depend on the order
of the netlist. A netlist with no positive loop prints only
``positive_loops = 0``.

Net names are printed in lower case, because SPICE ignores case. Device names
keep their spelling. A device or net inside an instance of the file's own
subcircuit is named by its path, joined with a dot (``X1.XM1``, ``x1.src``).

Circuit graph
-------------

.. list-table::
   :header-rows: 1

   * - Element
     - Edges (from, to, weight)
     - Kind
   * - MOS (``M``, or ``X`` of ``sg13_lv_nmos``, ``sg13_lv_pmos``,
       ``sg13_hv_nmos``, ``sg13_hv_pmos``)
     - (G, D, 1), (G, S, 0), (S, D, 2). Bulk is ignored.
     - control, control, channel
   * - MOS with G = D
     - (G, S, 0), (S, G, 0)
     - diode
   * - MOS with D = S
     - none
     -
   * - bipolar (``Q``, or ``X`` of ``npn13G2``, ``npn13G2l``, ``npn13G2v``,
       their ``_5t`` forms and ``pnpMPA``)
     - (B, C, 1), (B, E, 0), (E, C, 2). Substrate is ignored.
     - control, control, channel
   * - bipolar with B = C
     - (B, E, 0), (E, B, 0)
     - diode
   * - resistor (``R``, or ``X`` of ``rppd``, ``rsil``, ``rhigh``)
     - (A, B, 0), (B, A, 0)
     - resistive
   * - diode (``D``, or ``X`` of ``dantenna``, ``dpantenna``,
       ``schottky_nbl1``)
     - (A, K, 0), (K, A, 0)
     - diode
   * - capacitor (``C``, ``cap_cmim``, ``cap_rfcmim``), current source
       (``I``), coupling (``K``)
     - none
     -
   * - voltage source (``V``), inductor (``L``), ``ntap1``, ``ptap1``
     - the two nodes are merged
     -

The kit's models are recognised by name in any case. An ``M``, ``Q`` or
``D`` element may also name a ``.model`` of the file. Edges with the same ends
and weight are merged into one edge that keeps every device, so fingers and
units add no loops.

Nets are merged before the edges are made. A net ``NET__anything`` is a piece
of ``NET`` written by an RC extraction and joins it (only the last name of an
instance path is read this way, so an instance ``Xs__1`` is no piece), so the extractor's
parasitic resistors between pieces become self-edges that no loop can use.
Nets joined by a voltage source, an inductor or a tap become one node named
after the member that sorts first. A held net joins ground, and every edge to
ground is dropped.

The reader takes ``.subckt`` and ``.ends``, ``+`` continuation lines, full-line
``*`` comments, inline comments after ``;``, ``//`` or a ``$`` that follows a
blank, ``.include``, ``.param``, ``.model``, ``.global``, instance parameters
written with or without blanks around ``=``, and braces or quotes around
expressions. A ``.lib`` call (file and section) is skipped, because the kit's
models are known by name, and so is every section that a ``.lib NAME`` line
opens in an included library. Analysis, output and option cards and
``.control`` blocks are skipped too, and ``.end`` ends the file. As in
ngspice, the first line of FILE is a title when it is neither a comment nor a
card. Where that line holds a kit model name or a parameter, a note on stderr
says that it was read as the title. A kit device must be given exactly as
many nets as it has terminals.

Search
------

The graph is first split into strongly connected components, and a component
whose edges all have weight 0 is left out, because no positive loop can lie in
it. A mesh of resistors among internal nodes is such a component, and its
cycles run into millions (``loops_mesh``). The elementary cycles of the rest,
with parallel edges taken as one, are listed by Johnson's algorithm, written
in the tool without recursion, so deep graphs need no stack. Each cycle is then
expanded over the weights of its parallel edges, and every combination with a
length of at least 2 counts against ``--max-loops``. A combination is a positive loop when its weight is even and
at least 2, except for the conduction paths below.

Rules beyond the thesis
-----------------------

Each rule has a case in ``tests/cases/``, listed with its expected output in
``tests/cases/loops_cases.txt``.

Reverse edges
   A diode-connected device and a diode also carry an edge from source to
   gate (emitter to base, cathode to anode). A latch that closes through the
   source of a diode-connected NMOS is otherwise missed
   (``loops_diode_latch``, second design review, case S3).

Conduction paths
   A loop of two edges is dropped when every device on both edges is a
   channel, diode or resistor. A switch across a resistor and a transmission
   gate written in opposite directions give such loops of weight 2 and 4,
   which cannot hold two states (``loops_switch_resistor``, ``loops_tgate``,
   review C4). Where one edge has a gate or base, the loop is kept, and a
   conduction device is printed only beside an edge that has one.

Orientation
   Extraction orders drain and source by geometry, and a swapped device turns
   its (S, D, 2) edge around. With ``--schematic``, each extracted MOS takes its
   drain and source from the schematic MOS of the same model, gate net and
   pair of diffusion nets. Dots and slashes of hierarchical names compare
   equal to the underscores of the extracted names. No counterpart, or
   counterparts that disagree, is an error naming the device. A MOS whose
   diffusions are one net or are both held is not looked up, because its
   edges do not depend on the order. The end dummies of a mirror are such
   devices (``loops_beta_swapped``, ``loops_dummies``, reviews S2 and C1).
   Read without ``--schematic``, the swapped beta multiplier loses its loop and
   gains a false one through the source resistor.

Supply pieces
   ``loops_extracted`` splits VDD and VSS into pieces joined by parasitic
   resistors. Without the merge, a false loop of weight 2 runs through
   ``VSS__1`` (review finding 11).

MOS capacitors
   A MOS with drain and source on one net carries no channel current and adds
   no edge (``loops_moscap``).

``ref10u``
----------

.. list-table:: Positive loops of ``ref10u``
   :header-rows: 1

   * - Netlist
     - Loops
     - Weights
   * - ``ref10u``
     - 8
     - 2, 4, 6 (five), 8
   * - ``ref10u`` without its start-up
     - 5
     - 2, 4, 6 (two), 8

Every loop of the reference passes ``pg``, as its return map needs. The main
loop ``n2 pg pm1 ng`` has weight 6. The start-up adds three loops, through
``su`` and ``ms``, which all pass ``pg`` too. The short loop ``nc pg`` runs
through MP4 and the gate of the cascode MN2C. The lists are
``tests/cases/ref10u.loops`` and ``tests/cases/ref10u_nostartup.loops``. The
copy without start-up is written by ``tests/cases/nostartup.tcl``, and a test
checks that the committed copy is current.

Second computation
------------------

``tests/loops_nx.py`` reads the ``graph`` output and lists the positive loops
again with networkx's ``simple_cycles`` and the same weight and conduction
rules. The unit tests compare its loop headers with the tool's for ``ref10u``,
its copy without start-up, every case, and six dense graphs of seven nodes
whose edges, weights and kinds are drawn from a fixed sequence.

Return map
----------

.. code-block:: sh

   tclsh loops/gorgeloops.tcl returnmap [FILE] --subckt NAME [--schematic FILE] [--header FILE]
       [--hold NET=VALUE ...] [--design VALUE] [--dir DIR] [--sweep refined|full] [--fixed NETS] [--max-loops N]

``returnmap`` breaks the positive loops of a subcircuit and sweeps the break,
after sections 4.1 and 4.2 of the thesis. A node can be a break node only if
every positive loop through it leaves it through an edge whose devices all
have their gate or base there and are not diode-connected. Those gate and base
terminals, and only those, move to a new node N'' driven by Vx. Every other
terminal stays on the break node N', which a current-controlled current
source loads with the current drawn from Vx. The gate of a mirror diode
closed through its own cascode therefore stays on N'. Break nodes are taken
until every loop is open, each time the node on the most loops not yet open,
the name that sorts first among equals. In ``ref10u`` the node is ``pg``, and
the gates of MP1 and MP4 move.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``FILE``
     - The netlist, by default ``$SIGNOFF_NETLIST``. It must be flat where a
       break node is, because the moved terminals are rewritten in its lines.
   * - ``--header FILE``
     - ``.lib`` lines, ``.temp`` and ``.param vdd``, by default
       ``$SIGNOFF_HEADER``.
   * - ``--hold NET=VALUE``
     - A port held by a source, repeated. VDD is held at ``vdd`` and VSS at 0
       unless given. A value that is not a number is a parameter expression
       (``vdd``). The held ports are the held nets of the graph unless
       ``--fixed`` is given.
   * - ``--design VALUE``
     - The designed voltage of the first break node (``vdd-1.1``), which
       picks ``op_v`` among several stable crossings. Without it the lowest
       is taken.
   * - ``--dir DIR``
     - Run folder, by default ``$SIGNOFF_DIR``, else ``returnmap_NAME``.
   * - ``--sweep MODE``
     - ``refined`` (default) or ``full``, below.

Every command prints its options with ``--help``.

Sweep
~~~~~

A break node at a gate is swept from 50 mV below VSS to 50 mV above vdd, so
that a latch state held at a rail shows as a sign change. A break node that
moves an npn base is swept from 0 to vdd only, because an ideal source drives
the junction far forward past it. All decks run at ``reltol=1e-5``,
``vntol=1e-8`` and ``abstol=1e-16``, so that femtoampere currents count in
the convergence test. At ngspice's default of 1 pA, the map of ``ref10u`` at
tt, -40 C, seed 8, jittered by up to 2.8 mV from one 1 mV point to the next
near Vx = 2.42 V, where MP1 and MP4 are nearly off, and gave a gap of
15.11 mV. At 1e-16 A it is smooth there, and the gap is 17.87 mV. The sweeps
also allow 200 Newton steps a point (``itl2``), where the default of 50 sent
20 mV steps through a dead region to gmin stepping and made the coarse sweep
of ``ref10u`` at slow, -40 C take 49 s in place of 4.3 s.

One break node is swept in 20 mV steps up from the low limit to the high one
and straight back down, in one dc analysis: a behavioural source sets Vx
from a swept voltage that rises and then falls, so the way down continues
from the top point of the way up. A second ``dc`` from the top would start
there from nothing, and on ``ref10u`` at slow, -40 C that start failed where
the continuation did not. The upward branch is swept again in 1 mV steps
over every span between two coarse points where V1 - Vx changes sign or lies
within 20 mV of zero, and around every coarse point nearer the diagonal than
both its neighbours, where the least distance may fall between points. The
fine points replace the coarse ones inside their spans. A span whose fine
sweep stops, or does not meet the coarse points at its ends within 1 mV, is
not used: its coarse points stay, and it goes to the span check below. A
span whose coarse points are all marked (below) is not refined. The
downward branch is not refined. Where it differs from the upward one, the
span check decides. With ``--sweep full`` both branches are swept in 1 mV
steps and nothing is refined.

Every sweep deck holds a witness: 1000 V through 1 kOhm onto 1 mF, a circuit
of its own. At a dc solution the capacitor sits at its source, less the
1 nV that gmin and the shunt take. ngspice's last fallback for a point that
neither Newton's method nor gmin or source stepping solves is a transient of
a few microseconds from the state where source stepping gave up, and it
takes the end of that transient as the point. The witness then lies far
below its source, because its time constant is 1 s. Each point whose
witness is under 999.999 V is marked, and the tool prints how many points of
each branch are marked and where. The coarse sweep is run first with that
fallback off at every strategy (below), and only where each of them stops on
the way up, again with it on: a marked point costs several seconds on the
extracted netlist, the next shunt often solves it as a dc point, and a
marked point starts a span check. A downward branch that stops keeps its
points down to there, and below it the upward branch stands alone. A stop
adds no point to the map, so it starts no span check: in the two-core CI
run that measured this rule, 20 of 28 span checks of the extracted
``ref10u`` came from such stops, and each cost about a third of its map.

A crossing is a sign change of V1 - Vx between two unmarked points of the
upward branch, placed by linear interpolation, or an end of the sweep within
1 mV of the diagonal. Sign changes of the downward branch inside a span, and
20 mV or more from every crossing of the upward one, are crossings too. Sign
changes within 5 mV of each other are one crossing, whose slope is fitted
over the group and 5 mV beyond it, and it is stable where the slope is below
1. Its slope is fitted over at least the points on either side, where the map
there is coarse. ``gap_mv`` is the least distance of V1 from Vx over both
branches, marked points included, outside 50 mV of every counted crossing and
of every dead span (below), with the map taken between points at the edges of
each 50 mV window. A marked point can so lower the gap, and never raise it. A map whose slope stays under 0.01 over the whole sweep is no error:
a held net switches off every loop through the break node (a latch whose
clock holds it transparent), the map crosses the diagonal once at its level,
and that crossing is confirmed like any other. The tool notes such a map.

Two break nodes are swept together in 20 mV steps on both (``full``: 2 mV
steps on the first), the first node up and back down in each row. Along
each row of the upward grid the zeros of V1 - Vx1 are found among unmarked
points, and
where V2 - Vx2 changes sign between rows along a zero, a crossing lies
between them. A second sweep of 1 mV steps over 20 mV around it places the
crossing on the grid point nearest to returning both inputs (the larger of
the two distances, then their sum), and gives the slope matrix J there by
differences of one step. A crossing is stable for any node capacitance where
J11 < 1, J22 < 1 and det(I - J) > 0, a saddle where det(I - J) < 0, and
otherwise it is decided by the closed loop below. A flat map of one node and
the crossings of the other are counted together. ``gap_mv`` is the least of
max(abs(V1 - Vx1), abs(V2 - Vx2)) over both coarse grids, outside 50 mV of
every crossing on both axes and of every dead span, so it is read on 20 mV
steps.

Closed loop
~~~~~~~~~~~

Every stable or undecided crossing is simulated again as a closed loop, with
Gear integration, from each break node 20 mV above and 20 mV below the
crossing (set through ``.ic``). A node within 20 mV of a rail starts on the
inward side only, because a start clamped to the rail would begin on the
crossing itself. Each run lasts 5 us with steps of at most 50 ns. The
judgement is the direction of motion, taken as the larger distance of the
break nodes from the crossing:

.. list-table::
   :header-rows: 1

   * - Motion
     - Meaning
   * - nearer
     - every run ends nearer the crossing than it started, and a node moved
       1 mV or more
   * - away
     - a run ends farther from the crossing than it started
   * - slow
     - no node moved 1 mV, after the runs were repeated at 50 us and at
       500 us, and no run ended farther from the crossing; a run that did
       counts as away

A stable crossing that moves nearer counts as stable. One that is slow
counts as stable by its slope and is printed as slow: a state held by
picoamperes on a picofarad moves microvolts in these runs. One that moves away
stops the tool, because the map and the closed loop disagree. An undecided
crossing counts as stable where it moves nearer, not where it moves away, and
stops the tool where it is slow.

The sweep and the transients converge at some corners only with a shunt from
every node to ground. Each deck is run first with 1e15 Ohm and, where that
fails, with 1e12 Ohm, and the output names the shunt used. Where both fail,
both are tried again with ``.option noopiter``, which skips ngspice's first
plain Newton step; a mismatch sample at tt, 125 C (seed 612290008) reached
the first point of its coarse sweep only so. The four strategies run first
with ngspice's KLU solver and then with its default sparse solver, and the
output names KLU where it served. A closed-loop run that converges but does
not start where ``.ic`` put it goes on to the next strategy, as one that
fails does. With KLU that happened on a mismatch sample of the extracted
``ref10u`` (tt, -40 C, sample 3 of the sign-off's seeds), and with the
default solver on review sample 612300032, and in both the next strategy
started where it should. The opened netlist of the sweeps leaves out every
capacitor, which carries nothing at dc, while the closed-loop transients
keep them. The coupling capacitors of an extracted netlist add
matrix entries that are zero in a dc sweep, and on the extracted ``ref10u``
at tt, 27 C the default solver's factoring took 18 ms a Newton step against
0.24 ms with KLU. Its map took 659 s with the default solver and the
capacitors, and ended without a map, the fine and coarse sweeps 14 mV apart
at Vx = 2.49 V. With KLU it took 16 s and gave the schematic's crossing and
gap to the printed digits, and so did the default solver without the
capacitors. Of the review samples of the reference, one (seed
612300028) passes only since KLU was added to the sweeps, one (612300032)
since a lost start goes on to the next strategy, and the two that stay
listed misses fail as they did with the default solver alone. The fine sweep
starts from the strategy that served the coarse one, because at -40 C the
1e12 Ohm shunt alone moved one map (seed 612290002) by 4.8 mV against its
1e15 Ohm fine sweep. A shunt of R
leaks V/R from every node (3 pA at 3 V for 1e12 Ohm), which moves a map whose
currents are that small: without its start-up, the dead state of ``ref10u``
carries currents of that order.

Spans and dead regions
~~~~~~~~~~~~~~~~~~~~~~

A dead state that no operating point shows can still sit on the map, held by
picoamperes, within a fraction of a millivolt of the diagonal and crossing it
nowhere, or crossing it several times with slopes near 1. Without its
start-up, ``ref10u`` at tt, -40 C gives such a map. So the closed loop also
checks every span of the map where:

- the upward and downward branches differ by more than 1 mV,
- a branch lies within 1 mV of the diagonal over 20 mV or more,
- a branch has marked points, or a fine window stopped or did not meet the
  coarse sweep.

Each flagged place or range is widened by a coarse step on either side, and
those that then overlap or touch form one span. A span is cut at every crossing inside it
whose own closed-loop pair moved nearer. In each part the first, the middle
and the last coarse point that lie 20 mV or more from every crossing are the
starts, once on each branch that flagged the span. A start sets ``.ic`` on
every net of the subcircuit from the branch's sweep point, with the break
node at Vx, because the operating point that ngspice would find there is the
very thing that is not unique. Nets whose names hold characters other than
letters, digits, ``_`` and ``.`` (the extractor's generated names) are left
to the operating point. With two break nodes a span is a set of flagged grid
points joined side by side, its starts are the first and last in sweep order
and the one nearest its centre, and the state of a start comes from a sweep
of its row alone, which follows the branch without the rows before it.

Every start runs the closed loop for 5 us, and one that moved under 1 mV for
50 us and then 500 us. All starts of one length share one deck. A start is
slow where no break node moved 1 mV, contrary where one moved 1 mV or more
against the sign of its map at that point, and with the map otherwise. A
part is a dead region where a start is slow or contrary, or where the two end
starts of one branch moved toward each other. It then counts as one stable
state, and each crossing inside it that did not move nearer belongs to it
and is not counted on its own. Otherwise the part is live, and its crossings
count by the rules above. The tool prints for each part its range, its
verdict, the largest branch current in it (the largest current of the held
ports' sources and of the break source, over the part's points on its
branches) and the motion of each start.

The span transients run at 1e15 Ohm with every solver and option first, and
at 1e12 Ohm only after those fail. A shunt of 1e12 Ohm leaks 3 pA at 3 V,
which moves a picoampere state in the map's own direction. So where only
1e12 Ohm converges, a part whose largest branch current is under 30 pA counts
as dead, and one at or above it stops the tool, naming the span. A span
whose closed loop converges at no shunt stops the tool too. No map takes
more than 40 ngspice runs: the tool stops with a message past that.

On one break node two stable states need an unstable crossing between them,
so two dead parts with no crossing between them, nor on their facing ends,
count as one state, and the tool says so. With two break nodes dead parts
are not merged. The nine points of ``make study`` and the one where the map
misses the dead state are in the ``ref10u`` datasheet, section Start-up.

The two figures that the span check adds were compared once each with a
simulation of the tests' own, in the unit tests
``returnmap_dead_current_against_a_sweep`` and
``returnmap_dead_span_against_transients`` on ``ref10u`` without its
start-up at tt, -40 C. A dc sweep over the dead span of the opened netlist,
up from 2.0 V with a plain source, gives a largest supply or output current
within 1.5 times the tool's. A closed-loop transient from the middle of the
span, with only ``pg``, ``ng`` and ``nc`` set, leaves the core dead after
500 us (under 1 nA of output), and one from 200 mV below ``op_v`` reaches
``op_v`` within 10 mV.

Output and errors
~~~~~~~~~~~~~~~~~

The tool prints the break nodes with their moved devices, each crossing with
its slope, stable or unstable, and its branch, the marked points, each span
and part with its verdict, the closed-loop verdict of every confirmed crossing
(nearer, slow, or dead where it belongs to a dead region), and then
``crossings`` (crossings counted on their own and dead regions),
``stable_crossings`` (stable crossings that moved nearer or were slow, and
dead regions), ``op_v`` (the stable state nearest ``--design``, for the first
break node; a dead region counts at its middle), ``gap_mv`` and the number of
ngspice runs. It exits non-zero, with no figures, where the netlist has no
positive loop, a break node moves nothing, a loop is left that no break node
opens, three or more break nodes are needed, ngspice fails at every strategy,
no strategy sweeps the map up to its end, a ``wrdata`` line is garbled, a
closed loop does not start where it was set, a stable crossing's closed loop
moves away outside a dead region, an undecided crossing is slow, a span
cannot be decided, or the map needs more than 40 ngspice runs.

As the ``returnmap`` bench of ``signoff/ref10u.toml`` it runs with
``--schematic build/netlist/ref10u.spice``, EN held at vdd, IOUT at 1.0 V and
``--design vdd-1.1``, at every corner, temperature and mismatch sample.

Cases
~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - Holds
     - Result
   * - ``rm_tg_latch``
     - D at 0, CLK at vdd (input gate on, loop open)
     - flat map, 1 crossing at 0 V, stable
   * - ``rm_tg_latch``
     - D at 0, CLK at 0 (loop closed)
     - 3 crossings, stable at 0 V and vdd
   * - ``rm_master_slave``
     - D at 0, CLK at vdd, and at 0
     - two break nodes, one map flat, 3 crossings, 2 stable, at each phase
   * - ``rm_rail_latch``
     - none
     - 3 crossings, stable at 0 V and vdd
   * - ``rm_dead_core``
     - VB at 0.4 V
     - 3 crossings, stable at the running point and at the dead state, which
       is slow (30 uV in 500 us)
   * - ``rm_ring_latch``
     - none
     - stops: the map is stable at the ring's midpoint, and the ring oscillates
   * - ``loops_s1_latch``
     - IOUT at 1.0 V
     - two break nodes, 3 crossings, 2 stable
   * - ``loops_diode_latch``
     - none
     - 3 crossings, 2 stable
   * - ``ref10u_nostartup``
     - EN at vdd, IOUT at 1.0 V, tt, -40 C
     - the operating point and a dead span, at least 2 stable
   * - ``rm_fake_dead_span``
     - fake simulator
     - a dead span holding nine sign changes counts once: 2 crossings, 2 stable
   * - ``rm_fake_slow_crossing``
     - fake simulator
     - a crossing of slope 0.99 that moves 0.1 mV in 500 us counts once, as a
       dead region
   * - ``rm_fake_multivalued``
     - fake simulator
     - branches 300 mV apart from 2.8 to 3.35 V, both far below the diagonal:
       the span is live, 1 crossing
   * - ``rm_fake_grazing``
     - fake simulator
     - a marked point 2 mV from the diagonal sets ``gap_mv`` to 2.00
   * - ``rm_fake_leaky``
     - fake simulator
     - a span whose closed loop converges only at 1e12 Ohm is dead at 29 pA and
       stops the tool at 31 pA
   * - ``rm_fake_undecided``
     - fake simulator
     - a span whose closed loop converges at no shunt stops the tool
   * - ``rm_fake_two_dead``
     - fake simulator
     - two dead spans 400 mV apart count once, and twice with an unstable
       crossing between them
   * - ``rm_fake_dead_grid``
     - fake simulator, two break nodes
     - a dead square of 0.6 V by 0.6 V counts once: 2 crossings, 2 stable,
       and so with its points marked, which the tool places

The unit tests run each case at tt, 27 C, and each fails on a garbled copy
of its netlist and on a missing one. They also run ``ref10u`` and the S1
latch with both sweeps, which give the same crossings, stable crossings and
``op_v``, and ``gap_mv`` within 1 mV. The fake simulator
(``tests/fake_ngspice.tcl``) answers the tool's decks from a map, marked
points, currents and closed-loop motions that a case file gives, so that the
span rules are tested on maps that no small circuit gives on demand.

Benchmark
---------

``make bench-loops`` writes four netlists with ``loops/bench_netlists.tcl``:
a cascoded beta multiplier with start-up (12 devices) repeated 83 and 833
times, and a chain of NMOS and PMOS mirrors with no loop, of 250 and 2,500
stages. It times the tool on each netlist and ``tests/loops_nx.py`` on the
edge list that the tool wrote for it, each as a whole process, three times,
and checks that the two give the same loop headers. The edge list is written
beforehand and is not timed, so networkx is spared the reading of SPICE. The
table gives the medians of the last of five runs made on 2026-12-25 on the
sources of commit 3e55f08, on an 8-core machine with no other job of the
project running.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Devices
     - Positive loops
     - Tool (s)
     - networkx (s)
     - Ratio
   * - beta, 83 cells
     - 996
     - 664
     - 0.128
     - 0.476
     - 0.26
   * - beta, 833 cells
     - 9,996
     - 6,664
     - 1.838
     - 1.339
     - 1.37
   * - chain, 250 stages
     - 1,001
     - 0
     - 0.068
     - 0.296
     - 0.23
   * - chain, 2,500 stages
     - 10,001
     - 0
     - 0.847
     - 0.455
     - 1.86

Over the five runs the ratio of the beta netlists lay between 0.26 and 0.40
at 1,000 devices and between 1.09 and 1.78 at 10,000, and that of the chains
between 0.18 and 0.25 and between 1.46 and 1.86. The same process timed twice
can differ by a factor of 2 on this machine, so only the order of the ratio
is firm. At 1,000 devices most of networkx's time is the start of Python and
networkx. At 10,000 devices the tool is up to 1.9 times slower. Timed step by
step, 0.3 to 0.6 s of its time there goes to reading, flattening and merging
the SPICE text, which networkx never does, and the search itself is
interpreted Tcl.

Limits
------

A mesh of resistors that shares a component with a gate or channel edge is
searched in full, and its cycles of weight 0 count against ``--max-loops``, so
such a netlist can stop there rather than give a short list. A net whose own name holds ``__`` is read as a piece of the part
before it. The ``.lib`` card is skipped, so a subcircuit that only a ``.lib``
section defines is reported as unknown. Dependent sources, switches and
transmission lines are refused, and so are nested subcircuit definitions. A
schematic with two MOS of the same model, gate and diffusion nets written in
opposite directions (two switches in parallel) cannot orient an extraction.
