Transient maximum step
======================

Every Ugstair bench runs one ngspice transient, ``.tran tstep tstop 0 tmax``, and every
bench uses the same maximum step ``tmax``. The kit's dantenna and dpantenna models can stop
a transient with "timestep too small" at a diode's internal node, and whether they do
depends on the maximum step and the corner. This study finds a maximum step with which the
benches of ugs_drv4 run at both corners. The decks hold the step as ``.param max_step``, so
a run can change it with ``--at max_step=VALUE``.

The value chosen is 500 ps.

Level bench
-----------

The level bench drives the selects of ugs_drv4 up from s0 to s4 and back down to s0, with
ideal sources on t1 to t3 and 5 pF on the pad. It lasts 180 ns, and the pad diodes see
every step in both directions. The table gives the outcome of each run on the schematic.
Where a run stalled, it names the time of the stall and the node that ngspice reported.

========  =============================  ==============================
max step  tt                             ss
========  =============================  ==============================
5 ps      stalled at 162.7 ns, dantenna  stalled at 22.0 ns, vt3 branch
20 ps     ran                            stalled at 22.0 ns, vt3 branch
50 ps     ran                            stalled at 163.7 ns, dantenna
100 ps    ran                            stalled at 163.7 ns, dantenna
200 ps    ran                            ran
500 ps    ran                            ran
1 ns      ran                            ran
========  =============================  ==============================

The stalls at 22 ns follow the first step, from s0 to s1, where the pad leaves iovss, and
those near 163 ns follow the last step, from s1 to s0, where the pad falls to iovss. ngspice
named either the internal node of the first dantenna diode, ``d.xdut.xdn1.d1#internal``, or
the branch of the t3 source, ``vt3#branch``. Every run that finished gave ``level.max_error``
of at most 3.0e-5 of VDDIO/4.

Interlock and dead time benches
-------------------------------

The interlock bench holds s1 high while s3 rises, and the dead time bench steps the selects
every 2.5 ns. Both ran with the same list of steps. Their stalls follow the same two steps,
from s0 to s1 at 2.5 ns and from s1 to s0 at 20 ns.

========  ================  ============================  =============================
max step  interlock tt, ss  deadtime_drv4 tt              deadtime_drv4 ss
========  ================  ============================  =============================
5 ps      ran, ran          stalled at 22.7 ns, dantenna  stalled at 4.5 ns, vt3 branch
20 ps     ran, ran          ran                           stalled at 4.5 ns, vt3 branch
50 ps     ran, ran          ran                           stalled at 24.2 ns, dantenna
100 ps    ran, ran          ran                           ran
200 ps    ran, ran          ran                           ran
500 ps    ran, ran          ran                           ran
1 ns      ran, ran          ran                           ran
========  ================  ============================  =============================

Where the runs finished, the timing figures moved little with the step. ``deadtime_drv4.min_ps``
was 534.0 ps at tt from 100 ps to 1 ns, 534.9 ps at 20 ps and 536.7 ps at 50 ps, and 831.7 to
832.6 ps at ss. ``interlock.s3_after_ns`` stayed within 0.973 to 0.979 ns at tt and 1.467 to
1.477 ns at ss over all seven steps.

Choice
------

200 ps is the smallest step that ran every bench at both corners, but the edge between a
stall and a run moves with small changes in the circuit. Before the sense inverters' NMOS
finger went from 0.5 um to 0.3 um, the level bench also ran with 100 ps at ss. The benches
therefore use 500 ps, which ran everywhere and gives the same figures as the smaller steps.
A change to the cell or its netlist calls for this study again, on the extracted netlist once
the layout exists.

Runs
----

All runs used the schematic ``cells/ugs_drv4.cdl`` with the sizes in ``cells/ugs_drv4.toml``
as they stand, one ngspice thread a run. The level bench ran on 19 December 2026 from 21:57
UTC with

.. code-block:: sh

   signoff sim signoff/ugstair.toml level --schematic --corner tt --at max_step=STEP
   signoff sim signoff/ugstair.toml level --schematic --corner ss --at max_step=STEP

for each step in the table, each with its own ``--out`` folder. The interlock and
deadtime_drv4 benches ran the same day up to 22:01 UTC with the same options. signoff/ugstair.toml
does not list them yet, so they ran through a configuration that includes it and adds their two
``[[bench]]`` entries. The run with the earlier sense size was the same level command on the
same day at 21:48 UTC. The extracted netlist was not run, because the layout does not exist yet.
