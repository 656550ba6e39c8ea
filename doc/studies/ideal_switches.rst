Ideal switches
==============

This study runs the stepwise driver with tank capacitors of "Adiabatic Switching" (Low Power
Digital CMOS Design, chapter 6, section 6.4, Figure 6.13) with ideal voltage-controlled switches,
and compares each run with the project's charge-sharing model (``model.stepwise.steady_state``).
In steady state the supply energy of a cycle is all dissipated, so with large tanks it must
come out at C_L·VDDIO²/N, twice the charging loss of Equation 204. With finite tanks it must come
out at the charge-sharing figure (c+1)/(Nc+1)·C_L·VDDIO² for a tank ratio c = C_T/C_L.

Circuit
-------

The testbenches ``benches/ideal/stepwise_n2.sp``, ``stepwise_n4.sp`` and ``stepwise_n8.sp``
contain one driver each for N = 2, 4 and 8. The load is connected through switch i to tank i
for i = 1..N-1, through switch N to the supply and through switch 0 to ground. One select is
asserted at a time, in the order 1..N, N-1..1, 0, so a cycle has 2N steps and the load starts
and ends each cycle at 0 V. Every switch opens at the end of its step and the next closes after
the dead time, so no two switches conduct together.

.. table:: Testbench parameters (``.param`` in each deck)

   =========  ========  ====================================
   parameter  value     meaning
   =========  ========  ====================================
   vddio      3.3 V     supply, level N
   cload      5 pF      load C_L
   ratio      1000      tank ratio c, each tank is c·C_L
   ron        10 ohm    on-resistance of every switch
   roff       1e12 ohm  off-resistance of every switch
   period     2.5 ns    step time
   dead       100 ps    dead time between two steps
   cycles     2         cycles run, the last one is measured
   max_step   50 ps     fixed maximum transient step
   =========  ========  ====================================

The step time is about 50 time constants of the on-resistance with the load, so every step
settles completely and the switches behave as ideal charge-sharing switches. The deck prints its
figures from its ``.control`` block, all taken over the last cycle:

.. table:: Figures of each run

   =================  ===================================================================
   figure             meaning
   =================  ===================================================================
   supply_energy      energy drawn from the supply, in C_L·VDDIO²
   supply_share       charge drawn from the supply, in C_L·VDDIO
   ti_rise            tank i in the top step (after the rising sweep), in VDDIO
   ti_fall            tank i in the bottom step (after the falling sweep), in VDDIO
   =================  ===================================================================

Supply charge and energy are integrated inside the circuit by two behavioural meters, which
follow the transient's own integration rule. A ``.meas integ`` over the saved supply current
reads low by an amount that grows with the time step, because it misses part of each switching
edge.

Starting levels
---------------

With finite tanks the tanks do not settle at the even levels i·VDDIO/N but at c·i/(Nc+1) of
VDDIO after a rise and (c·i+1)/(Nc+1) after a fall (Design review findings, R6). The tanks
start at the even levels (``.ic``), so the run must move them to the charge-sharing levels
before it can pass. A start at the model's own levels would pass whether or not the circuit
converges there.

Each case runs a fixed count of cycles. The count is the least, and at least two, after which
the charge-sharing rule from the even levels is within 0.1% of VDDIO of steady state in every
tank level and within 0.1% in supply energy. At c = 1000 the even levels are already that
close, so two cycles are run. At c = 3 the counts are 9, 24 and 72 for N = 2, 4 and 8. The
counts are held in ``benches/ideal/run.py`` and checked by ``tests/test_ideal_switches.py``.

Bars
----

A case passes when both of these hold:

- supply energy and supply share within 2% (relative) of the model's steady state,
- every tank level, after the rise and after the fall, within 0.01·VDDIO of the model's.

A case that misses a bar is listed as failed, and the command then exits 1 and writes no
results.

Running
-------

``make studies`` runs ``python3 -m benches.ideal.run`` from the repository root. It runs N = 2,
4 and 8 at c = 1000 and c = 3, each case in its own folder with one ngspice thread, prints a
summary table and writes the results below.

.. table:: Options

   =============  ============================================  =======================
   option         default                                       use
   =============  ============================================  =======================
   ``--jobs``     4                                             ngspice runs at a time
   ``--work``     ``build/studies/ideal``                       run folders, one a case
   ``--results``  ``doc/studies/ideal_switches_results.rst``    results file
   =============  ============================================  =======================

Other studies can run one case through ``benches.ideal.run.run_case(levels, ratio, cycles,
folder)``, which returns the figures by name and accepts any other ``.param`` of the deck as a
keyword.

Results
-------

The tables below were written by ``python3 -m benches.ideal.run`` with ngspice 45. Energy
differences are relative to the model, level differences are in VDDIO.

.. include:: ideal_switches_results.rst

Every case passed. The c = 1000 cases give 1/N, with supply energy 0.5005, 0.2502 and 0.1251 of
C_L·VDDIO² for N = 2, 4 and 8 (0.1% above 1/N) and every tank within 0.0005·VDDIO of i/N. The
c = 3 cases do not give 1/N. Their supply energy is 0.5720, 0.3080 and 0.1601, which is the
charge-sharing figure 4/7, 4/13 and 4/25 within 0.1% and 14%, 23% and 28% above 1/N, and the
tanks sit at c·i/(Nc+1) and (c·i+1)/(Nc+1) of VDDIO within 0.0006 (for N = 4, 3/13, 6/13, 9/13
after a rise and 4/13, 7/13, 10/13 after a fall). The remaining differences of up to 0.1% in
energy and 0.0006·VDDIO in level are what the fixed cycle count leaves of the settling from the
even levels, and all have the sign of tanks still slightly below their steady state.

The study covers ideal switches only. Kit devices, corners, gate drive, incomplete settling and
other step times were not run.
