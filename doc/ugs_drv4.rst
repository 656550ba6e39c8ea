ugs_drv4
========

``ugs_drv4`` is the switch bank of the N = 4 stepwise output. It connects the pad to one of five levels at a time: iovss, the tank levels t1, t2 and t3, and iovdd. The sequencer ``ugs_seq4`` drives its one-hot selects, and the tanks of ``ugs_tank`` hold t1 to t3, so the cell is used inside ``ugs_out4`` and is not placed alone in a ring.

Circuit
-------

Switches 0, 1 and 2 are ``sg13_hv_nmos`` from the pad to iovss, t1 and t2. Switches 3 and 4 are ``sg13_hv_pmos`` in an NWell tied to iovdd, from the pad to t3 and iovdd. Switches 0 and 4 are drawn at L = 0.6 um like the kit's pad-connected clamps, and switches 1 to 3 at the least hv length.

Each switch has its own driver, powered from iovdd and iovss. A four-input NOR watches the other four switches and is high only while none of them is busy. A NAND of that output and the switch's select feeds a tapered inverter chain (three stages for an NMOS gate, two for a PMOS gate). A switch therefore turns on only after every other switch is idle, and it turns off as soon as its select falls.

A switch is busy while its driver's NAND is low, which marks that the driver means to close it, or while its gate is not yet seen off. The intent keeps a driver whose select rises late in a step from racing a driver that is still on its way on. The gate is seen through a skewed inverter that trips towards the closed side, low for an NMOS gate and high for a PMOS gate. The PMOS sense inverter pulls down weakly, so a second inverter relays it. The trip points of switches 0 and 4 still lie a little on their conducting side, because these switches have their sources on the rails, so for them the interlock also relies on the delay of the next driver. The dead-time bench measures the margin by conduction.

The pad carries the kit's protection devices, drawn by the project: two ``dantenna`` diodes from iovss to the pad and two ``dpantenna`` diodes from the pad to iovdd, 27.78 by 1.26 um each. Every switch and each diode pair sits in its own guard ring, a ptap1 ring to iovss in the substrate or an ntap1 ring to iovdd in the NWell. The two driver rows carry their own ptap1 and ntap1 rails.

The sizes are parameters of one file, ``cells/ugs_drv4.toml``. ``cells/ugs_drv4.py`` writes the schematic ``cells/ugs_drv4.cdl`` from it, and ``layout/ugs_drv4.py`` draws the layout from the same file and the rule table.

.. list-table:: Switches
   :header-rows: 1

   * - Switch
     - Device
     - From the pad to
     - W (um)
     - L (um)
     - Fingers
   * - 0
     - sg13_hv_nmos
     - iovss
     - 20
     - 0.6
     - 2
   * - 1
     - sg13_hv_nmos
     - t1
     - 24
     - 0.45
     - 4
   * - 2
     - sg13_hv_nmos
     - t2
     - 48
     - 0.45
     - 6
   * - 3
     - sg13_hv_pmos
     - t3
     - 96
     - 0.4
     - 12
   * - 4
     - sg13_hv_pmos
     - iovdd
     - 64
     - 0.6
     - 8

These widths are starting values. Each is about twice the width that gives 167 ohm at tt by the switch-quality figures of the architecture (at L = 0.45 um for NMOS and 0.4 um for PMOS, scaled by length for switches 0 and 4), because on-resistance grows 1.5 to 2.0 times from tt to ss. The switch-width sweep sets them from transient steps at ss and is not run yet.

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
     - Metal1 at the left edge
     - tank levels 1 to 3
   * - iovdd, iovss, vdd, vss
     - power
     - the ring bands, across the full width
     - as the kit's pads; vdd and vss only pass through

Layout
------

The cell fills one 80 by 180 um slot of ``sg13g2_ioSite`` sites and carries every band of ``tech/padring.toml`` across its full width. The bands of one net are joined by via arrays where they overlap, and Metal2 straps at the left and right edges join the separate iovss and iovdd bands. The vdd and vss bands on Metal3 do not overlap the same net's bands on Metal4, so each of these nets comes in two pieces, which the ring joins.

The NMOS switches lie under the lower iovss bands, the PMOS switches and the dpantenna pair under the iovdd bands, and the dantenna pair under the pad straps. Metal2 straps carry the pad from the pin up to the PMOS drains. The drivers sit in two rows of hv gates around a Metal1 routing channel between y = 127 um and the core bands, and Metal2 trunks at the left edge bring the selects in from the core edge and the gate nets down to the switches.

The layout uses no kit cell or PCell. It is drawn with gdstk from ``tech/rules.toml``, and every contact array is drawn at exactly the least contact spacing.

Results
-------

The figures below are from ``signoff run signoff/ugstair.toml`` on the extracted netlist, run on 2026-12-19 at 22:22 UTC (``build/signoff/ugstair/spec/values.csv``). Each row is one of the configuration's own rows on the benches in ``benches/``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
   * - drv4_level, largest gap between the pad and the selected level (of VDDIO/4)
     - at most 0.02
     - 2.9e-5
     - 2.7e-5
   * - drv4_sink, switch 0 with the pad held at iovdd (mA)
     - at least 4.0 at tt, 2.3 at ss
     - 9.18
     - 5.44
   * - drv4_source, switch 4 with the pad held at iovss (mA)
     - at least 4.0 at tt, 2.3 at ss
     - 9.56
     - 5.65
   * - drv4_interlock_overlap, switches 1 and 3 conducting together (ps)
     - at most 0
     - 0
     - 0
   * - drv4_interlock_order, switch 3 on after switch 1 off (ns)
     - at least 0
     - 1.03
     - 1.62
   * - drv4_dead_time, least time with no switch conducting (ps)
     - at least 50
     - 875
     - 1377

drc, lvs, pex, lef, original and rebuilt pass in the same run. The kit's DRC deck runs without its antenna and density rules, which signoff leaves out for a single cell.

The dead time is long against the step: the least one takes about a third of the 2.5 ns step at tt and of the 3.75 ns step assumed at ss, and the pad floats during it. The interlock passes through up to nine gate delays, and the switch-width sweep has to size the drivers with this in view.

Abutment
--------

``make segments`` places the cell in a test row, ``build/seg/seg_ugs_drv4.gds``, made by ``layout/seg.py``: a kit ``sg13g2_IOPadOut4mA``, a kit ``sg13g2_Filler200``, the cell, a filler, a pad, the cell mirrored, a pad, the cell and the cell mirrored. The kit's DRC deck (``run_drc.py --mp=4 --no_density`` with ``sg13g2_tech_default.json``) found no violation in this row on 2026-12-19 at 22:27 UTC. The antenna and density rules were not run, and the row has no schematic, so LVS of the row was not run. The row is not yet a cell of ``signoff/ugstair.toml``.

Open items
----------

The kit's edge strips of well ties are not drawn, because each switch and diode pair carries its own tie ring. No ESD rating is claimed.
