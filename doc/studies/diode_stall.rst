Pad diode stall
===============

The pad of ugs_drv4 carries the kit's protection diodes, dantenna from iovss to the pad and
dpantenna from the pad to iovdd. Transients of the cell's benches stop with "timestep too small"
at the internal node of a dantenna diode, at some maximum steps and more often at ss (see
"Transient maximum step"). This study shows with runs of the lone diodes where the stall comes
from. In ngspice-45 the reverse current of the kit's dantenna steps at a reverse bias of 3·n·Vt,
and the 700 ns transit time of its area diode turns that current step into a step of stored
charge. A transient whose pad falls through that voltage stalls there.

Method
------

Each subcircuit is the kit's own, with three diodes: one scaled by the area (darea, dparea), one
by the perimeter (dperim, dpperim) and one by the corners (dcorner, dpcorner). Every run uses
the size of the diodes drawn in ugs_drv4 (l = 1.26 um, w = 27.78 um) and the kit's corner
sections dio_tt at 25 °C and dio_ss at 125 °C, the temperatures of the project's corners tt and
ss.

In the DC part each subcircuit stands alone, with its anode at 0 V and its cathode swept from
0.02 to 0.2 V in steps of 10 uV, which is reverse bias. The reverse current is read from the
sweep source, and the stored charge from ngspice's charge of the subcircuit's three diodes. The
study takes as the jump the largest step in current between neighbouring points that is more
than 100 times the larger of the two steps next to it, and reads the current and the charge on
either side. Beside the jump it gives, from the area diode's card in the kit's model file
(``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib``), the following hand figures:

==================  ===========================================
figure              from the card
==================  ===========================================
knee                3·n·Vt, Vt = kT/q
bv_T                bv - tcv·(T - tnom)
soft breakdown      ibv·exp(-(bv_T - 3·n·Vt)/(nbv·Vt))
charge step         tt times the measured current step
==================  ===========================================

It also gives 3·n·Vt of the other two diodes, so that each jump can be put to the diode at whose
3·n·Vt it lies.

In the transient part one dantenna (iovss to pad) and one dpantenna (pad to iovdd at the
corner's VDDIO, 3.3 V at tt and 3.0 V at ss) sit on a 5 pF pad, which a source drives through
1 kohm. The source ramps between 0 and 0.4 V, falling or rising in 20 or 2 ns, and each run
stops 20 ns after the ramp. Every ramp runs at both corners with maximum steps of 1, 10, 100 and
500 ps and 1 and 2 ns, and the trapezoidal rule. A run is limited to 100000 time points by
``stop after`` in its control block. A run is classed as follows:

ran
   ngspice reached the stop time within the count and exited without error.

stalled
   ngspice reported "Timestep too small". The study keeps the time and the node of that line.

not done in 100000 points
   The run reached the count before its stop time.

Anything else (another error, or a run that ends short of its stop time without either line)
fails the study. Only runs that ran are read for figures. For every stall the study also gives
the pad that the source, R1 and C1 alone give at the stall time (pad without diodes), worked out
in closed form.

Results
-------

The tables below were written by ``python3 -m studies.diode_stall`` with ngspice-45.

.. include:: diode_stall_results.rst

The dantenna's reverse current jumps at 3·n·Vt of darea at both corners, from 0.234 to 35.0 pA
at tt and from 1.587 to 379.3 pA at ss. The step matches the soft-breakdown term of darea to
four digits at tt and within 0.2 % at ss. With nbv = 48.9 the breakdown voltage that ngspice
fits to ibv at bv lies below zero (about -20 V at 25 °C and -10 V at 125 °C, against +4 and +6 V
for dparea, worked out from ngspice's fit and not read from a run), so below -3·n·Vt the diode takes its breakdown branch at once instead of
the usual reverse branch, and the breakdown term appears in full at 3·n·Vt. The charge stored in
the subcircuit steps with the current, by 0.0247 fC at tt and 0.265 fC at ss, which is about
darea's transit time of 700 ns times the current step.

The dpantenna has no breakdown jump. With nbv = 11.85 the breakdown term of dparea at 3·n·Vt is
below 1e-6 pA at both corners. Its only jump, at ss, lowers the current by 0.12 pA at 3·n·Vt of
dpperim, which is the size that dpperim's recombination current (isr) has there from its card, and its
charge step is negligible because tt of dpperim is 1 ps.

Every stall names ``d.x1.d1#internal``, the internal node of darea in the dantenna, and every
stall comes on a falling ramp. At ss the 20 ns fall stalls at every maximum step from 1 ps to
2 ns, and the 2 ns fall at 1 to 100 ps. At tt the 20 ns fall stalls at 1 to 100 ps and the 2 ns
fall at 1 and 10 ps. The rising ramps never stall, but at small maximum steps they do not reach
their stop time within the count, at tt with 1 and 10 ps and at ss with up to 500 ps for the
20 ns rise and up to 100 ps for the 2 ns rise.

The pad without diodes lies 4 to 6 mV below darea's 3·n·Vt at every stall. That figure leaves out
the diodes. Their capacitance, about 1 % of the pad's, holds the falling pad about 1 mV higher.
At ss, where the pad falls at about 20 mV/ns, the junction capacitance of darea (about 32 fF)
carries about 0.6 uA, and across darea's series resistance (rs over the area, 6.3 kohm) this
adds about 4 mV of reverse bias at the junction. These estimates put the junction at 3·n·Vt at the
stall. There the charge of darea changes by ΔQ with no change of voltage, which the
integration cannot follow with any time step.

A one-off diagnostic run outside this study, with altered copies of the model lines in a scratch
folder, ran the lone dantenna on the pad through without nbv or without tt and still stalled
without isr.

Limits
------

The pad holds one diode of each kind, where ugs_drv4 draws two, and no switch. The study uses
the trapezoidal rule only and one series resistance. Which maximum steps stall moves with the
deck, so the tables give no step that is safe in another netlist.

Runs
----

``python3 -m studies.diode_stall`` (also run by ``make studies``) ran from the repository's root
on this machine on 20 December 2026, from 12:19:40 to 12:20:09 UTC, with ngspice-45, one ngspice
thread a run and four runs at a time. It made 52 ngspice runs (4 sweeps and 48 transients) in
29 s and wrote the results above. It was run again shortly before 12:57 UTC the same day, after each
control block was made to quit so that batch mode does not run the transient a second time, and wrote
the same results byte for byte. It was run once more at 13:49 UTC, when the column of the pad
without diodes was renamed, and every figure came out the same. Each run keeps its deck and output in a folder of its own
under ``build/studies/diode_stall``. The options are ``--jobs`` (4 by default), ``--work`` and
``--results``. ``tests/test_diode_stall.py`` runs the whole study again and fails unless it
rebuilds the committed results byte for byte. It also checks the jump of the dantenna at ss
against 3·n·Vt to 1e-4 V and against the soft-breakdown term within 5 %, the jump finder and the
readers with synthetic input, and the classing of runs.
