CI time
=======

CI must end within 60 minutes on a 2-core machine, and the plan is 45. The
last two-core run, below, took 45.3 minutes. The
plan of the architecture counted 47 CPU minutes for the whole release, with
the layouts, the extracted netlists and the faults. The reference is now
signed off on its extracted netlist, and the faults, the sequencer and the
project's own layout checks are still to come.

Two cores, after the span check of the return map
--------------------------------------------------

One ``.ci/run`` was made on a clean clone at commit ``67f0faf`` with an empty
HOME and ``PDK=sky130A`` in the calling shell, pinned to two cores with
``taskset -c 0,1`` on an 8-core machine whose other cores ran the loop tool's
unit tests and ``make study`` meanwhile. It ended green in 2717 s (45.3 min)
of wall time, 0.3 min over the 45 planned and within the 60 allowed. The
return map now sweeps up and down in one dc analysis and checks doubtful
spans by the closed loop, and its 129 runs took 2426 s against 2176 s at
commit ``2786854`` (+11 %). In 8 of them a span was checked (7 for a fine
window that did not meet the coarse sweep, 1 for a marked point), and each
of the 129 maps gave one stable crossing. An earlier run at commit
``d7b2807``, which still checked the place where the downward sweep stopped
as a span, took 3027 s (the return map 2943 s, with 28 span checks, 20 of
them for such stops).

.. list-table:: ``.ci/run`` on two cores at commit ``67f0faf``
   :header-rows: 1

   * - Part
     - Time
   * - ``.ci/run``, wall
     - 2717 s
   * - ``spec`` check of ``ref10u``, wall
     - 2649 s
   * - benches, summed over runs
     - 88.7 min in 829 runs
   * - ``ref10u`` returnmap, 129 runs
     - 2426 s
   * - ``ref10u`` ramp, 169 runs
     - 1829 s
   * - ``ref10u`` dc, 369 runs
     - 797 s
   * - ``ref10u`` enable, line and pd, 27 runs
     - 181 s
   * - ``primitives`` benches, 135 runs
     - 86 s

Two cores, after extraction
---------------------------

One ``.ci/run`` was made on a clean clone at commit ``2786854`` with an empty
HOME and ``PDK=sky130A`` in the calling shell, pinned to two cores with
``taskset -c 0,1`` on an 8-core machine whose other cores ran the project's
single simulations and builds meanwhile. It ended green in 2580 s (43.0 min)
of wall time, against 60 minutes allowed and 45 planned. At that commit
``make test`` ran the loop lists first and then the unit tests beside the
sign-off runs (since then the loop lists run beside the sign-off too), so
for most of the run three processes shared the two cores, and the bench
times below, summed over the run folders by
``tclsh benches/ci_time.tcl primitives ref10u``, are busy minutes that
overstate CPU time.

.. list-table:: ``.ci/run`` on two cores at commit ``2786854``
   :header-rows: 1

   * - Part
     - Time
     - Share of the bench time
   * - ``.ci/run``, wall
     - 2580 s
     -
   * - ``spec`` check of ``ref10u``, wall
     - 2487 s
     -
   * - every check of ``primitives``, wall
     - 111 s
     -
   * - benches, summed over runs
     - 83.8 min in 829 runs
     - 100 %
   * - ``ref10u`` returnmap, 129 runs
     - 2176 s
     - 43 %
   * - ``ref10u`` ramp, 169 runs
     - 1782 s
     - 35 %
   * - ``ref10u`` dc, 369 runs
     - 779 s
     - 15 %
   * - ``ref10u`` enable, line and pd, 27 runs
     - 188 s
     - 4 %
   * - ``primitives`` benches, 135 runs
     - 103 s
     - 2 %

The mismatch runs at tt (40 samples at three temperatures) make up most of
the time of the return map and the ramp. Against the schematic run at
commit ``5034c72`` the return map went from 1036 to 2176 s and the ramp from
884 to 1782 s. The extracted netlist carries about 1,800 coupling
capacitors, and with ngspice's default solver they made a return map of
``ref10u`` take 659 s and a ramp 177 s at tt, 27 C. The static benches and
the sweeps of the return map now leave the capacitors out, and the
transients run with KLU, which brought those two runs to about 16 s and
13 s.

Two cores, schematic stage
--------------------------

One ``.ci/run`` was made on a clean clone at commit ``5034c72`` with an empty
HOME, pinned to two cores with ``taskset -c 0,1`` on an 8-core machine whose
other cores ran the project's unit tests and single simulations meanwhile. It ended
green in 1310 s (21.8 min) of wall time, against 60 minutes allowed and 45
planned. The bench times below are summed over the run folders by
``tclsh benches/ci_time.tcl primitives ref10u``.

.. list-table:: ``.ci/run`` on two cores at commit ``5034c72``
   :header-rows: 1

   * - Part
     - Time
   * - ``.ci/run``, wall
     - 1310 s
   * - ``spec`` check of ``ref10u``, wall
     - 1134 s
   * - ``spec`` check of ``primitives``, wall
     - 30 s
   * - benches, summed over runs
     - 38.2 min in 829 runs
   * - ``ref10u`` returnmap, 129 runs
     - 1036 s
   * - ``ref10u`` ramp, 169 runs
     - 884 s
   * - ``ref10u`` dc, 369 runs
     - 253 s
   * - ``ref10u`` enable, line and pd, 27 runs
     - 71 s

A run at commit ``c32eae1``, before the return map took 200 Newton steps a
sweep point, took 1293 s. Its slow, -40 C return map spent 49 s in its
coarse sweep, where 20 mV steps sent the dead region to gmin stepping at the
default of 50 steps, against 4.3 s with 200.

Unit tests
----------

The unit tests run on one core, beside the sign-off runs since commit
``2786854``, where they took 7 min 34 s of wall time alone on the 8-core
machine. Before, they ran ahead of the sign-off and left the second core of
a 2-core machine idle. At commit
``0641bf8`` they took 6 min 55 s of wall time on the 8-core machine while
three sign-off draws ran beside them, against 3 min 28 s at commit
``2ed49b6``. The difference is the strategy tests of the ``ref10u`` benches:
each strategy of each deck run alone at tt, 27 C, and the three review
samples, two of which fail strategies that each take over a minute before
the next one serves.
The loop tool's tests alone took 5 min 29 s on the 8-core machine at commit
``4feed96``, of which the S1 latch swept up and down in 2 mV steps
(``returnmap_refined_as_full_two_nodes``) took 135 s.

Return map against the ramp
---------------------------

``bash loops/cost.sh TOOL`` times, on an idle core, the median of three whole
runs of the ramp bench of ``ref10u`` at tt, 27 C and of the return map of
``ref10u`` (one break node) and of the S1 latch (two break nodes). The tool
before the refined sweep is the one of commit ``e362090``.

.. list-table:: Cost per run, in units of one ramp transient (4.05 to 4.29 s)
   :header-rows: 1

   * - Map
     - Before (commit ``e362090``)
     - After (commit ``5034c72``)
   * - one break node, ``ref10u``
     - 7.79 s, 1.82
     - 3.72 s, 0.92
   * - two break nodes, S1 latch
     - 33.11 s, 7.72
     - 5.28 s, 1.30

The refined map of ``ref10u`` is three ngspice runs of about 1 s each at tt,
27 C: the 20 mV sweep (171 points), the 1 mV windows (142 points) and the two
closed-loop transients. Each run loads the kit's models again, so the target
of half a ramp is not met. A mismatch sample at tt, 27 C, timed the same way
from its run folder of the two-core ``.ci/run``, took 4.1 s against 5.2 s for
the ramp of the same sample (0.79). The -40 C maps take about twice as long,
because the dead region converges slowly, and over the whole two-core run the
return map took 1036 s against 884 s for the ramp.

The 20 mV sweep converges at the large shunt less often than the 1 mV sweep
did: in the run at ``5034c72`` ten maps and one set of transients out of 129
needed the shunt of 1e12 Ohm, against one map and one set before. A second
try with 2 mV steps at the large shunt was tried on four of those runs. It
converged in two, gave the same ``gap_mv`` within 0.06 mV, and took 30 to
136 s, so it was not kept.

Schematic stage
---------------

The figures in this section come from one ``.ci/run`` on a clean clone at
commit ``f09f739``, before the refined return map, made on
2026-12-25 on an 8-core machine with an empty HOME. One study simulation of
the project ran beside it on one core. The check times are those of each
``report.json``, and the bench times are summed over the run folders by
``tclsh benches/ci_time.tcl primitives ref10u``, which takes each run from its
deck or header being written to the last write of its log. Runs share the
cores, so these sums are busy minutes and overstate CPU time a little.

.. list-table:: Whole run
   :header-rows: 1

   * - Part
     - Time
   * - ``.ci/run``, wall
     - 8.0 min
   * - ``.ci/run``, user CPU
     - 46.4 min
   * - ``spec`` check of ``ref10u``, wall
     - 398 s
   * - every check of ``primitives``, wall
     - 12 s
   * - benches, summed over runs
     - 51.5 min in 786 runs

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
     - Of which mismatch runs
     - Their minutes
     - Share
   * - ``ref10u`` returnmap
     - 129
     - 25.1
     - 120
     - 22.7
     - 49 %
   * - ``ref10u`` ramp
     - 169
     - 18.8
     - 160
     - 17.7
     - 36 %
   * - ``ref10u`` dc
     - 369
     - 5.7
     - 360
     - 5.6
     - 11 %
   * - ``ref10u`` enable
     - 9
     - 1.2
     - 0
     - 0
     - 2 %
   * - ``ref10u`` line and pd
     - 18
     - 0.2
     - 0
     - 0
     - 0.4 %
   * - ``primitives`` npn and rppd
     - 92
     - 0.5
     - 80
     - 0.4
     - 1 %

The return map costs about 12 s of one core for each run, of which the 1 mV
sweep takes about 5 s and the two closed-loop transients 3 s. The mismatch
runs at tt (40 samples at three temperatures) make up 90 % of the bench time.

On two cores the CPU time of this run would take about 23 minutes, plus the
builds and the unit tests (about 1.5 minutes of wall time here, most of it in
the return-map cases), so the schematic sign-off fits the plan with room for
the layouts, extraction and faults that are still to come. No run has yet
been made on a 2-core machine.
