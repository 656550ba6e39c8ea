Switch quality
==============

Every switch of the stepwise driver connects the pad to one level, and its cost is set by two
figures, the on-resistance R that settles the step and the gate capacitance C that its driver
charges from iovdd each time it turns on. Their product p = R·C is the switch quality of
"Adiabatic Switching" (Low Power Digital CMOS Design, chapter 6, section 6.4, Equation 205). It
does not depend on the width, but it depends on the channel voltage, as Figure 6.14 of that
section sketches. This study measures p for the kit's hv devices at tt and ss with ngspice and
the kit's PSP models, and chooses the switch type for every level of N = 2, 4 and 8. It also
writes the gate capacitance table of the energy model.

Small-signal figures alone do not size a switch. On a falling step the tank is the source, and
an NMOS switch starts in saturation with body bias (Design review of the release 1 plan, finding
R2). The study therefore also closes each switch into its level with the tank as source and
reads how long the step takes.

Switch types
------------

The reference width is 10 um (of the NMOS in a transmission gate). Widths above 10 um are drawn
as parallel 10 um devices through the subcircuit's multiplier ``m``. This keeps every device
within the width range for which the kit states its models valid, and R_0 and C_gate then scale
exactly with ``m``.

=====  ============================================  ==========================================
type   devices                                       bodies
=====  ============================================  ==========================================
NMOS   ``sg13_hv_nmos``, L = 0.45 um, W = 10 um      iovss (0 V)
PMOS   ``sg13_hv_pmos``, L = 0.40 um, W = 10 um      iovdd (VDDIO)
TG1    both in parallel, Wn = Wp = 10 um             iovss and iovdd
TG2    both in parallel, Wn = 10 um, Wp = 20 um      iovss and iovdd
=====  ============================================  ==========================================

A switch is on with the NMOS gate at VDDIO and the PMOS gate at 0 V. The corners are those of the
design targets, tt (mos_tt, cap_typ, 25 °C, VDDIO = 3.3 V) and ss (mos_ss, cap_wcs, 125 °C,
VDDIO = 3.0 V). The channel voltage takes the nine values k/8 of VDDIO, k = 0 to 8, at each
corner.

Measurements
------------

R_0
   The small-signal on-resistance, with drain and source at the channel voltage plus and minus
   2 mV. It is read from the mean of the drain and source currents, so that junction leakage to
   the body cancels.

C_gate
   The effective gate capacitance Q/VDDIO, where Q is the charge that the gate draws over a full
   swing from off to on (0 to VDDIO for the NMOS, VDDIO to 0 for the PMOS, in 100 ps) with drain
   and source held at the channel voltage. Q·VDDIO is the energy that the gate driver draws from
   iovdd for one turn-on and turn-off. The C_gate of a transmission gate is the sum over both
   gates.

p
   R_0·C_gate, in ps. Tables show a p or p_step above 1 ns as "off", and the plot leaves it
   out. The number itself is kept in the study's data.

Gate table
   ``model/gate.toml`` gives C_gate = W·(L·area + edge) in fF, with W and L in um, for each
   corner, device and channel voltage fraction. area (``area_ff_um2``) and edge (``edge_ff_um``)
   are fitted from C_gate at W = 10 um and two lengths that bracket every drawn length, 0.45 and
   0.6 um for the NMOS and 0.40 and 0.6 um for the PMOS. The energy model reads the table with its
   own reader.

Step into a level
   The switch closes into level i of N with a load C_L = 5 pF starting at the neighbouring level
   and a tank C_T = 15 pF holding the level, which starts at i·VDDIO/N. Levels 0 and N are ideal
   rails with no tank. Every level is reached rising (from level i-1, for i of 1 or more) and
   falling (from level i+1, for i up to N-1). The gate switches on with an ideal 10 ps edge at
   t = 0. The switch is sized to R_0 = 167 ohm at the level, by scaling the reference width by
   R_0(10 um)/167 ohm, so every run has a similar time constant τ = 167 ohm·C_s, where C_s is
   C_L·C_T/(C_L + C_T) (3.75 pF) or C_L alone at a rail. Each transient stops after 15 τ with a
   maximum step of τ/200.

R_step
   t_3/(3·C_s), where t_3 is the time from the middle of the gate edge until
   \|V(pad) - V(tank)\| first falls to exp(-3) of its start. A step that has not got there
   after 15 τ, which is R_step above 5·R_0, is shown as unsettled and cannot be chosen.

Saturated at start
   PSP's operating-point outputs ``vds`` and ``vdss`` are read through OSDI (for example
   ``@n.xn.nsg13_hv_nmos[vdss]``) at the end of the gate edge, and a device counts as saturated
   when \|vds\| is at least vdss. Both devices of a transmission gate are given.

p_step
   R_step·C_gate at the switch's own width and the level's channel voltage, which is
   (R_step/R_0)·p.

Choice of type
   For each level of N = 2, 4 and 8, the type with the least worst p_step over both corners and
   both directions (one direction at levels 0 and N). A tie goes to the type listed first in the
   table of types.

A type whose p at a level and corner is off is not stepped there and counts as unusable in the
choice. Sized to 167 ohm, such a device would be about a thousand times the reference width or
more, and its gate overlap alone would move the pad.

Run
---

``make studies`` runs ``python3 -m studies.switch_quality``, which writes ``model/gate.toml``,
the results below and the plot, and keeps each ngspice run in a folder of its own under
``build/studies/switch_quality``. The options are ``--jobs`` (parallel ngspice runs, 4 by
default), ``--work``, ``--gate-table``, ``--results`` and ``--plot``. One run makes 198 ngspice
runs (12 sweeps of R_0 and C_gate and 186 steps) and takes about 20 s with 4 jobs. The test
``tests/test_switch_quality.py`` runs the whole study again and fails unless the gate table and
the results equal the committed files byte for byte. It also checks the measurement against an
ideal resistor and capacitor, the step arithmetic against a hand calculation, R_step of the NMOS
into level 1 of N = 8 rising at tt against its R_0, and C_gate at 5 and 10 um.

Results
-------

Every figure in this section comes from ``python3 -m studies.switch_quality`` with its default
options, run with ngspice 45.

.. include:: switch_quality_results.rst

.. figure:: switch_quality.png

   p against channel voltage for the four types, tt solid and ss dashed. A p above 1 ns is left
   out.

Reading the results
-------------------

The NMOS is the better switch up to half of VDDIO and the PMOS from 5/8 of VDDIO upwards, so
the two cross between 1/2 and 5/8 of VDDIO at both corners. At 5/8 the PMOS leads by 12% at tt
(11.7 ps against 13.3 ps) and by a factor of 2.1 at ss (16.8 ps against 35.6 ps). A transmission
gate is never the best switch at small signal. The closest it comes is TG2 at 5/8 of VDDIO at tt,
4% above the PMOS.

The steps show where the small-signal figures mislead. With steps of VDDIO/8 the NMOS stays
linear into levels 0 to 3 of N = 8, and R_step lies within 0.91 to 1.21 times R_0. On falling
steps into the NMOS middle levels the tank is the source and the switch starts saturated, and
R_step grows to 2.0 times R_0 at tt and 2.3 times at ss for level 2 of N = 4, to 1.4 and 1.5
times for level 4 of N = 8, and to 2.9 times at tt for level 5 of N = 8, which is unsettled
after 15 τ at ss. Level 1 of N = 2 does not settle with an NMOS at either corner. Rising steps
into the same levels are faster than R_0 predicts, because the source is then the pad at the
lower voltage. The PMOS mirrors this on rising steps into the upper middle levels. Between tt
and ss the ratio R_step/R_0 changes little except on these saturated steps, while p itself grows
by 1.4 to 1.9 times over most of the range and by 2.7 times for the NMOS at 5/8 of VDDIO.

At N = 8 the NMOS serves levels 0 to 4 and the PMOS levels 6 to 8, and only level 5 needs a
transmission gate. There TG2 wins narrowly, with a worst p_step of 21.0 ps against 21.6 ps for
the PMOS, both at ss. At N = 4 the middle level 2 also takes TG2 (19.0 ps), ahead of TG1
(19.6 ps) and of the NMOS (21.9 ps, falling at ss). That differs from ugs_drv4, whose switch 2
is an NMOS. At N = 2 the middle level takes TG2 as well.

Switches 0 and N of ugs_drv4 are drawn at L = 0.6 um, and this study steps every switch at the
minimum length. Its sweeps at 0.6 um, which feed the gate table, give a higher p at the rails
than the rows at minimum length. The first look in the section Design targets of the Ugstair
architecture (27 °C, W = 10 um, L = 0.45 um, a fixed 2.58 fF/um) implies NMOS on-resistances of
140, 186 and 391 ohm at 0, 0.825 and 1.65 V (its p over 25.8 fF), within 5% of the 139, 182 and
373 ohm measured here at tt, but its p is 1.16 to 2.0 times as high because C_gate/W here falls
from 2.25 to 1.35 fF/um over that range, and its PMOS at L = 0.45 um cannot be compared with the
0.40 um here.

Not covered
-----------

The study does not run the ff corner. It uses ideal gate edges and ideal tanks that start at
i·VDDIO/N, not the gate drivers, the dead time or the finite-tank levels of ugs_out4, so it
chooses switch types and does not set widths, which come from the switch-width sweep. R_0
figures above about 10^7 ohm·um belong to devices that are off and reflect leakage, not a usable
switch. A device in weak inversion, such as the PMOS of a transmission gate near iovss, reads as
saturated at start because its vdss is a few thermal voltages, although it carries little of the
current.
