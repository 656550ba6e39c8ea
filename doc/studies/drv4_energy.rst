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
one-hot selects at VDDIO step through switches 0, 1, 2, 3, 4, 3, 2, 1 and back to 0, every
2.5 ns at tt and every 3.75 ns at ss, with 100 ps edges, and each select falls as the next one
rises. One cycle of eight steps warms the cell up, and the meters are read at the start and
end of the two cycles after it and halved. The maximum step is 500 ps (see "Transient maximum
step"). The kit's hv MOS, capacitor and diode models of each corner are loaded, and every device
of the netlist becomes an instance of the kit's subcircuit of the same name. Every switch is off
at the operating point, where the pad floats, so the pad starts at 0 V. The four runs (two
netlists at two corners) go in parallel, each in its own folder under
``build/studies/drv4_energy`` with one ngspice thread.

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
- a run of the whole study, whose results must equal the committed ones byte for byte.

After a change of the cell, ``python3 -m studies.drv4_energy`` (or ``make studies``) writes the
results again.

Results
-------

The tables below were written by ``python3 -m studies.drv4_energy`` with ngspice 45 and the
kit's mos, cap and dio sections of each corner. The first cell is
``tests/cases/ugs_drv4_first.cdl`` and the present cell ``cells/ugs_drv4.cdl``.

.. include:: drv4_energy_results.rst

First cell
----------

The interlock takes the largest part of the first cell's iovdd charge, 5.426 pC of 14.203 pC a
cycle at tt (38.2 %) and 4.753 pC of 12.315 pC at ss (38.6 %). The taper stages come next with
32.5 % at tt and the switch gates with 20.3 %. Crowbar is small, 7.6 % at tt for both groups
together, and the rest is 1.3 %. The switch gates take 2.889 pC at tt, of which 0.337 pC
exceeds the iovdd current of their driving stages at the same instant. The other 2.552 pC is
12 % above the energy model's gate term for these sizes (7.534 pJ, 2.283 pC, which
``python3 -m model.energy`` printed for the first cell's sizes), which charges every gate at a
fixed channel voltage.

On the schematic the first cell draws 46.87 pJ (14.203 pC) a cycle at tt. This is 13 % below
the 53.7 pJ (16.3 pC) of the extracted cell, within the 10 to 20 % expected for the wiring that
the schematic leaves out, and still nearly three times the 16 pJ allowed. The interlock alone
is 17.9 pJ at tt and the taper stages 15.3 pJ, so no single part can be cut far enough to meet
the row.

Limits
------

Only the schematic netlists were run, at tt and ss, with the 1 fF load. The extracted netlist,
whose devices are numbered and carry no gate names, the stated load, a real sequencer and the
level tanks were not run. The crowbar meter counts every instant at which a gate both draws
from iovdd and returns charge to iovss, also when the two currents serve different nets (the
inner node of a series stack), so it is an upper bound of the through current.

Redesign
--------

The present cell replaces the first cell's interlock of NOR4, busy and enable gates with an
arbiter latch, an intent inverter and a go gate for each switch (see "ugs_drv4", Circuit), and
its taper stages and switches come from the switch-width sweep. On the schematic it draws 9.890
pC (32.64 pJ) a cycle at tt against the first cell's 14.203 pC. The redesign removes most of the
first cell's taper charge, 1.888 pC against 4.622 pC, because every stage is sized for its own
switch instead of one taper for all five, and it removes the free nets of the four other
drivers, which the first cell charged on every step. The interlock still takes 3.303 pC, because
the arbiter and go gates are sized to drive the wiring of the nets that every driver reads,
which the schematic does not carry. The switch gates, which are wider so that the steps settle,
now take the largest part.

On the extracted cell the drivers draw 42.5 pJ a cycle at tt (see "ugs_drv4", Results), so the
wiring adds about 10 pJ to the schematic's figure. Neither figure meets the 16 pJ of
drv4_driver_energy, which stands in the pending list.
