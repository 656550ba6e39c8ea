Switch widths
=============

The widths of the five switches of ugs_drv4 and the stages of their drivers set how fully each
step settles in the time the interlock leaves it, and what the cell draws from iovdd to get
there. This study chooses them, and the sequencer's step period with them, for the least energy
per cycle at the stated load, gate drive included, among the sizes that settle at tt and ss, keep
the dead time and give the DC drive of switches 0 and 4.

Method
------

``studies/switch_widths.py`` starts from ``studies/switch_widths_start.toml`` and moves one
integer of the sizes at a time (a knob) in a fixed order: the finger widths of switches 0 to 4
in steps of 1 um at their finger counts, then the finger count of each driver's last stage, then
those of the stages before it, one finger a step. Each knob is tried one step down and one step
up, and a move is kept when the better of the two ranks ahead of the present sizes. The passes
repeat until a whole pass keeps no move or the count of evaluations reaches 60. The finger
counts of the switches, the stage counts (three for an NMOS switch and two for a PMOS one), the
finger widths of every stage and the interlock gates stay as the start gives them. Switches 0
and 4 are sized at L = 0.6 um and switches 1 to 3 at the least length (design review P2). A
start with other lengths is refused.

Each candidate is drawn by ``layout/ugs_drv4.py`` and extracted by ``signoff extract``, with the
candidate's own layout and schematic given to the sign-off configuration through its ``gds`` and
``cdl`` variables. The sign-off's own benches then run on the extracted netlist as ``signoff
run`` runs them: ``staircase_drv4``, ``drive_drv4`` and ``energy_drv4`` at tt and ss, with the
kit's models of the corner ahead of the deck and the corner's supplies after it. The search
therefore sees the wiring of every candidate's own layout. A candidate that cannot be drawn in
the slot, or whose extraction fails, is not measured.

``energy_drv4`` at ss binds no row, but every row of a cell must be measured at both corners,
so a candidate whose ss energy run does not finish is not measured either. A first run of the
search measured it only for the chosen sizes, and the sizes that it chose at 3 ns (switch 0 as
two fingers of 12 um) stopped ``energy_drv4`` at ss with "timestep too small" at every maximum
step from 50 ps to 2 ns, at 40.6 ns, while switch 0 of the 5 pF instance was still pulling the
pad down through 92 mV when s0 fell (see "Pad diode stall" for the diode's step near 0.1 V of
reverse bias at 125 °C). The start therefore draws switch 0 as four fingers of 8 um. With that
switch and the other sizes unchanged, the same deck with the pad saved shows it at 47 mV when
s0 falls, and the run finished at 200 ps.

A run that stops with "timestep too small" at a pad diode (see "Pad diode stall") is run again
with a maximum step of 150 ps, and then of 100 ps. A run that stalls at all three steps, or fails
in another way, leaves the candidate unmeasured.

A candidate meets the rows when the miss of every measured step is within the bound of
drv4_settle at tt and at ss, the least dead time is within drv4_dead_time, and the DC sink and
source currents are within the drv4_sink and drv4_source rows. The bounds are read from
``signoff/ugstair.toml``. Candidates that meet them rank by ``energy_drv4.load_pj`` at tt, the
energy per cycle with 5 pF from iovdd and the level sources. Candidates that miss rank behind
them by the sum of their misses, each as a fraction of its bound, counting every step that
misses so that a move which mends one of several steps counts. A candidate that is not measured
ranks last. The driver budget (drv4_driver_energy) is a row of its own and no constraint of the
search.

A candidate must also fit the first c2p pulse from tanks at 0 V at ss within min_pulse_width
(design review F1): 1 ns of level shift, three step delays at the ss period times 1.1, the long end
of the sequencer's tolerance, the dead time before switch 4 and the settle of switch 4 to within 5 %
of VDDIO, both read from ``rail_drv4`` at ss. That sum is bounded like the other rows. The committed
sizes were chosen before this bound was added, and at 3 ns they take 20.9 ns against 20 ns. The
search has not been run with it yet, so the tables below do not show it.

Step period
-----------

Design review E2 budgets the sweep up at ss as 4.5 ns, of which 1 ns is for the level shifter
and 2 ns for the last switch to close, and three steps at the ss period. That sweep must end
within half a period of the toggle_rate row at ss, less a margin of 10 %. With the row's 25 MHz
and an ss step of 1.5 times the tt one, the longest tt step period is

    (20 ns / 1.1 - 4.5 ns) / (3 · 1.5) = 3.04 ns.

The study searches at each tt period from 2.5 ns up to that limit in steps of 0.25 ns, so at
2.5, 2.75 and 3 ns, with the benches' selects at each period (times 1.5 at ss) and the
staircase at 0.9 of it. Each period has a search of its own from the same start, with its own
count of 60 evaluations. The three searches run side by side and share seven ngspice runs at a
time. The period whose best candidate ranks first sets the cell, and of two equal ranks the
shorter period. The study writes the chosen sizes and the chosen period, in ``[step]``, to
``cells/ugs_drv4.toml``, and ugs_seq4 is built to that period.

The chosen sizes are measured again at their period with ``energy_drv4`` at ss added, and so is
the runner-up, the best other candidate of the chosen period. A DC sweep of each switch's sense
inverter gives its trip point beside the gate voltage at which the switch stops conducting. The
energy model (``model/``) gives the switch gate and driver terms for the chosen sizes with ideal
levels.

Runs
----

The tables below were written by ``python3 -m studies.switch_widths --workers 7`` (also run by
``make studies``) with ngspice 45, one ngspice thread a run, in ``build/studies/switch_widths``.
``tests/test_switch_widths.py`` draws, extracts and measures the committed sizes again at the
committed period and compares the figures with the table, and checks that
``cells/ugs_drv4.toml`` holds the chosen sizes. It does not repeat the search. The case that the
committed sizes meet every constraint of the search fails on the first pulse and stays in as a listed
miss. Its other cases
hold the ranking just past each bound, the order and step of the knobs, the count limit, the
longest period against the formula above and just past each period step, the choice of a period
with unequal candidates in both orders, the retries of a stalled run and the failures of a
candidate that cannot be drawn or extracted.

.. include:: switch_widths_results.rst

Choice
------

Every period gave sizes that meet the binding rows, and the energy a cycle at 5 pF falls with
the period, from 59.27 pJ at 2.5 ns to 55.08 pJ at 3 ns, because a longer step lets narrower
switches settle: the chosen switch 2 is 98 um against 126 um in the search at 2.5 ns before the
repair, and switch 3 is 80 um against 100 um. The search therefore chose 3 ns, the longest period
of its table, and wrote it to ``cells/ugs_drv4.toml``. The chosen sizes settle within 0.0481 of
VDDIO/4 at ss, close to the bound of 0.05, which the search approaches because every narrower
switch saves energy. The runner-up differs by one move and gives nearly the same figures.

The driver energy with 1 fF, which no constraint of the search holds, falls with the period as
well, from 45.32 pJ to 41.15 pJ at tt, and stays above the 16 pJ of drv4_driver_energy. The
interlock gates and their wiring take most of it (see "Driver energy of ugs_drv4"), and the search
does not size them.

Cross-check with the model
--------------------------

The energy model counts only the gate capacitance of the switches and of the driver devices
(see "Energy model", Limits). The bench's iovdd energy with 1 fF is well above the model's
figure for the same sizes. The study "Driver energy of ugs_drv4" splits the extracted cell's
charge and shows the rest: the wiring on every driver net, the interlock gates, the drains of
the taper stages and their crowbar current, which the model leaves out.

Limits
------

The search is a coordinate search with a count limit and a fixed start, so it finds a local
least and not necessarily the best sizes. The interlock gates, the stage counts and the finger
widths of the stages are not searched. A candidate whose run stalls at every retry step is left
unmeasured, so the search can pass over sizes that the stall alone rules out.
