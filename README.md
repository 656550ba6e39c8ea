# Ugstair

Ugstair is a library of 3.3 V output cells for the pad ring of the IHP SG13G2 open PDK. An output charges its off-chip load in N equal steps instead of one. Levels 1 to N-1 are held by on-chip cap_cmim tanks and level N is the iovdd ring, so the supply delivers only the last step and the package sees N small current pulses instead of one large one. The method is the stepwise driver with tank capacitors of "Adiabatic Switching" (Low Power Digital CMOS Design, chapter 6, section 6.4).

The cells sit in the ring like the kit's `sg13g2_IOPadOut*` cells. Each is 180 um tall, a whole number of `sg13g2_ioSite` sites wide, carries every ring band of the kit's pads across its full width and uses the kit's pin names. The slot template (`tech/padring.toml`) and the rule table (`tech/rules.toml`) are read from the kit's own files, and every layout is drawn with gdstk from these two tables alone.

The first cell is `ugs_drv4`, the switch bank of the N = 4 output. Switches 0 to 2 are hv NMOS from the pad to iovss, t1 and t2, switches 3 and 4 are hv PMOS from the pad to t3 and iovdd. Each switch has a tapered hv gate driver with break-before-make: a latch of five arbiter gates grants one select at a time, so that of two selects that rise together only one gets through, and a granted switch closes only once every other switch's gate is seen off. A switch opens as soon as its select falls. The pad carries the kit's protection devices (two dantenna and two dpantenna diodes), and the pad-connected switches sit in guard rings. The energy model (`model/`, `python3 -m model.energy`) gives E_cycle and its parts (the ideal C_L·VDDIO²/N, the loss of finite tanks and incomplete settling, the switch gates, the drivers and the sequencer) for a cell's drawn sizes (`doc/energy_model.rst`). The studies in `doc/studies/` measure the kit's hv devices as switches, show with ideal switches in ngspice that the model holds, choose the tank size, size the switches and drivers of ugs_drv4 and choose the step period by count-limited searches on the sign-off's own benches and extraction, split the drivers' iovdd charge by stage and the extracted cell's by net, with a schematic of drivers whose gates step through t2 beside them, show with runs of the lone pad diodes why the kit's dantenna stalls ngspice transients, measure the DC drive of the kit's sg13g2_IOPadOut4mA that bounds its peak current, and run every bench of ugs_drv4 on the extracted cell over a range of maximum steps and stimulus offsets to choose the benches' step. pytest runs every study again and compares its results with the committed ones, except the switch-width search, whose chosen sizes it measures again. The sequencer's step period is written once, in the `[step]` table of `cells/ugs_drv4.toml`, and `python3 -m benches.step_period` writes it into `benches/step_period.inc` for the decks. The cell's notes are in `doc/ugs_drv4.rst`.

`ugs_tank` holds levels 1 to 3 of the N = 4 output: for each level a column of three cap_cmim devices with every bottom plate on iovss and the top plates joined on TopMetal1. Each level reaches Metal2 through exactly one via stack in a band gap, which is its only contact with the rest of the output. The cell is 300 um wide, and its notes are in `doc/ugs_tank.rst`.

`ugs_seq4` turns the core's c2p into the one-hot selects s0 to s4 of ugs_drv4. A level shifter (`ugs_shift`, an lv inverter at vdd driving hv pull-downs against a cross-coupled hv PMOS pair, which ugs_ref will use too) brings c2p to iovdd, and a self-timed thermometer sequencer of hv gates steps up while c2p is high and down while it is low, one step delay apart. Each select needs its own stage set and every higher stage clear, so every stage code gives exactly one select, and each stage moves its two outputs in an order that turns the old select off before the new one comes on. The step delay follows the period of the `[step]` table of `cells/ugs_drv4.toml`. The cell's notes are in `doc/ugs_seq4.rst`.

The abutment rows `seg_ugs_drv4` and `seg_ugs_tank` place each cell between the kit's output pads and fillers, plain and mirrored, and are signed off as cells of their own (`doc/seg_rows.rst`).

The design review findings and their tests are in `doc/design_review.rst`, and what is not built yet is listed in `signoff/pending`. A test case that fails on the committed design stays in pytest as a listed miss (`xfail`, strict), each with the pending row that it belongs to: `test_chosen_sizes_meet_every_constraint_of_the_search` in `tests/test_switch_widths.py`, whose sizes miss the first-pulse budget of design review F1 (row min_pulse_width).

## Set-up and commands

On a fresh machine of this project's kind, from the repository's root:

| command | does |
|---|---|
| `make` | builds every cell that exists (GDS, LEF, schematic, tables) and its abutment row, extracts and runs the sign-off |
| `make test` | builds, runs pytest and `signoff run signoff/ugstair.toml` |
| `make antenna` | runs the kit's antenna rules (`run_drc.py --antenna_only`), which the sign-off's drc leaves out, on every drawn cell; pytest runs the same check |
| `make studies` | runs the switch quality, ideal-switch, tank size, pad diode stall, kit drive, switch-width, stepped driver, driver energy and maximum step studies, rewrites their results under `doc/studies/`, `model/gate.toml` and the swept sizes in `cells/ugs_drv4.toml` with the views made from them, and prints the energy model's E_cycle for the drawn sizes of ugs_drv4 |

`.ci/run` installs the packages below and runs `make test`. `make views` copies rebuilt LEF and CDL views over the committed ones after a deliberate change, and `make tech` reads the kit again into the committed tables.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. Its configuration is `signoff/ugstair.toml`, which includes the locked specification `signoff/ugstair.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, cell and fault of the specification that is not built or not met yet.

## Packages

| package | used for |
|---|---|
| Python 3.11 with gdstk, numpy, scipy, matplotlib and pytest (from PyPI) | layout generators, readers, LEF writer, studies and tests |
| KLayout, ngspice 45 with the kit's start-up file, Magic and Netgen | DRC, simulation, extraction and LVS, run through `signoff`, and the kit's antenna deck |
| make, patch (Debian) | the build and the planted faults |

The process kit is ihp-sg13g2 under `$PDK_ROOT`. No substitute package is used.
