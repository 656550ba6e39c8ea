Design review findings
======================

The design review of the release 1 plan, held before design work, gave the findings R1 to R7 and P1 to P3, a second reading of the plan and the specification added the cases S1 to S4, and the review of the driver budget, the tank plates and the sequencer rules gave D1 to D3, the review of the driver repair and the baseline gave E1 to E5, the review of the drivers' third design and ugs_out4 gave F1 to F5, and the power-up of the three cells joined gave G1. This table keeps each finding with the fix taken and the test or run that covers it. Where the part that carries the fix is not built yet, the entry says pending and names that part. Every run named here is part of ``signoff run signoff/ugstair.toml`` or ``make test``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Three levels cannot share the two TopMetal1 band gaps into the drv4 slot, because TopMetal1 width and space are 1.64 um.
     - high
     - Each level drops from its TopMetal1 plates in ``ugs_tank`` to Metal2 through one via stack in the band gap between the first two plate rows, at an x of its own, and t1, t2 and t3 enter ``ugs_drv4`` on Metal1 1 um in from its left edge. Metal1 and Metal2 carry no ring band.
     - drc and lvs of ``ugs_drv4`` and ``ugs_tank``, and of the abutment rows ``seg_ugs_drv4`` and ``seg_ugs_tank``, which place each cell between the kit's fillers and pads. ``test_each_level_has_exactly_one_via_stack_at_an_x_of_its_own`` and ``test_level_stacks_lie_in_a_band_gap`` in ``tests/test_tank.py`` hold the stacks. Pending: drc of ``ugs_out4``.
   * - R2
     - Widths set from the resistance at Vds near 0 miss settling at ss, where a falling step starts in saturation.
     - high
     - Switch widths are set from transient steps at ss with the dead time in place.
     - The switch quality study (``doc/studies/switch_quality.rst``) measures each switch type's effective resistance on transient steps into a level in both directions at tt and ss, beside its small-signal resistance, and ``tests/test_switch_quality.py`` rebuilds its tables. The switch-width sweep (``doc/studies/switch_widths.rst``) sets the sizes of ``cells/ugs_drv4.toml`` from the staircase bench at the step period at tt and ss, dead time included, and ``tests/test_switch_widths.py`` measures the chosen sizes again. Row drv4_settle on ``benches/staircase_drv4.sp`` measures the drawn cell at both corners. It is not met yet and stands in ``signoff/pending`` with its figures. Pending: the staircase settling row on ``ugs_out4``.
   * - R3
     - A swap of two selects leaves LVS and settled logic clean, so a fault on ``ugs_drv4`` alone is never caught.
     - high
     - The staircase bench runs on ``ugs_out4``, and the seq_swap fault fails its monotonicity row.
     - Pending: seq_swap fault, which needs ``ugs_seq4`` and ``ugs_out4``.
   * - R4
     - Removing one tank via changes no net, and the energy rows had no pass mark.
     - high
     - Each level reaches the switches through exactly one via stack. The supply share is a binding row.
     - ``ugs_tank`` draws one via stack a level and no other path from a level's plates to Metal2 (``test_each_level_has_exactly_one_via_stack_at_an_x_of_its_own``), and lvs of ``ugs_tank`` holds each level's devices to one net. Pending: tank_via_lvs and tank_via_share faults and the supply_share row, which need ``ugs_out4``.
   * - R5
     - The gate-energy term of the scanned equation is one factor N short.
     - medium
     - E_gate = (C_0 + C_N + 2 sum C_1..N-1) V^2 from the drawn widths and taper.
     - The energy model (``python3 -m model.energy``) prints the gate term for the drawn sizes. ``test_switch_gate_term_of_the_committed_sizes_by_hand``, ``test_driver_of_switch_zero_by_hand`` and ``test_gate_term_counts_the_middle_switches_twice`` in ``tests/test_model.py`` compare it with sums worked from the widths of ``tests/cases/drv4_sizes.toml``. The energy bench of ``ugs_drv4`` prints the model's figures for the drawn sizes (stretch rows drv4_energy_model and drv4_driver_model) beside its own, and ``doc/studies/switch_widths.rst`` compares the two.
   * - R6
     - With finite tanks the levels are not i VDDIO/N, so settling against that value fails even with ideal switches.
     - medium
     - Settling is measured against the tank's own voltage, and ``start`` uses the after-fall levels.
     - ``test_hand_point_four_levels_ratio_three`` and ``test_solved_state_equals_closed_form`` in ``tests/test_model.py`` hold the model's after-rise and after-fall levels. The ideal-switch proof (``doc/studies/ideal_switches.rst``, ``tests/test_ideal_switches.py``) starts the tanks at i VDDIO/N and finds the charge-sharing levels in ngspice for c = 3 and 1000. The tank size study gives each tank's worst deviation from i VDDIO/N against c. Pending: the staircase bench, the convergence bench and the after-fall ``start`` of ``ugs_out4``.
   * - R7
     - Sizing for 4 mA at 0.4 V is not the kit's 4 mA class and fails at ss.
     - medium
     - Drive is defined with the pad held at the opposite rail: 4.0 mA at tt and 2.3 mA at ss.
     - Rows drv4_sink_tt, drv4_sink_ss, drv4_source_tt and drv4_source_ss on ``benches/drive_drv4.sp``. Pending: the drive rows of ``ugs_out4`` and ``ugs_ref``.
   * - P1
     - The pad's dantenna and dpantenna diodes stall ngspice transients at some maximum steps, and at 125 C also at 20 ps.
     - high
     - Every bench uses one maximum step that runs at both corners on the extracted netlist, and each bench has a short ``minutes`` limit. The stall is numerical: the kit's dantenna steps its current and stored charge at 3·n·Vt of reverse bias in ngspice, so no step is safe in every netlist, and the step study is run again after each change of the layout or a bench.
     - The ``ugs_drv4`` benches at tt and ss in every sign-off run, where a stalled bench fails its rows. The pad diode stall study (``doc/studies/diode_stall.rst``, ``tests/test_diode_stall.py``) shows the step with the lone diodes, and the step study (``doc/studies/step_size.rst``, ``tests/test_step_size.py``) chose 200 ps from counted runs of every bench on the extracted cell, and ran again on the cell of the driver repair. It now also shifts each bench's stimulus by four small offsets and chooses 150 ps, because the energy bench at ss stalled with 200 ps at two offsets. With 150 ps, however, the sign-off's interlock bench stalled at ss on one of its 20 mismatch samples, which the study does not run, so the benches keep 200 ps, with which every deck of the sign-off ran. The switch-width search measures every candidate's energy bench at ss too, because the sizes that it first chose stalled that bench at every step.
   * - P2
     - Switches 0 and N see the full rail, and the kit draws its pad-connected clamps at L = 0.6 um.
     - medium
     - Switches 0 and 4 are drawn at L = 0.6 um. Switches 1 to 3 keep the least length, a stated deviation.
     - The switch-width sweep sizes at these lengths and refuses a start with other lengths (``test_switch_at_another_length_fails`` in ``tests/test_switch_widths.py``), and lvs of ``ugs_drv4`` holds the drawn lengths to ``cells/ugs_drv4.toml``. Pending: the datasheet note.
   * - P3
     - The kit's ``sg13g2_IOPadOut4mA`` netlist stalls shortly after its first input edge.
     - medium
     - The kit cell's delay, transition and energy come from its Liberty files, and its DC drive from a DC run.
     - Pending: the energy bench, which needs ``ugs_out4`` and ``ugs_ref``.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A tank over an iovdd band charges to about 3.3 V at power-up while one over an iovss band stays at 0 V, so the first rise can step down and give a receiver two edges.
     - high
     - Every tank bottom plate is tied to iovss, and the power-up bench goes on through the first rise and fall and fails if the pad reverses.
     - lvs of ``ugs_tank``, whose schematic puts every bottom plate on iovss, and ``test_every_bottom_plate_is_on_iovss`` in ``tests/test_tank.py``, which finds every MIM over the Metal5 that carries the iovss labels and none over the iovdd pieces. Pending: the power_up row on ``ugs_out4``.
   * - S2
     - Short c2p pulses turn each sweep back at level 3 and drain T3, so later pulses fall below the 2.0 V input level while Verilog and Liberty show every pulse.
     - medium
     - The least c2p high and low times that complete a sweep are measured at both corners and given as min_pulse_width in Liberty, a width check in Verilog and in the datasheet.
     - Pending: the pulse bench on ``ugs_out4``, which needs the pad, the tanks and the sequencer together, and the views that carry the width. The min_pulse_width row stands in ``signoff/pending``.
   * - S3
     - A c2p edge that meets a step can turn the code 1100 into 1010 and close switches 1 and 3 together when each driver waits only for its neighbour.
     - high
     - The drivers of ``ugs_drv4`` grant one select at a time through a latch of five arbiter gates, and a granted driver closes its switch only once the four other gates are seen off. Each select of ``ugs_seq4`` needs every higher stage clear, and each stage of the sequencer moves its two outputs in the order that turns the old select off before the new one rises.
     - Rows drv4_interlock_overlap and drv4_interlock_order on ``benches/interlock.sp`` (s3 raised while s1 is still high). For the sequencer's half, row seq4_reversal_overlap on ``benches/reversal.sp`` turns a sweep back at 19 offsets in each direction and finds no two selects high at tt and ss, and row seq4_overlap on ``benches/order.sp`` does the same over a whole sweep. ``test_reversal_turns_back_from_where_it_is`` in ``tests/test_seq4_schematic.py`` holds the stage logic. Pending: the sweep of c2p edges across every step instant in the dead-time bench of ``ugs_out4``.
   * - S4
     - Dead time read between 50 % gate crossings passes while both switches conduct, because a switch still conducts below its 50 % point.
     - medium
     - Conduction is judged by each switch's gate-source voltage against 0.3 V at its level. The interlock sees each gate through an inverter, and a switch's grant holds every other driver back while its driver means to close it.
     - Row drv4_dead_time on ``benches/deadtime_drv4.sp``. The sense points of switches 0 and 4 still lie on their conducting side, so their margin comes from the next driver's delay, which this row measures. A step whose switch never turns on fails the row's figure, and the run is void (``test_deadtime_switch_never_on`` in ``tests/test_bench_measures.py``). Pending: the dead_time row on ``ugs_out4``.

Driver budget, tank plates and sequencer rules
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - A pulse that only just completes a sweep drains the top tank in a train, and after power-up the first rise at that width reaches 0.38 V.
     - high
     - min_pulse_width is the least c2p high and low time for which a train from tanks at 0 V keeps every peak above 80 % and every valley below 20 % of VDDIO, with the last step settled within 5 %, at both corners.
     - Pending: the pulse bench on ``ugs_out4``, which needs ``ugs_seq4``, ``ugs_drv4`` and ``ugs_tank`` together. The min_pulse_width row stands in ``signoff/pending``.
   * - D2
     - The gate swing of an opening switch kicks the floating pad by a few percent of a step, which uses up the settling budget if the pad is read before the next switch closes, and trips a literal reversal test at power-up.
     - medium
     - The miss of a step is read when its switch stops conducting, the pad's move during a dead time has its own row, and the power-up bench counts a reversal only beyond a quarter of VDDIO/N.
     - Rows drv4_settle and drv4_float_move on ``benches/staircase_drv4.sp`` at both corners, with their stand-in cases in ``tests/test_bench_measures.py``. drv4_float_move and drv4_settle are met at both corners. Pending: the staircase bench on ``ugs_out4`` and the power_up row.
   * - D3
     - With S_0 = !s_1 a code such as 0100 gives two selects, and S_0 with S_4 joins iovdd to iovss.
     - medium
     - S_0 = !s_1 ... !s_N and S_i = s_i !s_(i+1) ... !s_N in ``ugs_seq4``, so every code gives one select. In ``ugs_drv4`` the arbiter latch grants one of two selects that rise at the same instant.
     - Rows drv4_interlock_together and drv4_interlock_grant on ``benches/interlock.sp``, where s0 rises with s2 and then with s4. For the sequencer, rows seq4_codes_one_hot, seq4_codes_end and seq4_codes_overlap on ``benches/codes.sp`` force each of the 16 stage codes with c2p high and low on the extracted ``ugs_seq4`` at tt and ss, and ``test_every_code_gives_exactly_one_select`` in ``tests/test_seq4_schematic.py`` evaluates the decode of the gate list for every code.

Driver repair and baseline
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - Switch gates that settle at ss in a 2.75 ns conduction window need about 8.5 pJ a cycle, and tapers, crowbar and a least-size interlock at the present ratios bring the drivers to about 22 pJ, beyond the 16 pJ row at 2.5 ns steps.
     - high
     - The row stays at 16 pJ. The step period is chosen by the switch-width search (E2), and the repair reports the least driver energy at which every other row holds.
     - Row drv4_driver_energy on ``benches/energy_drv4.sp`` at tt, 41.2 pJ in ``signoff/pending``, the least driver energy at which every other row of ``ugs_drv4`` holds at both corners in the sign-off run of 16:33 UTC on 20 December 2026. The split of that energy by part and by net is the run of ``python3 -m studies.drv4_energy`` in "Driver energy of ugs_drv4", Driver repair.
   * - E2
     - At ss the sweep up must finish within half of a 40 ns period, so steps up to 3.4 ns at tt keep toggle_rate, and the plan took 2.5 ns.
     - medium
     - The step period is chosen by the switch-width search from its per-period results, at most the period that keeps toggle_rate at ss with a 10 % margin, and ugs_seq4's step delay follows it. The period is written once, in the ``[step]`` table of ``cells/ugs_drv4.toml``, which the search writes with the sizes.
     - The switch-width search (``python3 -m studies.switch_widths``, "Switch widths", Step period) works out the longest period, 3.04 ns, sizes at 2.5, 2.75 and 3 ns on the extracted layout and chose 3 ns, the period with the least energy at 5 pF among sizes that meet every binding row. ``make test`` does not repeat the search, but measures the chosen sizes again at 3 ns on their extracted layout (``test_chosen_sizes_measure_as_committed``) and holds its period arithmetic and choice (``test_longest_period_by_hand``, ``test_search_periods_just_past_each_step`` and the choice cases in ``tests/test_switch_widths.py``). ``benches/step_period.inc``, written from the ``[step]`` table, gives every ``ugs_drv4`` deck, the tank bench and the studies their period (``tests/test_step_period.py``, and the sign-off's rebuilt check of the include). The step delay of ``ugs_seq4`` follows the period through rows seq4_step_short and seq4_step_long on ``benches/order.sp``. Pending: the toggle row on ``ugs_out4``.
   * - E3
     - With 15 pF tanks the steps into iovss and iovdd start 4/13 of VDDIO from their level, 1.23 steps, and a tank step settles through the tank and the load in series, so a miss measured with ideal levels is not the miss on ``ugs_out4``.
     - high
     - ``benches/staircase_drv4.sp`` holds t1 to t3 on 15 pF tanks started at the model's after-fall levels and reads each miss against the tank's own voltage.
     - Row drv4_settle at both corners, met with 0.036 at tt and 0.048 at ss in the sign-off run of 16:33 UTC on 20 December 2026. ``test_staircase_tanks_start_after_a_fall``, ``test_staircase_tank_step_against_the_model`` and ``test_staircase_rail_step_against_the_model`` in ``tests/test_bench_measures.py`` compare the bench with the charge-sharing model for ideal switches.
   * - E4
     - The sequencer's row allowed 2.0 to 3.0 ns of step delay, and the drivers were benched at 2.5 ns only, where a sequencer at 2.3 ns passes its own row and gives about twice the miss.
     - high
     - The sequencer's step delay row is the chosen period within 10 % at tt, and the staircase of ``ugs_drv4`` steps at the shortest step it allows, 0.9 of the period at each corner.
     - Row drv4_settle on ``benches/staircase_drv4.sp``, and ``test_staircase_steps_at_the_step_period``, which times every select edge at the shortest step at both corners. Rows seq4_step_short (at least 0.9 of the period at tt and ss) and seq4_step_long (at most 1.1 at tt) on ``benches/order.sp`` hold every step delay of the extracted ``ugs_seq4`` to that band.
   * - E5
     - The kit's sg13g2_IOPadOut4mA passes little more than its saturated 4 mA, while ugs_drv4 peaks at 6.7 mA at 5 pF and an equal-drive ugs_ref near 11 mA, so against ugs_ref alone ugs_out4 looks quieter than it is.
     - medium
     - The kit cell's peak bound, its DC drive with the pad at the opposite rail from a DC run of its netlist, stands beside peak_out4 and peak_ref, and lower noise is claimed only against outputs of equal drive unless the figures show it against the kit cell too.
     - The study "Drive of the kit's output cell" (``python3 -m studies.kit_drive``) gives the bound, 4.0 mA at tt and 2.4 mA at ss, and ``tests/test_kit_drive.py`` rebuilds it and compares it with the cell's clamp transistors run alone. "ugs_drv4", Results, gives it beside drv4_peak_driver and drv4_peak_load. Pending: the baseline's bench and the datasheet, which need ``ugs_ref`` and ``ugs_out4``.

Review of the drivers' third design and ugs_out4
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The first c2p pulse from tanks at 0 V at ss is a full-rail step through switch 4, reached after the level shifter, three step delays and a dead time, so a step period chosen against toggle_rate alone lets min_pulse_width fail at ss.
     - high
     - min_pulse_width reads settling within 5 % of VDDIO of the rail, as the toggle row does, and the switch-width search keeps the first pulse at ss within it: 1 ns of level shift, three step delays at the long end of the sequencer's tolerance, the dead time before switch 4 and the full-rail settle of switch 4.
     - ``benches/rail_drv4.sp`` measures the dead time from switch 0 to switch 4 and the full-rail settle of switch 4 with 5 pF at both corners (rows drv4_rail_dead and drv4_rail_settle), and ``test_rail_hand_calculation`` in ``tests/test_bench_measures.py`` compares the settle of an ideal switch with ln(20) time constants. ``first_pulse`` in the switch-width search adds the budget and ``violation`` bounds it by the row (``test_first_pulse_by_hand`` and ``test_violation_just_past_each_bound`` in ``tests/test_switch_widths.py``). The committed sizes at 3 ns take 20.9 ns at ss against 20 ns, which the listed miss ``test_chosen_sizes_meet_every_constraint_of_the_search`` records, and the search has not been run again. Pending: the pulse bench on ``ugs_out4`` (row min_pulse_width in ``signoff/pending``).
   * - F2
     - The tanks are equal, so a swap of S_1 and S_2 trades the roles of t1 and t2 in steady state, the staircase stays monotonic and seq_swap would not fail staircase_min_step.
     - high
     - The seq_swap patch swaps S_3 and S_4, so that the pad rests on t3, t3 charges to VDDIO and one step of every sweep falls to zero.
     - Pending: the seq_swap fault entry against staircase_min_step, which needs ``ugs_out4``.
   * - F3
     - The switch-gate share of the driver budget came from ideal gate sources, and the project's drivers add 16 %, so the shares did not add up to 16 pJ.
     - medium
     - The gates of switches 2 and 3 step through t2, and the shares are 6.5 pJ for the switch gates with their last stages, 3.5 pJ for the other stages and the t2 switches, 5 pJ for the interlock with its wiring and 1 pJ of crowbar.
     - Row drv4_driver_energy on ``benches/energy_drv4.sp``, 41.2 pJ at tt in ``signoff/pending``, and the split by part and by net of "Driver energy of ugs_drv4". The same study books a schematic whose gates of switches 2 and 3 pass through t2 (``python3 -m studies.stepped_driver``, section Stepped drivers): the step's control takes 2.17 pC a cycle at tt with its crowbar, against at most about 0.8 pC that an exact step returns. Pending: drawn drivers that step through t2 and the split by these shares, which the redesign of the drivers brings.
   * - F4
     - ugs_tank and ugs_out4 once each, with two copies of each in their abutment rows, hold 188,784 um² of MIM in the sign-off's one layout, over MIM.gR's 174,800 um².
     - medium
     - seg_ugs_tank leaves the sign-off once seg_ugs_out4 passes, because the tank is used only inside ugs_out4, where it forms an outer edge.
     - drc of the library layout in ``signoff run signoff/ugstair.toml``, which holds ugs_tank and seg_ugs_tank today. Pending: ``ugs_out4`` and seg_ugs_out4.
   * - F5
     - With 15 pF tanks the supply gives 4/13 of the load's charge, so stepwise charging saves at most 37.7 pJ a cycle at 5 pF, not 40.9 pJ.
     - low
     - The plan states the ceiling for 15 pF tanks and 36.8 pJ for ugs_out4, 0.62 of the kit cell, without a claim of half.
     - The charge-sharing model (``model/stepwise.py``) gives the supply share for the tank ratio, and ``test_hand_point_four_levels_ratio_three`` in ``tests/test_model.py`` holds the share of 4/13 at c = 3 against a hand calculation. Pending: the energy bench's rows on ``ugs_out4``.

Power-up of the joined cells
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - With iovdd first the shifter may hold c2p high, and iovdd ramps up to 10 ns let switches 0 and 4 conduct together.
     - low
     - Stated, and power_up is judged at 1 us ramps.
     - Pending: the power-up bench on ``ugs_out4``.
