Transient maximum step
======================

Every Ugstair bench runs one ngspice transient, ``.tran tstep tstop 0 tmax``, and every bench uses the
same maximum step ``tmax``, held in the deck as ``.param max_step``. The kit's dantenna stalls a
transient with "timestep too small" at the internal node of its area diode wherever the pad passes
slowly through 3·n·Vt above iovss, because the diode's current and stored charge step there (see "Pad
diode stall"). Whether a given run meets that point between two time points that the stepper can
bridge depends on the maximum step, the corner and the netlist, so this study runs every bench of
ugs_drv4 on the extracted cell at both corners over a range of maximum steps and keeps the steps
with which every run finished.

The value chosen is 200 ps.

Method
------

``python3 -m studies.step_size`` first runs ``signoff sim signoff/ugstair.toml BENCH --corner
CORNER`` once for each bench and corner. Each of these runs extracts ``build/gds/ugs_drv4.gds``
with Magic and leaves the sign-off's own deck of the bench (``run.sp``), the extracted cell
(``cells.spice``) and the ngspice setup (``.spiceinit``). The study then runs each deck again in a
folder of its own with ``.param max_step`` set to each step of the table and a control block that
stops the transient after 100,000 time points. A run is one of the following:

ran
   The transient reached its stop time, and the bench printed every figure that the sign-off's rows
   bound.

stalled
   ngspice reported "timestep too small", and the table gives the time.

not done in 100000 points
   The run reached the count before its stop time.

Any other end, such as an ngspice error without a stall or a missing or unreadable figure, stops
the study with an error. Figures are read only from runs that ran.

Results
-------

.. include:: step_size_results.rst

Every bench ran at every corner with 200 ps, 500 ps, 1 ns and 2 ns on the cell of the driver
repair, whose step period is 3 ns. The benches keep 200 ps. Stalls came at 50 and 100 ps, at
39.3 to 41.1 ns at ss, within about 1 ns of the pad's arrival near iovss on the sweep's second
cycle, so a smaller step is not safer as such. The node that ngspice names is the dantenna's
internal node or one of the nodes that ngspice builds for the ``par()`` expressions of a deck.
On the sizes that the switch-width search first chose at 3 ns, with switch 0 as two fingers of
12 um, the energy bench at ss stalled at every step of the table (see "Switch widths", Method).

Against 50 ps, the figures at 200 ps differ by 1.6 % in energy at tt, by 1.4 to 5 % in the dead
times, and by 9 % at tt and 5 % at ss in the settling miss, which is read at the run's own time
points. The pad's move in a dead time lies between 0.012 and 0.040 of VDDIO/4 over the table, far
below the row's limit of 0.10.

Which steps stall moves with the netlist, so the study must be run again after every change of the
cell's layout or of a bench. A bench that stalls in the sign-off fails its rows, and no row is read
from a shorter run.

Runs
----

``python3 -m studies.step_size --jobs 7`` ran from the repository's root on 20 December 2026
from 16:29:55 to 16:33:07 UTC, with ngspice-45, one ngspice thread a run and at most seven runs at a
time. It made 12 ``signoff sim`` runs and 72 counted runs and wrote the results above. Each run
keeps its deck and log under ``build/studies/step_size``. ``tests/test_step_size.py`` tests the
deck edit, the classing of runs and the choice with synthetic input, and runs a counted deck in
ngspice both ways.
