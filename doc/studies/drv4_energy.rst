Driver energy of ugs_drv4
=========================

Every switch of ugs_drv4 has its own driver between iovdd and iovss. The interlock gates of a
switch decide when it may close (sense, relay, busy, free and enable in the first cell; sense,
relay, arbiter, intent and go in the present one), and a tapered inverter chain (the taper
stages) drives its gate. With a small load almost all of the charge that the
cell draws from iovdd goes into these drivers. The section ugs_drv4 of the Ugstair architecture
gives 53.7 pJ (16.3 pC) a cycle from iovdd for the extracted first cell at tt with a 1 fF load,
and the row drv4_driver_energy of the sign-off configuration allows 16 pJ. This study splits
the iovdd charge of one cycle into the parts that take it, so that a redesign knows which stage
to cut.

Parts
-----

Every part is a charge from iovdd a cycle. The charge of a net is booked to the gate that
drives it, so the iovdd charge of a gate covers its own drains and the inputs of the gates it
feeds.

================  ===============================================================================
part              charge
================  ===============================================================================
switch gates      flowing into the five switch gates while they charge, the positive part of the
                  current in each gate's series source (a PMOS switch's gate is charged when the
                  switch turns off)
taper stages      iovdd charge of the taper gates, less their crowbar and less the switch gate
                  charge, which their last stages deliver
interlock         iovdd charge of the interlock gates, less their crowbar
crowbar           for every gate the integral of the lesser of the current from its iovdd net and
                  the current into its iovss net, zero while either flows the other way, summed
                  over the taper stages and over the interlock
rest              the total less all of the above: junctions of the driver wells and switch bodies
                  on iovdd, the pad diodes, and the pad's step from t3 to iovdd through switch 4
================  ===============================================================================

Method
------

``studies/drv4_energy.py`` reads a ugs_drv4 CDL netlist. A switch is named ``MSW<n>`` and every
transistor of a driver gate ``M<gate>_<n>``, where the gate name starts with one of the prefixes
of the table ``GROUPS`` in the study, which also gives each prefix its part. A transistor with
another prefix, any device other than a transistor or a diode, or a switch gate that is driven
by no gate or by gates of two parts stops the study with an error.

The study then rewrites the netlist. The iovdd and iovss connections of the source and drain of
every driver transistor are moved to nets of their own gate (``iovdd_<gate>`` and
``iovss_<gate>``), each fed from iovdd or iovss by a 0 V source. The bulk terminals stay on
iovdd and iovss. A 0 V source (``Vswitch<n>``) is placed between each switch gate net and the
gate terminal of its switch. Each current is integrated in the circuit by a B-source into
1 pF, which reads 1 V a pC and follows the transient's own integration rule. A ``.meas integ``
over a supply current would read about 1.7 % low. The total iovdd charge and energy are metered
in the same way at the testbench's iovdd source.

The testbench holds t1 to t3 at ideal levels i·VDDIO/4 and loads the pad with 1 fF. Ideal
one-hot selects at VDDIO step through switches 0, 1, 2, 3, 4, 3, 2, 1 and back to 0 at the step
period of ``cells/ugs_drv4.toml`` (3 ns at tt and 4.5 ns at ss), with 100 ps edges, and each
select falls as the next one rises. One cycle of eight steps warms the cell up, and the meters are
read at the start and end of the two cycles after it and halved. The maximum step is the benches'
200 ps (see "Transient maximum step"). The kit's hv MOS, capacitor and diode models of each corner are loaded, and every device
of the netlist becomes an instance of the kit's subcircuit of the same name. Every switch is off
at the operating point, where the pad floats, so the pad starts at 0 V. The runs go four at a time, each in
its own folder under ``build/studies/drv4_energy`` with one ngspice thread.

A switch gate held off also takes charge when the pad moves, through its gate overlap. For an
NMOS switch that charge comes from iovss through the stage that holds the gate low, and the
switch gate part still counts it, so the taper part is low by the same amount. A second meter
on each switch integrates the lesser of the gate current and the iovdd current of its driving
stage. The line under each table gives the part of the switch gate charge that exceeds it.

Checks
------

``tests/test_drv4_energy.py`` holds the following checks:

- the rewrite of a small hand netlist, with every driver transistor moved, the bulks kept, the
  series sources in place and the diodes unchanged, and the failures for an unknown prefix, a
  name that only starts with a known prefix, a missing file and other broken netlists,
- the crowbar meter in ngspice on two trapezoidal rail currents of 1.1 ns, 2 mA and 1 mA in both
  orders (1.1 pC) and with either current reversed (0 pC),
- the switch gate meter on an ideal 100 fF capacitor in place of a switch gate, charged to 3.3 V
  once in each 4 ns cycle, which must read 0.33 pC a cycle, 0.33 pC over a rising edge and
  nothing over a falling edge,
- the parts of hand figures and of every run adding up to the total, and every part of the
  first cell above zero,
- the total iovdd energy of the first cell at tt against a run of the same testbench on the
  netlist without the rewrite, within 2 %,
- the extracted netlist's reader on a hand netlist, with a coupling capacitance counted on both of its
  nets, and its failures on a garbled value, a card of another kind, a missing ``.ends`` and other
  ports,
- the rise of a net summed over the measured window of a hand waveform, and the failures of a
  garbled or empty one,
- the kinds of net ranked by charge with unequal charges in both orders,
- the wiring charge by difference of the two extracted runs against the nets' wiring times their
  rises, within 20 % at both corners and for both extracted cells,
- a run of the whole study, whose results must equal the committed ones byte for byte.

After a change of the cell, ``python3 -m studies.drv4_energy`` (or ``make studies``) writes the
results again.

Extracted cell
--------------

The study also draws the second and the present cell from their sizes with
``layout/ugs_drv4.py``, extracts each with ``signoff extract`` and runs the extracted netlist in
the same testbench twice: once as extracted, and once with every parasitic capacitor
left out, which keeps the drawn devices with their junction areas. The difference of the two
totals is the wiring's charge a cycle. The extracted netlist names its nets as the schematic
does, so the study also books the wiring by net: the parasitic capacitance on each net of the
cell, a capacitance between two nets counted on both, times the net's rises summed over the
measured cycles, from the run's waveforms. The sum over the nets is a second figure of the
wiring's charge beside the difference of the runs. It counts a coupling capacitance as a load
to ground, so it misses the extra charge when two coupled nets move apart at once and counts
too much when they move together. The study's table groups the nets by kind, the name without
its driver number: ``g`` and ``gb`` are the switch gates, ``d`` the nets between taper stages,
``gob`` the go gates' outputs, ``want`` the intent inverters' outputs, ``enb`` the arbiters'
outputs, ``off`` and ``seen`` the senses' outputs, and ``go`` and ``arbiter`` the inner nodes of
their series stacks. The ports are held by the testbench and left out.

Floor plan
----------

The layout generator draws the driver rows in one of four gate orders (``--placement``): by kind
in the schematic's order, which the cell uses (``kinds``), the interlock gates of all five
drivers at the start of both rows with the taper stages after them (``interlock_first``), each
driver's gates together (``drivers``), and the taper stages first, next to the trunks of the gate
nets (``tapers_first``). The study draws the present cell in each of the three others, extracts it
and runs it at tt as above. The ``kinds`` row is the cell's own layout, so the table takes it from
the present cell's extracted run.

Results
-------

The tables below were written by ``python3 -m studies.drv4_energy`` with ngspice 45 and the
kit's mos, cap and dio sections of each corner, every run at the present step period of 3 ns at
tt and 4.5 ns at ss. The first cell is ``tests/cases/ugs_drv4_first.cdl``, the second cell, as
the search sized it at 2.5 ns before the driver repair, ``tests/cases/ugs_drv4_second.cdl`` and
``tests/cases/ugs_drv4_second.toml``, the present cell ``cells/ugs_drv4.cdl`` and
``cells/ugs_drv4.toml``, and the schematic with stepped drivers ``tests/cases/ugs_drv4_stepped.cdl``
(see "Stepped drivers").

.. include:: drv4_energy_results.rst

First cell
----------

The interlock takes the largest part of the first cell's iovdd charge, 5.280 pC of 14.209 pC a
cycle at tt (37.2 %) and 4.666 pC of 12.336 pC at ss (37.8 %). The taper stages come next with
31.5 % at tt and the switch gates with 20.8 %. Crowbar is 9.3 % at tt for both groups together,
and the rest is 1.3 %. The switch gates take 2.954 pC at tt, of which 0.373 pC exceeds the iovdd
current of their driving stages at the same instant. The other 2.581 pC is 13 % above the energy
model's gate term for these sizes (7.534 pJ, 2.283 pC, which ``python3 -m model.energy`` printed
for the first cell's sizes), which charges every gate at a fixed channel voltage.

On the schematic the first cell draws 46.89 pJ (14.209 pC) a cycle at tt. The extracted first
cell drew 53.7 pJ (16.3 pC) at 2.5 ns steps (see "ugs_drv4" in the architecture), so the
schematic leaves out about 13 % of it, and it is still nearly three times the 16 pJ allowed. The
interlock alone is 17.4 pJ at tt and the taper stages 14.8 pJ, so no single part can be cut far
enough to meet the row.

Limits
------

Every run has the 1 fF load and ideal levels. The stated load, a real sequencer and the level
tanks are not run. The crowbar meter counts every instant at which a gate both draws from iovdd
and returns charge to iovss, also when the two currents serve different nets (the inner node of a
series stack), so it is an upper bound of the through current. The parts by gate are split on the
schematic only, because the extracted devices carry no gate names, and the extracted cell is
split by net instead.

Redesign
--------

The second cell replaces the first cell's interlock of NOR4, busy and enable gates with an
arbiter latch, an intent inverter and a go gate for each switch (see "ugs_drv4", Circuit), and
its taper stages and switches come from the switch-width search. On the schematic it draws 9.894
pC (32.65 pJ) a cycle at tt against the first cell's 14.209 pC. The redesign removes most of the
first cell's taper charge, 1.853 pC against 4.471 pC, because every stage is sized for its own
switch instead of one taper for all five, and it removes the free nets of the four other
drivers, which the first cell charged on every step. The interlock still takes 3.268 pC, because
the arbiter and go gates are sized to drive the wiring of the nets that every driver reads,
which the schematic does not carry. The switch gates, which are wider so that the steps settle,
take the largest part.

Driver repair
-------------

The present cell keeps the second cell's circuit and floor plan. The switch-width search, now run
on each candidate's extracted layout at step periods of 2.5 to 3 ns, chose 3 ns and narrower
switches 1 to 3 (see "Switch widths"). At tt the schematic draws 31.05 pJ a cycle against the
second cell's 32.65 pJ, and the extracted cell 41.14 pJ against 42.33 pJ, both at 3 ns.

On the extracted cell the wiring takes 5.514 pC of the 12.467 pC a cycle at tt, 44 %, about
18.2 pJ. Booked by net, 2.94 pC of it lies on the nets of the interlock (``off``, ``enb``, ``gob``,
``want`` and ``seen``), 1.59 pC on the switch gate nets (``g`` and ``gb``), which run from the
driver rows at the core edge down to the switches, and 0.44 pC between the taper stages. The nets
that every driver reads, ``off`` and ``enb``, carry about 30 fF each. The extracted devices
without the wiring draw 2.457 pC less than the schematic, whose devices take the junction areas
that the kit's model gives a device of one finger when none are written; the layout shares
diffusions between fingers. On the schematic the switch gates take 3.248 pC, the interlock gates
3.273 pC, the taper stages 1.807 pC and crowbar 0.881 pC.

The wiring therefore decides the driver energy as much as the gates do, and it does not follow
the gate order in the two rows. Each of the three other placements of the generator draws more
than the committed one, from 42.55 to 44.17 pJ against 41.14 pJ, also the one that puts the
interlock of all five drivers at the start of both rows. In each placement the nets of the
interlock cross a channel of 23 tracks between two rows that together span most of the slot, and
the switch gate nets run about 100 um down to the switches.

Neither the schematic nor the extracted cell meets the 16 pJ of drv4_driver_energy, which stands
in the pending list with the extracted figure.

Stepped drivers
---------------

``tests/cases/ugs_drv4_stepped.cdl`` is a schematic of ugs_drv4 with the present switches and
drivers of another kind. ``python3 -m studies.stepped_driver`` writes it from
``studies/stepped_driver.toml``. It has no layout, so it is measured on the schematic only. It tries
three parts of the drivers' redesign:

- A select is granted while no lower select is high. The grant is a NOR of the select's own inverse
  and the lower selects, so it moves only with its own select, and of two selects that rise together
  only the lower one is granted.
- The go gate of a switch is a five-input NAND of its grant and the senses of the four other
  switches. Each sense is an inverter on that switch's own gate, with a relay inverter for a PMOS gate.
- The gates of switches 2 and 3 pass through t2 on the way up and down. A split last stage holds the
  pull-down while an early and a late copy of the go signal are both low and the pull-up while both
  are high. In between, an NMOS level switch joins the gate to t2. Two delay inverters make the late
  copy, a NOR and a NAND drive the pull-down and the pull-up, and an inverter and a NOR drive the level
  switch. The study books these six gates as a part of their own, the t2 step.

At tt the schematic draws 27.86 pJ (8.442 pC) a cycle against the present cell's 31.05 pJ
(9.410 pC), 0.968 pC less. The interlock takes 1.543 pC against 3.273 pC, 1.730 pC less. The six
gates that control the step take 1.893 pC and 0.277 pC of crowbar. A step that reached t2 exactly would
return half the gate charge of switches 2 and 3. With the gate capacitances that
``python3 -m model.energy`` gives for these widths, 132 and 108 fF, that is 2 x (132 + 108) fF x
1.65 V, about 0.8 pC a cycle. Two of the six gates, the NOR and the NAND, drive the split last stage
and stand in for a taper stage, so not all of their 2.17 pC is the step's own. Against at most
0.8 pC returned, the step as drawn here gains little or nothing, and the prototype's saving comes
from its interlock. The
level switches deliver part of the gate charge of switches 2 and 3 from t2, and the switch gates'
meters count it with the rest, so the part of the taper stages in its table reads that much low.
