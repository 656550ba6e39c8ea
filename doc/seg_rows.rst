Abutment rows
=============

The abutment rows ``seg_ugs_drv4`` and ``seg_ugs_tank`` place an Ugstair cell between the kit's ``sg13g2_Filler200`` fillers and between its ``sg13g2_IOPadOut4mA`` output pads, plain and mirrored. They are test assemblies for the sign-off and not delivered views, so they have no LEF and are never placed in a ring. The kit's cells are placed by reference and are neither copied nor renamed.

Order and layout
----------------

One list in ``cells/seg.py`` holds the order, and both the layout and the schematic are made from it:

.. list-table::
   :header-rows: 1

   * - Position
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - Part
     - pad
     - filler
     - cell
     - filler
     - cell mirrored
     - filler
     - pad
     - cell mirrored
     - pad
     - cell
     - pad

The row has no two Ugstair cells side by side. Such a pair would need two more cells, and six ugs_tank cells hold 188,784 um² of cap_cmim, above the 174,800 um² that the kit's MIM.gR recommends for a whole chip.

``make segments`` builds ``build/seg/seg_CELL.gds`` with ``layout/seg.py`` and ``build/cells/seg_CELL.cdl`` with ``cells/seg.py``, and ``make test`` and ``make signoff`` build both first. The row's top cell carries one label and one pin shape for every port of the row, on the lowest metal on which the part labels that port, over the part's own pin shape moved into the row's coordinates.

.. list-table::
   :header-rows: 1

   * - Port
     - Labelled on
   * - iovdd, iovss, vdd, vss
     - the Metal3 bands of the pad at position 0
   * - c2p_P, pad_P
     - Metal2 pins of the kit pad at position P
   * - pad_P, s0_P to s4_P, t1_P to t3_P
     - pins of the ugs_drv4 at position P (Metal2, and Metal1 for t1 to t3)
   * - t1_P to t3_P
     - Metal2 pins of the ugs_tank at position P

Schematic
---------

``cells/seg.py`` reads the Ugstair cell's ports from its committed schematic and the kit cells' ports from the kit's ``sg13g2_io`` schematic, and writes one instance a part, named ``XP`` by its position. It refuses a cell that its schematic does not define, a missing schematic, a subcircuit name that both schematics define, a subcircuit defined twice and a net that would name two ports. The committed ``cells/seg_ugs_drv4.cdl`` and ``cells/seg_ugs_tank.cdl`` must equal the rebuilt ones ([[rebuilt]]).

With the row's own schematic alone, ``signoff extract`` stopped with "the schematic of seg_ugs_drv4 has no .subckt sg13g2_IOPadOut4mA, which seg_ugs_drv4 uses", because signoff does not find the kit's IO cells among the kit subcircuits it knows. Each row's entry therefore names the kit's ``sg13g2_io.cdl`` under ``$PDK_ROOT`` as a second schematic file, and the Ugstair cell's subcircuit is taken from the listed cell of that name.

DC benches
----------

The kit pad's netlist stalls ngspice in transient, so each row has a DC bench in place of logic (``benches/seg_drv4.sp``, ``benches/seg_tank.sp``). Each bench holds the rings at their corner's supplies and t1, t2 and t3 of every Ugstair cell at 1/4, 1/2 and 3/4 of VDDIO, and sweeps one phase from 0 to 1. At phase 0 the kit pads at positions 0 and 8 are driven low and those at 6 and 10 high, and every ugs_drv4 has s0 high. At phase 1 each pad is driven the other way, and every ugs_drv4 has s4 high. The pads are unloaded.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
   * - seg_drv4_ring, seg_tank_ring
     - largest current from iovdd or vdd, either phase (ring_ua)
   * - seg_drv4_level, seg_tank_level
     - largest current into t1, t2 or t3, either phase (level_na)
   * - seg_drv4_kit_pad, seg_tank_kit_pad
     - largest gap between a kit pad and the rail that its c2p selects (kit_pad_mv)
   * - seg_drv4_pad
     - largest gap between a ugs_drv4 pad and iovss with s0 high or iovdd with s4 high (drv4_pad_mv)

Each row's bound and its basis are given in the row of ``signoff/ugstair.toml``. The figures of a clean row lie at the simulator's floor, where signoff takes them for figures printed without their unit prefix, so the benches list them in ``as_printed``.

The figures below are from the whole ``signoff run signoff/ugstair.toml`` on the extracted rows, ending on 2026-12-20 at 10:27 UTC (``build/signoff/ugstair/spec/values.csv``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - seg_ugs_drv4 tt
     - seg_ugs_drv4 ss
     - seg_ugs_tank tt
     - seg_ugs_tank ss
   * - ring_ua
     - at most 1
     - 0.0066
     - 0.043
     - 0.0028
     - 0.014
   * - level_na
     - at most 100 (drv4), 1 (tank)
     - 0.018
     - 4.5
     - 2.8e-5
     - 5.7e-5
   * - kit_pad_mv
     - at most 10
     - 2.4e-4
     - 1.8e-3
     - 2.4e-4
     - 1.8e-3
   * - drv4_pad_mv
     - at most 10
     - 9.1e-5
     - 8.1e-4
     -
     -

The tests of ``tests/test_seg.py`` run both decks in ngspice on stand-ins with ideal pads and set leaks (``tests/cases/seg_drv4_ideal.sp``, ``tests/cases/seg_tank_ideal.sp``).

Results
-------

The same run gives:

.. list-table::
   :header-rows: 1

   * - Check
     - seg_ugs_drv4
     - seg_ugs_tank
   * - drc
     - no violation
     - no violation
   * - lvs
     - 780 devices and 48 ports match
     - 140 devices and 24 ports match
   * - pex
     - 7,660 fF of wiring
     - 14,027 fF of wiring
   * - logic (DC bench)
     - every row met
     - every row met
   * - lef
     - not judged
     - not judged
   * - original
     - passes
     - passes

drc runs the kit's KLayout decks (``ihp-sg13g2.drc`` and ``sg13g2_maximal.drc``) on each row, with the recommended rules and without the antenna and density rules, and took 219 s for the four cells of the configuration. lvs took 107 s.

Without a LEF, signoff notes "no LEF is named for seg_ugs_drv4, seg_ugs_tank" and judges no lef item for the rows, and lvs takes the port order from the entry's ``ports``. original reports that each row "differs from all 168 kit cells" although the rows contain the kit's IO cells. The kit's standard-cell library holds 84 cells and its IO library 46, so the kit's IO cells appear not to be among those compared.

drc checks every cell of the configuration in one flat layout, and MIM.gR totals the cap_cmim area of all of them. In a first run with six tanks in the row, MIM.gR failed for ugs_tank as well as for the row, with "Total used MIM area is 220248.0 µm²", which is seven tanks of 31,464 um² each. With four tanks in the row the total is 157,320 um², and one more tank in another cell of the configuration, such as ugs_out4, takes it to 188,784 um², above the rule's 174,800 um².

A first lvs of seg_ugs_drv4 found t1 and t3 of the ugs_drv4 cells shorted to each other and to iovss. ugs_drv4 had its level pins on Metal1 at its left edge, where the kit's pad and filler draw Metal1 substrate ties up to their own side edges. The level pins now start 1 um in from the edge, and the row matches.
