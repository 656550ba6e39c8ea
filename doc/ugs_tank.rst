ugs_tank
========

``ugs_tank`` holds levels 1 to 3 of the N = 4 stepwise output in cap_cmim capacitors. Each level is a tank of its own, charged and discharged by the pad through switch i of ``ugs_drv4``, so the tank needs no supply. The cell is used inside ``ugs_out4`` beside ``ugs_drv4`` and is not placed alone in a ring.

Circuit
-------

Each level is three cap_cmim devices in parallel, with the top plate on the level and the bottom plate on iovss. Every bottom plate is on iovss, also under the iovdd bands, so that every level starts at 0 V at power-up (design review S1). The devices of one level share one column of the cell: two of 95 by 51.8 um, under the two iovss bands and under the two iovdd bands, and one of 95 by 6.8 um under the iovss band near the core edge. No device is larger than MIM.g allows.

The sizes are parameters of ``cells/ugs_tank.toml``: the cell's width in whole ``sg13g2_ioSite`` sites, and for each level the width of its column and the length of each device. ``cells/ugs_tank.py`` writes the schematic ``cells/ugs_tank.cdl`` from it and refuses a device above MIM.g or a level that holds less than the specification's least level capacitance (row tank_level) at any corner, with the kit's cap_cmim area and edge capacitance of that corner (``tech/mim.py``). The typical corner binds, because cap_wcs has 10 % more capacitance per area than cap_typ.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
     - Function
   * - t1, t2, t3
     - inout
     - Metal2, 2.1 by 5.52 um, in the band gap at y = 60.24 to 65.76 um, at x = 52.31, 148.95 and 245.59 um
     - tank levels 1 to 3, the one contact of each level
   * - iovdd, iovss, vdd, vss
     - power
     - the ring bands, at both side edges
     - as the kit's pads; vdd and vss only pass through

Layout
------

The cell is 300 by 180 um. Metal3, Metal4 and TopMetal2 carry the iovss and iovdd bands across the full width, and every layer carries the vdd and vss bands. In the body the TopMetal1 bands give way to the top plates and the Metal5 iovdd bands give way to bottom plates, so iovdd runs on Metal3, Metal4 and TopMetal2 there. At both side edges a 2.9 um piece of every Metal5 and TopMetal1 band stays on the band's own net, joined to the bands above and below by via arrays, so that an abutted kit pad or filler meets the same net on every layer. The two Metal5 iovdd pieces of a side are one shape, which joins the two iovdd bands.

The bottom plates form three rows, one under each run of bands of one net: y = 7 to 60 um (iovss), 66 to 119 um (iovdd) and 126 to 134 um (iovss). The plates are joined on Metal5 across the gaps between the rows, keep the wide-line Metal5 space (Mn.f) from the iovdd pieces, and reach iovss through via arrays to the Metal4 iovss bands. Each level takes one column of devices, and its top plates are one TopMetal1 rectangle from the first device to the last, spaced from the next column by the TopMetal1 space. Vmim arrays join each MIM to the TopMetal1 over it, at twice the least TopVia1 space, as the kit's own cap_cmim draws them.

Each level drops from its TopMetal1 to Metal2 through exactly one via stack (TopVia1, Metal5, Via4 to Via2, with islands of Metal5, Metal4 and Metal3), in the band gap between the first two plate rows, at the middle of its own column (design review R1 and R4). This stack is the level's only contact with the rest of ``ugs_out4``, which joins the Metal2 pins to the Metal1 level inputs of ``ugs_drv4`` on Metal1 and Metal2, which carry no bands. Under the plates the devices, Metal1 and Metal2 are free for other circuits of ``ugs_out4``.

Two ptap1 strips tie the substrate to iovss, one at each side 2 um in from the edge under the lowest iovss band. The cell has no transistor and no NWell. The layout uses no kit cell or PCell and is drawn with gdstk from ``tech/rules.toml`` and ``tech/padring.toml`` by ``layout/ugs_tank.py``, which refuses a width that is not whole sites or too narrow for the columns, a device that does not fill its plate row, and more devices than rows.

Results
-------

The sign-off figures below are from ``signoff run signoff/ugstair.toml`` on the extracted netlist, run on 2026-12-20 from 13:01 to 13:08 UTC (``build/signoff/ugstair/spec/values.csv``). The tank bench (``benches/tank.sp``) charges each level by one step, VDDIO/4, in one step period of the sequencer (``benches/step_period.inc``) while the other levels hold, and reads the level's capacitance from the charge taken over that window. The charge is read on a meter capacitor that integrates with the same method and steps as the cell, because a current read at one instant mid-way through the ramp gave 15.90 pF against 16.01 pF at tt in a trial of this bench with ``signoff sim`` at the benches' earlier maximum step of 500 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
   * - tank_level, least capacitance of a level (pF)
     - at least 15
     - 16.01
     - 17.59
   * - drawn cap_cmim of one level, from area and edge (pF)
     - none
     - 15.76
     - 17.34

The drawn figures are the kit's area and edge capacitance (1.5 fF/um² and 0.04 fF/um at cap_typ, 1.65 fF/um² at cap_wcs) times the drawn MIM of one level, 10,488 um² and 790.8 um of edge. The extracted levels are higher by the wiring of the plates and the stacks. ``test_bench_on_the_kit_model_against_the_drawn_area`` in ``tests/test_tank.py`` runs the same bench on the schematic with the kit's cap_cmim model and holds level 1 within 0.5 % of the sum over the drawn MIM.

drc, lvs, pex, lef, original and rebuilt pass for ``ugs_tank`` in the same run. The cell uses 31,464 um² of MIM, 18 % of the kit's recommended MIM area for a chip (MIM.gR), and 54,000 um² of area.
