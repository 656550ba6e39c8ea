Energy model
============

The energy model gives the energy that one output draws in a full cycle of its pad, up through
levels 1 to N and down to 0, as the sum of its parts:

.. code-block:: text

   E_cycle = (1/N)·C_L·VDDIO² + E_ripple + E_settling
             + (C_0 + C_N + 2·ΣC_1..N-1)·VDDIO² + ΣD_i·a_i·VDDIO² + E_sequencer

The first term is the loss of ideal stepwise charging ("Adiabatic Switching", section 6.4,
Equation 204, for a full cycle). C_i is the gate capacitance of switch i and D_i the capacitance
that its driver and interlock switch each time it turns on. Switches 0 and N turn on once a cycle
and switches 1 to N-1 twice (a_i = 1 and 2), so the gate term is that of Equation 206 with every
C_i counted at its own channel voltage. The term 2N·j·p̄·C_L/T of Equation 212 as printed is one
factor N short of Equations 206 to 211, and the model uses the sum of the drawn capacitances
instead (design review R5).

Charge sharing
--------------

``model/stepwise.py`` follows the load and the N-1 tanks of ratio c = C_T/C_L through the 2N
steps of a cycle. A tank step shares charge between the load and the tank, and a rail step
connects the load to iovss or iovdd. Each step can leave a residual, the fraction of its starting
gap that is left when the switch opens, which is exp(-t/(R_i·C_s)) for a switch of resistance R_i
conducting for a time t, with C_s the series capacitance of load and tank, or the load alone at a
rail. The cycle is affine in the state after the ground step, so the steady state is solved
directly. With complete settling it gives tank i at c·i/(Nc+1) of VDDIO after a rise and
(c·i+1)/(Nc+1) after a fall, and a supply share of (c+1)/(Nc+1). E_ripple is the supply energy
above 1/N of C_L·VDDIO² with complete settling, and E_settling the change that the residuals make.

========================  ================================================================
output                    meaning
========================  ================================================================
``after_rise``            tank levels after the rising sweep, in VDDIO
``after_fall``            tank levels after the falling sweep, in VDDIO
``pad``, ``steps``        pad at the end of each step and each step's move, in VDDIO
``misses``                gap between pad and its level when each switch opens, in VDDIO/N
``losses``                energy dissipated in each step, in C_L·VDDIO²
``supply_share``          charge from iovdd per cycle, in C_L·VDDIO
``supply_energy``         energy from iovdd per cycle, in C_L·VDDIO²
========================  ================================================================

Gate and driver capacitance
---------------------------

``model/gate.py`` reads a cell's sizes (``cells/ugs_drv4.toml``) through the cell's own
schematic writer, so it sees exactly the drawn devices. The gate capacitance of a device is
W·(L·area + edge), with area and edge interpolated at its channel voltage from ``model/gate.toml``,
which the switch quality study writes from the kit's models. A switch sits at its own level i/N.
The logic devices of the drivers sit at their rails. D_i sums the gate capacitance on every net
that swings once up and once down when switch i turns on and off, which are the outputs of its own
gates: its arbiter's grant (``enb``), its intent (``want``), its go gate (``gob``), its taper
stages, and the sense nets of its own gate (``off``, and ``seen`` for a PMOS). No gate of another
switch changes in a step between two levels. The select inputs are charged by the sequencer and
belong to E_sequencer, which is an input.

Command
-------

``python3 -m model.energy`` prints E_cycle and its parts for a cell's sizes at a corner of the
specification, whose VDDIO and stated load it reads from ``signoff/ugstair.limits.toml``. The
options are ``--sizes``, ``--gate-table``, ``--corner``, ``--ratio`` (c, 3 by default),
``--sequencer-pj`` and, for incomplete settling, ``--resistances`` (switches 0 to N, in ohm) with
``--step-time`` (the time each switch conducts). ``make studies`` runs it with its defaults.

For the present sizes of ugs_drv4, ``python3 -m model.energy`` gives at tt:

.. code-block:: text

   levels 4, VDDIO 3.3 V, load 5 pF, C_L*VDDIO^2 = 54.45 pJ
   part              pJ  of C_L*V^2
   ideal          13.61      0.2500
   ripple         3.141      0.0577
   settling           0      0.0000
   gates          9.274      0.1703
   drivers        13.11      0.2408
   sequencer          0      0.0000
   total          39.14      0.7189
   switch       gate fF   driver fF  turns on
   0              89.68       133.2         1
   1              50.39       145.4         2
   2              132.1       179.2         2
   3              107.9       138.6         2
   4              181.2       144.7         1

and ``python3 -m model.energy --corner ss`` gives:

.. code-block:: text

   levels 4, VDDIO 3 V, load 5 pF, C_L*VDDIO^2 = 45 pJ
   part              pJ  of C_L*V^2
   ideal          11.25      0.2500
   ripple         2.596      0.0577
   settling           0      0.0000
   gates          7.283      0.1618
   drivers        10.28      0.2285
   sequencer          0      0.0000
   total          31.41      0.6981
   switch       gate fF   driver fF  turns on
   0              85.03       126.4         1
   1              47.55         138         2
   2              125.2       170.1         2
   3              102.7       131.4         2
   4              173.3       137.2         1

Checks
------

``tests/test_model.py`` holds the model to hand-worked points: the levels 4/13, 7/13 and 10/13
after a fall and the share 4/13 for N = 4 and c = 3, 1/N for large tanks, the losses of every
step adding up to the supply energy, a rail step and a tank step against the exponential, and the
gate and driver capacitance of the test sizes (``tests/cases/drv4_sizes.toml``) against sums of their widths. It also runs the
ideal-switch deck with 200 ohm switches, which leave 4% of each tank step and 9% of each rail
step, and compares supply energy and levels with the model's residual figures. The ideal-switch
proof (``doc/studies/ideal_switches.rst``) compares the model with ngspice for N = 2, 4 and 8.

Limits
------

The model counts gate capacitance only. Junction and wiring capacitance of the drivers, crowbar
current while a stage switches, leakage and the sequencer's own energy are left out, so its
driver figure is a lower bound. For the first ugs_drv4 the section ugs_drv4 of the Ugstair
architecture gives 53.7 pJ a cycle from iovdd for the drivers alone at tt, against the model's
29.2 pJ for gates and drivers together at the first cell's sizes. The energy bench of ugs_drv4
prints the model's figures for the drawn sizes beside its own (see "ugs_drv4", Results). The switch resistances are an input, and the small-signal
resistance underestimates a falling step into an NMOS middle level (see "Switch quality").
