CI time
=======

CI must end within 60 minutes on a 2-core machine, and the plan is 45. The
plan of the architecture counted 47 CPU minutes for the whole release, with
the layouts, the extracted netlists and the faults. None of these exists yet,
so the figures below are for the schematic sign-off that CI runs today.

They come from one ``.ci/run`` on a clean clone at commit ``f09f739``, made on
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
