ugs_drv4
========

``ugs_drv4`` is the switch bank of the N = 4 stepwise output. It connects the pad to one of five levels at a time: iovss, the tank levels t1, t2 and t3, and iovdd. The sequencer ``ugs_seq4`` drives its one-hot selects, and the tanks of ``ugs_tank`` hold t1 to t3, so the cell is used inside ``ugs_out4`` and is not placed alone in a ring.

Circuit
-------

Switches 0, 1 and 2 are ``sg13_hv_nmos`` from the pad to iovss, t1 and t2. Switches 3 and 4 are ``sg13_hv_pmos`` in an NWell tied to iovdd, from the pad to t3 and iovdd. Switches 0 and 4 are drawn at L = 0.6 um like the kit's pad-connected clamps, and switches 1 to 3 at the least hv length.

Each switch has its own driver, powered from iovdd and iovss, in three parts: an arbiter gate that grants the select, a go gate that waits until every other switch is off, and a tapered inverter chain that drives the switch gate.

The five arbiters are five-input NAND gates joined into one latch. The arbiter of switch i takes s_i and the outputs of the four other arbiters (``enb0`` to ``enb4``, low while granted), so a select is granted only while no other one is, and of two selects that rise at the same instant one is granted and the other waits. An inverter turns the grant into ``want_i``. It trips low, so that a grant still being decided between two arbiters reaches no go gate. The go gate of switch i is a six-input NAND of s_i, ``want_i`` and the ``off`` nets of the four other switches, and its output ``gob_i`` starts the taper: three stages for an NMOS gate and two for a PMOS gate. When s_i falls, the go gate opens the switch through the taper without waiting for the latch, and the grant is released at the same time, so the next arbiter's grant follows.

A switch is seen off through an inverter on its own gate. The NMOS gates of switches 0 to 2 drive one inverter each (``off_i``). The PMOS gates of switches 3 and 4 drive an inverter with a strong pull-up, which trips towards the closed side, and a second inverter relays it. The trip points of the NMOS senses and of switch 4 lie on the conducting side of the switch's off point (a gate-source voltage of 0.3 V at its level), so for these switches the interlock relies on the delay of the next go gate and taper as well. The dead-time bench and the staircase bench measure the margin by conduction.

The pad carries the kit's protection devices, drawn by the project: two ``dantenna`` diodes from iovss to the pad and two ``dpantenna`` diodes from the pad to iovdd, 27.78 by 1.26 um each. Every switch and each diode pair sits in its own guard ring, a ptap1 ring to iovss in the substrate or an ntap1 ring to iovdd in the NWell. The two driver rows carry their own ptap1 and ntap1 rails.

The sizes are parameters of one file, ``cells/ugs_drv4.toml``, which the switch-width sweep writes (see "Switch widths", Chosen sizes, for the widths, lengths, fingers and driver stages). ``cells/ugs_drv4.py`` writes the schematic ``cells/ugs_drv4.cdl`` from it, and ``layout/ugs_drv4.py`` draws the layout from the same file and the rule table. The layout generator refuses sizes whose switches would reach the pad diodes, the slot's edge or the gate runs, and the netlist writer refuses fingers narrower than 0.5 um.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
     - Function
   * - pad
     - inout
     - Metal2 to TopMetal2, x = 5 to 75 um, y = 0 to 3 um
     - the output, as the kit's output pads place it
   * - s0 to s4
     - input
     - Metal2 at the core edge, x = 2.3 to 4.3 um
     - one-hot selects at iovdd levels, switch i closes while s_i is high
   * - t1, t2, t3
     - inout
     - Metal1, starting 1 um in from the left edge
     - tank levels 1 to 3
   * - iovdd, iovss, vdd, vss
     - power
     - the ring bands, across the full width
     - as the kit's pads; vdd and vss only pass through

Layout
------

The cell fills one 80 by 180 um slot of ``sg13g2_ioSite`` sites and carries every band of ``tech/padring.toml`` across its full width. The bands of one net are joined by via arrays where they overlap, and Metal2 straps at the left and right edges join the separate iovss and iovdd bands. The vdd and vss bands on Metal3 do not overlap the same net's bands on Metal4, so each of these nets comes in two pieces, which the ring joins.

The NMOS switches lie under the lower iovss bands, the PMOS switches and the dpantenna pair under the iovdd bands, and the dantenna pair under the pad straps. Metal2 straps carry the pad from the pin up to the PMOS drains. The drivers sit in two rows of hv gates around a Metal1 routing channel between y = 127 um and the core bands, and Metal2 trunks at the left edge bring the selects in from the core edge and the gate nets down to the switches. The gates are placed by kind in the schematic's order: the senses and relays, the go gates, the intent inverters, the taper stages and the arbiters. Of the four placements that the layout generator can draw, this one drew the least iovdd energy on the extracted cell (see "Driver energy of ugs_drv4", Floor plan).

The layout uses no kit cell or PCell. It is drawn with gdstk from ``tech/rules.toml``, and every contact array is drawn at exactly the least contact spacing.

Benches
-------

The cell's own benches in ``benches/`` drive it as ``ugs_out4`` will. The selects step at the
sequencer's step period, which ``cells/ugs_drv4.toml`` holds once in its ``[step]`` table: 3 ns at
tt, chosen by the switch-width search (see "Switch widths", Step period), and 1.5 times that at ss.
The step delay of ``ugs_seq4`` at ss is longer (see "ugs_seq4", Results), so the drivers are benched
at ss with less time than the sequencer gives them. ``python3 -m benches.step_period`` writes
it into ``benches/step_period.inc``, which every deck of the cell, the tank bench and the studies
include. The dead time and energy benches step at the period.

The interlock and dead-time rows run on 20 samples of device mismatch at each corner, with the
sign-off's fixed seeds, and every sample must hold. The dead time by conduction shrinks as the drivers
get faster, and a mismatched sense or go gate would show there first.

The rail bench hands the pad over from switch 0 to switch 4 and back, 20 ns apart, with 5 pF and ideal
levels. It reads each handover's dead time and the time from the new switch's first conduction until
the pad is within 5 % of VDDIO of its rail. The first c2p pulse from tanks at 0 V is such a full-rail
step through switch 4, so these figures are the drivers' part of min_pulse_width (design review F1).

The staircase bench steps at the shortest step that the sequencer's step delay may take, 0.9 of the
period (2.7 ns at tt and 4.05 ns at ss), and holds t1 to t3 on 15 pF tanks on iovss started at the
levels that the charge-sharing model gives after a fall, (3i+1)/13 of VDDIO. After one warm-up cycle it
reads, over two cycles, each step's gap between the pad and its own level when the switch stops
conducting, and the pad's largest move while no switch conducts. With tanks the steps into iovss and
iovdd start 4/13 of VDDIO, or 1.23 steps, from their level, and a step into a tank settles through the
tank and the load in series. Tests with ideal switches compare each step's miss with the model's
figure for the same switch resistances (``tests/test_bench_measures.py``).

Every bench uses a maximum step of 200 ps, with which every deck of the sign-off runs at both corners,
mismatch samples included (see "Simulation at the slow corner").

Simulation at the slow corner
-----------------------------

The earlier staircase and energy runs at ss stopped with "timestep too small" at the internal node of
a pad diode (``d.xdut.x161.d1#internal``, the area diode of one dantenna), about 1 ns after the pad left
iovss. The stall is numerical and not an event in the cell. The sign-off's ss deck of the earlier
staircase bench, made by ``signoff sim`` on 2026-12-20 at 11:47 UTC and run again in ngspice with the
diode's junction voltage saved, stalled at 34.79 ns with a 500 ps step. The pad stood at 75 mV while
switch 0 opened, the switch gates moved smoothly, and at the last time point before the stall the
diode's junction voltage was -0.10386 V, which is 3·n·Vt of the kit's darea model at 125 °C to five
digits. "Pad diode stall" shows the mechanism with the lone diodes. At 3·n·Vt of reverse bias the
reverse current of darea steps from 1.6 to 379 pA at ss, by the whole of the model's soft-breakdown
term, and the 700 ns transit time turns that into a step of 0.26 fC of stored charge. A lone dantenna
and dpantenna on a 5 pF pad, without any cell, stall in the same way at ss at every maximum step from
1 ps to 2 ns when the pad falls through that voltage in 20 ns.

The cause lies in the kit's model as ngspice evaluates it. The project neither edits the model nor
leaves the diodes out of a netlist, so the fix is in the step control: the benches use the maximum
step that the step study found to run every bench at both corners, and that study is run again after
every change of the layout or of a bench.

A step that runs the project's own decks does not protect other decks on the same cell, such as those
that the sign-off writes for its arcs check on ugs_out4. The step study therefore runs every bench with
its stimulus shifted in time by 0, 23, 41 and 67 ps, and keeps only a step with which every bench ran
at both corners and every offset. With 200 ps the energy bench at ss stalled at two of the four
offsets, and every run ran only with 150 ps, 300 ps and from 500 ps upward. The steps on either side
of 150 ps each stalled a bench at some offset, so even the chosen step has a margin of one step of the
table. With 150 ps the sign-off's interlock bench stalled at ss on one of its 20 mismatch samples,
which the study does not run, so the benches keep 200 ps (see "Transient maximum step", Results). A
deck with ideal level sources, 4.5 ns steps at ss, 100 ps select edges and 5 pF was reported to stall
at 150 ps and 200 ps and to run at 100 ps and 300 ps, also with the ngspice options reltol=5e-3,
vntol=5e-5, abstol=1e-11 and rshunt=1e11. That deck and those options were not run here. No maximum
step has yet been shown to protect every deck, so the stall stays a risk for decks that the project
has not run, such as the sign-off's own decks of ugs_out4.

Results
-------

The figures below are from ``signoff run signoff/ugstair.toml`` on the extracted netlist, run on
2026-12-21 from 01:08 to 01:30 UTC (``build/signoff/ugstair/spec/values.csv`` and the benches' run
logs), with the sizes and the 3 ns step period that the switch-width search chose. Each row is one
of the configuration's own rows on the benches in ``benches/``. The interlock and dead-time rows give
the worst of their 20 mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
   * - drv4_level, largest gap between the pad and the selected level (of VDDIO/4)
     - at most 0.02
     - 8.0e-6
     - 4.6e-6
   * - drv4_sink, switch 0 with the pad held at iovdd (mA)
     - at least 4.0 at tt, 2.3 at ss
     - 14.7
     - 8.69
   * - drv4_source, switch 4 with the pad held at iovss (mA)
     - at least 4.0 at tt, 2.3 at ss
     - 10.7
     - 6.35
   * - drv4_interlock_overlap, switches 1 and 3 conducting together (ps)
     - at most 0
     - 0
     - 0
   * - drv4_interlock_order, switch 3 on after switch 1 off (ns)
     - at least 0
     - 0.76
     - 1.22
   * - drv4_interlock_together, two or more switches conducting while s0 rises with s2 and with s4 (ps)
     - at most 0
     - 0
     - 0
   * - drv4_interlock_grant, switches conducting at the end of each of those two cases
     - at least 1
     - 1
     - 1
   * - drv4_dead_time, least time with no switch conducting (ps)
     - at least 50
     - 441
     - 801
   * - drv4_settle, largest miss of a level when its switch stops conducting (of VDDIO/4)
     - at most 0.05
     - 0.036
     - 0.048
   * - drv4_float_move, largest move of the pad in a dead time (of VDDIO/4)
     - at most 0.10
     - 0.013
     - 0.012
   * - drv4_driver_energy, iovdd energy a cycle with 1 fF (pJ)
     - at most 16 at tt
     - 41.2
     - not a row
   * - drv4_energy_load, energy a cycle with 5 pF, iovdd and levels (pJ)
     - none
     - 55.1
     - 44.3
   * - drv4_peak_driver and drv4_peak_load, peak iovdd current with 1 fF and 5 pF (mA)
     - none
     - 3.84 and 6.35
     - 2.45 and 3.88
   * - the kit's sg13g2_IOPadOut4mA, DC drive with the pad at the opposite rail, the bound of its peak (mA)
     - none
     - 4.00
     - 2.37
   * - drv4_rail_dead, dead time as switch 0 hands over to switch 4 (ps)
     - none
     - 610
     - 1057
   * - drv4_rail_settle and drv4_fall_settle, full-rail step within 5 % of VDDIO through switch 4 and switch 0, 5 pF (ns)
     - none
     - 2.60 and 1.95
     - 3.98 and 3.02
   * - drv4_energy_model and drv4_driver_model, the energy model for the drawn sizes with ideal levels (pJ)
     - none
     - 36.0 and 22.4
     - 28.8 and 17.6

The kit cell's row comes from the study "Drive of the kit's output cell" and not from the sign-off.
Its sink and source agree within 0.1 mA at each corner. At 5 pF ugs_drv4 peaks at 6.35 mA at tt, 1.6
times the kit cell's bound, and its DC drive is 2.7 to 3.7 times the kit cell's (rows drv4_source and
drv4_sink), so no lower peak current than the kit cell's is claimed.

Every mismatch sample holds the interlock rows. Without mismatch, the run of 2026-12-20 at 16:33 UTC
read a least dead time of 463 ps at tt and 834 ps at ss.

The first c2p pulse from tanks at 0 V at ss takes 1 ns of level shift, three step delays at the long
end of the sequencer's tolerance (3 x 4.5 ns x 1.1), and the rail bench's dead time and settle of
switch 4 at ss, 20.9 ns in all against the 20 ns of min_pulse_width. The drivers at the
3 ns period therefore miss min_pulse_width at ss before ugs_out4 adds anything. The switch-width search
now bounds this sum (see "Switch widths"), but has not been run again, and min_pulse_width stands in
``signoff/pending``.

drc, lvs, pex, lef, original, rebuilt and logic pass in the same run, and the contact-spacing fault
fails drc. The kit's DRC deck runs without its antenna and density rules, which signoff leaves out for
a single cell. ``python3 -m layout.antenna ugs_drv4 ugs_tank`` (``make antenna``) runs the kit's
antenna deck (``run_drc.py --antenna_only``) on both drawn cells and finds no marker, and pytest runs
the same check. Every ugs_drv4 bench ran through at both corners.

The drivers were repaired by sizing on the extracted layout at step periods from 2.5 ns up to 3 ns,
the longest that keeps toggle_rate at ss with a 10 % margin (see "Switch widths"). At 3 ns each row
but the driver energy holds at both corners, and drv4_settle, which the cell missed by 0.166 at tt and
0.261 at ss at 2.5 ns, now holds with 0.048 at ss. Switch 0 is drawn as four fingers of 8 um, 32 um in
all, so that the energy bench at ss runs through. The sizes that the search first chose settled with
24 um, but stalled that bench at every maximum step (see "Switch widths", Method).

drv4_driver_energy is 41.2 pJ against 16 pJ and stands in ``signoff/pending``. The schematic draws
31.1 pJ and the wiring of the two driver rows adds 18.2 pJ, less 8.1 pJ for the junctions that the
drawn fingers share (see "Driver energy of ugs_drv4", Driver repair). The least dead time at tt is
above the aim of 400 ps. The staircase bench's dead times, from one switch's turn-off to the next
one's turn-on, are 0.49 to 1.25 ns of each 2.7 ns step at tt and 0.84 to 1.95 ns of each 4.05 ns step
at ss, so the interlock's handover between two switches takes up to half of a step, in which no
switch conducts.

Abutment
--------

The abutment row ``seg_ugs_drv4`` places the cell between kit fillers and between kit output pads, plain and mirrored, and is a cell of the sign-off with drc and lvs (see "Abutment rows"). The level pins t1 to t3 start 1 um in from the left edge, because the kit's pad and filler draw Metal1 substrate ties up to their own side edges, and a pin at the edge joined t3 to iovss and the t1 of two cells in the row's first lvs.

Open items
----------

The kit's edge strips of well ties are not drawn, because each switch and diode pair carries its own tie ring. No ESD rating is claimed.
