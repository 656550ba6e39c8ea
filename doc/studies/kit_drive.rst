Drive of the kit's output cell
==============================

A switch that settles a step in a few time constants peaks at about three times its average
current, so the peak iovdd current of ugs_drv4 and, later, of ugs_out4 and ugs_ref is set by
their switches. The kit's sg13g2_IOPadOut4mA cannot pass much more than its own saturated drive,
which therefore bounds its peak. Every comparison of peak current shows this bound beside the
Ugstair cells (design review E5). This study measures it.

Method
------

``studies/kit_drive.py`` runs the kit's own SPICE netlist of the cell (``sg13g2_io.spi`` of the
kit's sg13g2_io library) in an ngspice operating point at tt and at ss, with the supplies of the
sign-off configuration's corners (VDDIO 3.3 V and 3 V). One instance drives low with its pad held
at iovdd and sinks, the other drives high with its pad held at iovss and sources. The corner's hv
and lv MOS, capacitor and diode models are loaded. The level shifter of the cell uses lv devices,
so the lv models are loaded as well.

A second run places the cell's clamp transistors alone, fully on, with the full rail across them:
two NMOS fingers of 4.4 um and four PMOS fingers of 6.66 um, all at L = 0.6 um, as the kit's
netlist draws them in sg13g2_Clamp_N2N2D and sg13g2_Clamp_P2N2D. The pad diodes carry no current
at these biases, so the cell must draw what its clamps draw alone.

Results
-------

.. include:: kit_drive_results.rst

The cell sinks and sources 4.0 mA at tt, the class that its name gives, and the clamps alone agree
within 2 % at both corners. ``tests/test_kit_drive.py`` runs the study again and compares its
results with the committed ones, checks the agreement within 5 % at both corners, and fails on a
missing kit, an unknown corner and a missing or unreadable figure.

Runs
----

``python3 -m studies.kit_drive`` ran from the repository's root on 21 December 2026 with ngspice-45
and wrote the results above. Each run keeps its deck and log under ``build/studies/kit_drive``.
