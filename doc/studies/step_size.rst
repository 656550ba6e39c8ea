Transient maximum step
======================

Every Ugstair bench runs one ngspice transient, ``.tran tstep tstop 0 tmax``, and every
bench uses the same maximum step ``tmax``. The kit's dantenna and dpantenna models can stop
a transient with "timestep too small" at a diode's internal node, and whether they do
depends on the maximum step, the corner and the netlist. The decks hold the step as
``.param max_step``, so a run can change it with ``--at max_step=VALUE``. This study finds a
maximum step with which the four benches of ugs_drv4 run at both corners on the extracted
netlist.

The value chosen is 500 ps. It ran every bench at both corners.

Outcome
-------

The table gives the outcome of each run. A stalled run names the time at which ngspice
reported "timestep too small". Every stall named the same node,
``d.xdut.x157.d1#internal``, which is the internal node of one of the two dantenna diodes
between iovss and the pad in the extracted netlist. Two runs with 5 ps at ss did not finish
within the bench's limit of 5 minutes and reported no stall. They are counted as not run.

========  ===================  ===================  =================  ================  ==================  ==================
max step  level tt             level ss             drive_drv4 tt, ss  interlock tt, ss  deadtime_drv4 tt    deadtime_drv4 ss
========  ===================  ===================  =================  ================  ==================  ==================
5 ps      stalled at 163.2 ns  not done in 5 min    ran, ran           ran, ran          stalled at 23.3 ns  not done in 5 min
20 ps     ran                  stalled at 164.6 ns  ran, ran           ran, ran          stalled at 23.3 ns  stalled at 34.8 ns
50 ps     ran                  stalled at 164.6 ns  ran, ran           ran, ran          ran                 stalled at 34.8 ns
100 ps    ran                  ran                  ran, ran           ran, ran          ran                 ran
200 ps    ran                  ran                  ran, ran           ran, ran          ran                 ran
500 ps    ran                  ran                  ran, ran           ran, ran          ran                 ran
1 ns      ran                  ran                  ran, ran           ran, ran          ran                 ran
========  ===================  ===================  =================  ================  ==================  ==================

Every stall follows the last step of its bench, from s1 to s0, where the pad falls from t1 to
iovss. In the level bench this step comes at 160 ns. In the dead time bench it comes at 20 ns
at tt and at 30 ns at ss, since the bench holds each select for 2.5 ns at tt and 3.75 ns at ss.
The stalls fall 3.2 to 4.8 ns after that step. Neither drive_drv4 nor interlock has a step in
which the pad falls to iovss, and both ran at every step.

100 ps is the smallest step that ran every bench at both corners. The benches keep 500 ps,
which leaves a margin above the edge between a stall and a run, since that edge moves with
the layout and the sizes.

The figures moved little with the step. ``drive_drv4.sink_ma`` and ``drive_drv4.source_ma``
were the same to five digits at every step, and ``interlock.overlap_ps`` was 0 in every run.
``interlock.order_ns`` stayed within 1.000 to 1.033 ns at tt and 1.572 to 1.616 ns at ss, and
``deadtime_drv4.min_ps`` within 875 to 893 ps at tt and 1369 to 1377 ps at ss, over the runs
that finished. ``level.max_error`` grew with the step, from 1.2e-7 of VDDIO/4 at 20 ps and tt
to 4.8e-5 at 1 ns and ss, and stayed far below its limit in every run.

Runs
----

All 56 runs were made on 19 December 2026 between 22:15 and 22:31 UTC, with at most three at a
time and one ngspice thread a run. Each ran from the repository root as

.. code-block:: sh

   signoff sim signoff/ugstair.toml BENCH --corner CORNER --at max_step=STEP \
       --out /tmp/steps/BENCH.CORNER.STEP

for BENCH in level, drive_drv4, interlock and deadtime_drv4, CORNER in tt and ss, and STEP in
the table. Without ``--schematic``, each run extracted ``build/gds/ugs_drv4.gds`` with Magic
into ``netlists/ugs_drv4.spice`` under its ``--out`` folder and simulated that netlist. The
extracted netlist holds the transistors, the four pad diodes and the coupling capacitances,
and no resistances. All 56 extractions gave the same netlist, and netgen matched it to
``cells/ugs_drv4.cdl`` in every run. The layout was rebuilt while the study ran. The five
level runs at tt with 5, 20, 50, 100 and 500 ps had first run on the earlier layout, so they
were run again on the later one between 22:27 and 22:31 UTC, and the table gives the repeated
runs. The schematic was not run in this study.
