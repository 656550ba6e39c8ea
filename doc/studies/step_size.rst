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

Every bench ran at every corner with 200 ps and with 2 ns. The benches use 200 ps, whose timing
figures lie within 3 % of those at 50 ps at tt. Stalls came at 50 and 100 ps and, for the energy
bench at ss, at 500 ps and 1 ns, so neither a smaller nor a larger step is safer as such. The stalls
of the dead time and energy benches fall about 1 ns after the pad leaves iovss (34.7 ns at ss), and
the stall of the level bench a few ns after the pad reaches iovss (164.7 ns). The node that ngspice
names is the dantenna's internal node, or one of the nodes that ngspice builds for the ``par()``
expressions of a deck, or the level source of the energy bench.

The figures move little with the step, except the pad's move in a dead time. That move is read at
the run's own time points and rose from 0.014 to 0.031 of VDDIO/4 at tt between 50 ps and 1 ns, far
below the row's limit of 0.10. The settling miss moved by 13 % at most.

Which steps stall moves with the netlist, so the study must be run again after every change of the
cell's layout or of a bench. A bench that stalls in the sign-off fails its rows, and no row is read
from a shorter run.

Runs
----

``python3 -m studies.step_size --jobs 6`` ran from the repository's root on 20 December 2026
from 12:57:16 to 13:00:34 UTC, with ngspice-45, one ngspice thread a run and at most six runs at a
time. It made 12 ``signoff sim`` runs and 72 counted runs and wrote the results above. All 12
extractions gave the same netlist, and netgen matched it to ``cells/ugs_drv4.cdl`` in each. The decks still held their
earlier maximum step of 500 ps, which the study overrides in each run. Each run
keeps its deck and log under ``build/studies/step_size``. ``tests/test_step_size.py`` tests the
deck edit, the classing of runs and the choice with synthetic input, and runs a counted deck in
ngspice both ways.
