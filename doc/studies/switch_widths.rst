Switch widths
=============

The widths of the five switches of ugs_drv4 and the stages of their drivers set how fully each
step settles in the time the interlock leaves it, and what the cell draws from iovdd to get
there. This study chooses them for the least energy per cycle at the stated load and step
period, gate drive included, among the sizes that settle at tt and ss, keep the dead time and
give the DC drive of switches 0 and 4.

Method
------

``studies/switch_widths.py`` starts from ``studies/switch_widths_start.toml`` and moves one
integer of the sizes at a time (a knob) in a fixed order: the finger counts of switches 0 to 4
in steps of two fingers, then the finger count of each driver's last stage, then those of the
stages before it, one finger a step. Each knob is tried one step down and one step up, and a
move is kept when the better of the two ranks ahead of the present sizes. The passes repeat
until a whole pass keeps no move or the count of evaluations reaches 60. The finger widths, the
stage counts (three for an NMOS switch and two for a PMOS one), the finger widths of every
stage and the interlock gates stay as the start gives them. Switches 0 and 4 are sized at
L = 0.6 um and switches 1 to 3 at the least length (design review P2). A start with other
lengths is refused.

A candidate is measured with the sign-off's own benches on its schematic with a wire load, as
``signoff run`` runs them: ``staircase_drv4`` and ``drive_drv4`` at tt and ss and ``energy_drv4`` at tt, each
with the benches' maximum step of 500 ps (see "Transient maximum step"), the kit's models of
the corner ahead of the deck and the corner's supplies after it. A candidate meets the rows
when the miss of every measured step is within the bound of drv4_settle at tt and at ss, the
least dead time is within drv4_dead_time, and the DC sink and source currents are within the
drv4_sink and drv4_source rows. The bounds are read from ``signoff/ugstair.toml``. Candidates
that meet them rank by ``energy_drv4.load_pj`` at tt, the energy per cycle with 5 pF from iovdd
and the level sources. Candidates that miss rank behind them by the sum of their misses, each
as a fraction of its bound, counting every step that misses so that a move which mends one of
several steps counts. A candidate whose run fails, for example by a stall, ranks last. The
driver budget (drv4_driver_energy) is a row of its own and no constraint of the search.

The schematic alone leaves out the wiring of the two driver rows, which the extracted cell
showed to be several times the gate load on the nets that every driver reads. The study
therefore adds one capacitor to iovss on every driver net, by the net's kind, from a table in
the study: 8 fF on a net inside a row (``d``, ``seen``), 15 fF on ``want``, 20 fF on ``gob``,
30 fF on a net that every driver reads (``enb``, ``off``), and 60 fF and 42 fF on the NMOS and
PMOS switch gate nets, which run down to the switches. The values were rounded from the sums of
the capacitances on such nets in the netlist that ``signoff extract signoff/ugstair.toml`` wrote
for an earlier layout of the same gate order. For the committed layout the same sums range from
7 to 12 fF on ``d`` and ``seen``, 11 to 19 fF on ``want``, 17 to 22 fF on ``gob``, 27 to 31 fF
on ``enb`` and ``off``, 57 to 65 fF on ``g`` and 44 to 47 fF on ``gb``. Coupling to neighbouring tracks is counted as a load to iovss, so a net whose neighbour swings
the other way is loaded more than the table gives.

The chosen sizes are measured again with ``energy_drv4`` at ss and with the selects stepped at
2, 2.5, 3.3 and 5 ns at tt, and so is the runner-up, the best other candidate measured. A DC
sweep of each switch's sense inverter gives its trip point beside the gate voltage at which the
switch stops conducting. The energy model (``model/``) gives the switch gate and driver terms
for the chosen sizes with ideal levels. The study writes the chosen sizes to
``cells/ugs_drv4.toml`` and its tables to ``switch_widths_results.rst``.

Runs
----

The tables below were written by ``python3 -m studies.switch_widths --workers 7`` (also run by
``make studies``) with ngspice 45, one ngspice thread a run and seven runs at a time, in
``build/studies/switch_widths``. ``tests/test_switch_widths.py`` measures the committed sizes
again and compares the figures with the table, and checks that ``cells/ugs_drv4.toml`` holds
the chosen sizes. It does not repeat the search, which takes about a quarter of an hour. Its
other cases hold the ranking just past each bound, the order of the knobs, the count limit and
the choice of the runner-up with synthetic candidates.

The search ran with the earlier staircase bench, whose levels were ideal sources at i·VDDIO/4 and
whose selects stepped at the full period, with the benches' earlier maximum step of 500 ps. The
staircase bench now holds the levels on 15 pF tanks and steps at 0.9 of the period (see
"ugs_drv4", Benches), and with it the chosen sizes miss by 0.26 of a step at tt on the schematic,
while the ss run does not finish within the study's run limit. The tables below are therefore kept
as the record of that search, and the test that measures the chosen sizes again is a listed miss
until the search is run again with the drivers' redesign. When the study is run, the selects of the
staircase bench step at 0.9 of each period of the table.

.. include:: switch_widths_results.rst

Choice
------

With the wire loads no candidate met the settling bound. The search therefore ranked the
candidates by the sum of their misses and chose the one that misses least, which the tables
give with its figures, and wrote it to ``cells/ugs_drv4.toml``. The runner-up differs by one
move and gives nearly the same figures, so the search ended on a flat part of its ranking.

The wire loads of the table count every coupling capacitance as a load to iovss, so they load a
net more than the layout does when its neighbours move the same way or not at all. On the
extracted cell the sign-off finds a smaller miss at tt than the table above (see "ugs_drv4",
Results). The same search without wire loads had chosen smaller interlock and taper stages, and
its sizes stopped the staircase sequence on the extracted cell, because the interlock could not
drive its nets within a step. The start of the present search has interlock gates sized for the
wire loads, which the search does not change.

Energy against the step period shows where settling breaks: the shortest period misses by far,
and the energy changes little with the period, because almost all of it is charge moved once a
step. Runs that stop with "timestep too small" at a pad diode are shown as stalled.

Cross-check with the model
--------------------------

The energy model counts only the gate capacitance of the switches and of the driver devices
(see "Energy model", Limits). The bench's iovdd energy with 1 fF is well above the model's
figure for the same sizes, by more than 30 %. The wire loads, which the bench carries and the
model does not, account for the larger part: 30 fF on each of the two nets that every driver
reads and 15 to 20 fF on the two between the arbiter and the taper swing once up and once down
each time a switch turns on and off, which at eight turn-ons a cycle and 3.3 V comes to about
8.3 pJ, and the switch gate nets add about 4.6 pJ more. The study "Driver energy of ugs_drv4"
splits the charge of the schematic without wires, and shows the rest: the drains of the taper
stages and the crowbar current of the stages, which the model also leaves out.

Limits
------

The search is a coordinate search with a count limit and a fixed start, so it finds a local
least and not necessarily the best sizes. The interlock gates, the stage counts and the finger
widths of the stages are not searched. The wire loads are one table for every layout, and the
layout moves with the sizes. ``energy_drv4`` at ss is run only for the chosen sizes and the
runner-up; a run that stalls is shown as such in the tables.
