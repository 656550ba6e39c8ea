ugs_seq4
========

``ugs_seq4`` is the sequencer of the N = 4 stepwise output. It turns the core's c2p into the one-hot selects s0 to s4 of ``ugs_drv4``: while c2p is high the selects step up from s0 to s4, one step delay apart, and while it is low they step down to s0. The cell is used inside ``ugs_out4`` and is not placed alone in a ring.

Circuit
-------

c2p enters a level shifter, the subcircuit ``ugs_shift``. An inverter of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` between vdd and vss takes c2p, and two ``sg13_hv_nmos`` pull-downs, one driven by c2p and one by that inverter, work against a cross-coupled pair of ``sg13_hv_pmos`` to iovdd. The shifter has no other part, so ``ugs_ref`` calls the same subcircuit and its layout generator. The lv NMOS body is on iovss, because the substrate of every Ugstair cell is tapped to iovss alone.

The rest is static hv logic between iovdd and iovss. The shifted input ``up`` and its complement ``down`` drive a thermometer code of four stages, stage1 ≥ stage2 ≥ stage3 ≥ stage4. Stage i wants to be set while c2p is high and stage i-1 has been set for one step delay, or while stage i+1 has been set for one step delay. Stage 1 needs only c2p high, and stage 4 only the first term. The code can therefore grow only from the bottom and shrink only from the top, and a c2p edge in mid-sweep turns the sweep back from where it is. The logic after the shifter holds no lasting state of its own. The step delays are its memory, so once vdd is up every code runs to 1111 while c2p is high and to 0000 while it is low, within four step delays, and the cell needs no reset pin. The shifter, however, is a latch while vdd is off, because neither pull-down is then driven and the cross-coupled pair keeps whichever state the iovdd ramp, leakage and mismatch leave. With iovdd up before vdd the selects can therefore sweep up to s4, and in ``ugs_out4`` the pad is then driven to iovdd until vdd comes up.

Each stage drives a pair of NAND gates with the outputs ``stage`` and ``stage_b``. When the stage sets, ``stage`` rises before ``stage_b`` falls, and when it clears, ``stage_b`` rises before ``stage`` falls. The selects are

    s0 = !stage1·!stage2·!stage3·!stage4,  s_i = stage_i·!stage_(i+1)·…·!stage4,  s4 = stage4,

each a NOR of ``stage_b`` of its own stage and ``stage`` of every higher stage, followed by two inverters. Every select needs every higher stage clear, so each of the 16 codes gives exactly one select, including a code broken for a moment by a c2p edge (1010 for 1100) or one left by power-up. A select is turned off by the first output of a stage pair to move and turned on only by the second, so the old select falls before the new one rises.

Each stage feeds a delay chain of three inverters with a long channel, whose output is restored by two fast inverters to the delayed stage and its complement (``delayed`` and ``delayed_b``), which set the stage above and clear the stage below. The chain, not the wiring between the gates, then sets most of the step delay. Each chain has a channel length of its own, from 1.5 to 1.72 um, set by runs of the order bench on the extracted cell (the runs are not kept as a study) so that every step delay lies within 10 % of the step period of the ``[step]`` table of ``cells/ugs_drv4.toml``, 3 ns at tt, because the wiring of each stage and of the gates that it sets differs. The pick gates that form the selects have pull-ups that grow with their stack, so that every select rises as fast. The sizes are in ``cells/ugs_seq4.toml``, from which ``cells/ugs_seq4.py`` writes the schematic ``cells/ugs_seq4.cdl``. The writer refuses unknown keys, an even count of delay stages, a list of chain lengths that does not hold one positive length a stage, and fingers narrower than 0.5 um.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
     - Function
   * - c2p
     - input
     - Metal2 at the core edge, 0.2 by 0.5 um at x = 8.77 um
     - the core's output level, VDD domain
   * - s0 to s4
     - output
     - Metal2 at the core edge, 0.2 by 0.5 um each, at x = 1.61 to 3.85 um on a 0.51 um pitch
     - one-hot selects at iovdd levels for ``ugs_drv4``
   * - iovdd, iovss, vdd, vss
     - power
     - the ring bands, across the full width
     - iovdd and iovss feed the hv logic, vdd and vss the lv inverter

Layout
------

The cell is 36 sites wide and 180 um tall and carries every band of ``tech/padring.toml`` across its full width. ``ugs_out4`` places it beside ``ugs_drv4``, whose select pins are at the core edge too, so the selects can be routed on Metal1 and Metal2 below the bands. The hv gates stand in three pairs of rows, each pair around a Metal1 channel of its own, with the gates of levels 3 and 4 in the lowest pair, those of levels 1 and 2 in the middle and the shifted input and the selects in the top pair, between y = 49 and 136 um. Nets between the pairs run on Metal2 columns at the left edge. The level shifter's hv pair sits above the rows on an iovss tie of its own, and its lv inverter sits at y = 142 to 146 um in an NWell of its own tied to vdd, outside the thick-gate oxide. The substrate is tied to iovss alone, and no tap joins vss, so that vss and iovss stay separate nets. Metal2 straps at the side edges join the rows' ties to the iovss and iovdd bands, and the lv inverter reaches the vss and vdd bands on Metal3 through via stacks.

``layout/ugs_seq4.py`` draws the gate rows with the row and channel functions of ``ugs_drv4`` and the shifter with ``layout/shifter.py``, from ``tech/rules.toml`` and the sizes alone. It refuses sizes whose rows do not fit the slot. The layout uses no kit cell or PCell, and ``lef/ugs_seq4.lef`` is written from the GDS by ``layout/lef.py``.

Verilog
-------

``verilog/ugs_seq4.v`` models the settled selects: s0 = !c2p, s4 = c2p and s1 to s3 low. The logic check of ``signoff`` runs it against the extracted netlist at tt and ss with vectors 40 ns apart, which is longer than a whole sweep at ss.

Benches
-------

The benches in ``benches/`` run the extracted cell with 30 fF on each select, about what a select of ``ugs_drv4`` and its wire present, and c2p edges of 100 ps. A select counts as high above VDDIO/2. They read the step period from ``benches/step_period.inc``, the include written from the ``[step]`` table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - ``order.sp``
     - c2p high for seven periods, then low
     - the order of the select rises, the time with two selects high, the six step delays against the period, the latencies from c2p and the supply energy of the cycle
   * - ``reversal.sp``
     - 19 trials that turn a sweep up back after 0 to 18 quarter periods, and 19 that turn a sweep down back likewise, each from a settled code
     - the time with two selects high, with every trial required to end at its rail
   * - ``powerup_seq.sp``
     - with c2p low, iovdd and vdd ramped together in 1 ns, and iovdd ramped ten periods before vdd
     - the time from vdd at 90 % to s0 alone, in step periods, and the time with two selects high
   * - ``codes.sp``
     - one of the 16 stage codes forced in the operating point, with c2p high or low, run by the sign-off for all 32 cases
     - the count of selects high at the start, the select at the end and the time with two selects high

The row limits are in ``signoff/ugstair.toml``. The step delay must lie within 10 % of the period at tt, and at ss it must be no shorter than the step at which the staircase bench of ``ugs_drv4`` drives that cell, 0.9 of the ss period. c2p is a behavioural source in the order and reversal decks, because as a PWL source its corners, which ngspice takes as breakpoints, stopped the reversal run at ss with "timestep too small" at every maximum step from 20 to 50 ps. ``tests/test_seq4_benches.py`` runs every deck on a behavioural stand-in (``tests/cases/seq4_ideal.sp``) for cases just past each limit, the worst step in first and last place, overlaps, selects out of order, stuck or glitching, and netlists that lack a port or a forced net, and compares the step delay and the energy with figures worked from the stand-in's delays and loads.

The 16 codes are also held by ``tests/test_seq4_schematic.py``, which evaluates the gate list of ``cells/ugs_seq4.py`` as logic: every code gives exactly one select, the highest stage set, and every code runs to its end within four step delays with c2p high and low.

Results
-------

The figures below are from ``signoff run signoff/ugstair.toml`` on the extracted netlist, run on 2026-12-20 from 22:47 to 23:00 UTC (``build/signoff/ugstair/spec/values.csv``). drc, lvs, pex, lef, original and rebuilt pass for ``ugs_seq4`` in the same run. The cell's area is 6,480 um².

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
   * - seq4_order, selects in the order 0, 1, 2, 3, 4, 3, 2, 1, 0
     - 1
     - 1
     - 1
   * - seq4_overlap, two selects high over a sweep up and down (ps)
     - at most 0
     - 0
     - 0
   * - seq4_step_short and seq4_step_long, shortest and longest step delay (of the step period)
     - at least 0.9, and at most 1.1 at tt
     - 0.981 and 1.061
     - 1.043 and 1.122
   * - seq4_step_min_ns and seq4_step_max_ns, the same in ns
     - none
     - 2.94 and 3.18
     - 4.69 and 5.05
   * - seq4_latency_rise and seq4_latency_fall, c2p to s1 rising and to s3 falling (ns)
     - none
     - 2.26 and 3.09
     - 3.82 and 4.96
   * - seq4_energy, iovdd and vdd energy of one sweep up and down with 30 fF on each select (pJ)
     - none
     - 25.2
     - 20.6
   * - seq4_reversal_overlap, two selects high over the 38 turned sweeps (ps)
     - at most 0
     - 0
     - 0
   * - seq4_powerup_clear, vdd at 90 % to s0 alone, with the shifter powered up on the c2p-low side (step periods)
     - at most 4
     - 2.88
     - 3.06
   * - seq4_powerup_overlap, two selects high in either supply order (ps)
     - at most 0
     - 0
     - 0
   * - seq4_codes_one_hot, seq4_codes_end and seq4_codes_overlap, over the 32 forced codes
     - 1, 1 and at most 0 ps
     - 1, 1 and 0
     - 1, 1 and 0

seq4_powerup_clear holds only when the shifter powers up on the c2p-low side. In the second supply order of these runs it did so at both corners, so the code was already clear when vdd rose, that order reads 0 and the figures are those of the first order. When the shifter powers up on the c2p-high side with iovdd first, s0 is alone only more than four step periods after vdd reaches 90 %, so the row fails in that case. The power-up bench leaves the shifter where the ramp puts it and does not run that case.

The logic check holds s0 and s4 to the Verilog model at tt and ss. It does not judge s1 to s3, because it takes an output only once the model gives it both levels, and the settled model holds them low. Those three items stand in ``signoff/pending`` with a reason that starts with 'tool:', and seq4_codes_end, in which every forced code ends with s0 or s4 alone, stands in for them.

Open items
----------

The sequencer draws about six times the 4 pJ that the plan aims at. Of the 25.2 pJ at tt, 2.6 pJ charge the bench's select loads. The rest is the gate and junction capacitance of 158 hv devices and the wiring of the three row pairs, most of it on the stage nets, which every pick gate reads, and all of it switched at VDDIO.

The latency from c2p to the first select is 3.8 ns at ss, against the 1 ns that the plan allows the level shifter, because seven gates follow the shifter before s1 rises, and the step delay at ss is 1.6 times that at tt. With the longest step delay, the latency and three steps take about 19 ns of the 20 ns in which the sweep up must be done at ss (min_pulse_width), which leaves too little for the dead time and the settling of switch 4. The pulse bench of ``ugs_out4`` will measure it, and the row stands in ``signoff/pending`` until then.
