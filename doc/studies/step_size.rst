Transient maximum step
======================

Every Ugstair bench runs one ngspice transient, ``.tran tstep tstop 0 tmax``, and every bench uses the
same maximum step ``tmax``, held in the deck as ``.param max_step``. The kit's dantenna stalls a
transient with "timestep too small" at the internal node of its area diode wherever the pad passes
slowly through 3·n·Vt above iovss, because the diode's current and stored charge step there (see "Pad
diode stall"). Whether a given run meets that point between two time points that the stepper can
bridge depends on the maximum step, the corner, the netlist and where the time points fall against
the stimulus's edges. A step that runs one deck can therefore stall another deck on the same cell. This
study runs every bench of ugs_drv4 on the extracted cell at both corners over a range of maximum
steps, each with its stimulus shifted in time by several small offsets, and keeps the steps with
which every run finished.

The study chooses 150 ps. The benches keep 200 ps (see Results).

Method
------

``python3 -m studies.step_size`` first runs ``signoff sim signoff/ugstair.toml BENCH --corner
CORNER --samples 0 -j 1`` once for each bench and corner. ``--samples 0`` leaves out the rows that
draw mismatch samples, so that the interlock and dead time benches leave their nominal deck as the
other benches do. Each of these runs extracts ``build/gds/ugs_drv4.gds`` with Magic and leaves the
sign-off's own deck of the bench (``run.sp``), the extracted cell (``cells.spice``) and the ngspice
setup (``.spiceinit``). The benches in ``benches/`` are not changed.

The study then runs each deck again in a folder of its own, once for each maximum step of the table
and each offset of 0, 23, 41 and 67 ps. The offsets are prime numbers of picoseconds, so no offset is
a multiple of another or of a maximum step, and all of them are shorter than the benches' 100 ps
edges. The offset is applied to the sign-off's deck text as follows:

* Every time of a PWL source and the delay of a PULSE source is replaced by the expression
  ``{(T)+offset}``. The level before the first PWL point and before the PULSE delay is the source's
  first level, so the quiet start of the run is longer by the offset.
* Every ``time`` in a B source reads ``(time-offset)``.
* Every ``at=``, ``from=``, ``to=`` and ``td=`` of a ``.meas tran`` line is moved by the offset.
* The stop time of ``.tran`` is moved by the offset, so that every run covers the whole stimulus.

A source with any other waveform, a source or measure line that cannot be read, a measure of another
analysis, an expression of time outside a B source, a code model, or a file included by the deck that
holds any of these stops the study with an error. An offset of 0 leaves the deck as the sign-off wrote
it. A ``when`` measure returns the time of the shifted run, and the figures that the rows bound use
only differences of such times. The tests run a shifted deck in ngspice and read each source at a
fixed time, and the waveforms move by the offset.

Each run sets ``.param max_step`` and adds a control block that stops the transient after 100,000
time points. A run is one of the following:

ran
   The transient reached its stop time, and the bench printed every figure that the sign-off's rows
   bound.

stalled
   ngspice reported "timestep too small", and the table gives the run's time, offset included.

not done in 100000 points
   The run reached the count before its stop time.

Any other end, such as an ngspice error without a stall or a missing or unreadable figure, stops
the study with an error. Figures are read only from runs that ran. A maximum step is kept only if
every bench ran with it at both corners and every offset.

Results
-------

.. include:: step_size_results.rst

Every run ran with 150 ps, 300 ps, 500 ps, 1 ns and 2 ns. At 50 ps the interlock, dead time, energy
and rail benches stalled at ss at every offset, each time at the same point of its stimulus. At 100 ps
and 200 ps the stalls depend on the offset. With 100 ps, four benches stalled at ss, each at one
offset. The energy bench at ss stalled with 200 ps at the offsets of 41 and 67 ps, both times 35 ps
before transition 25 of its stimulus, and ran at 0 and 23 ps. Every stall names the dantenna's
internal node or a node that ngspice builds for the ``par()`` expressions of a deck.

The smallest step with which every run ran is 150 ps, which is why the study chooses it. Note that
the steps on either side of it, 100 ps and 200 ps, each stalled a bench at some offsets, so the
margin is one step of the table.

The study runs the nominal deck of each bench, and the sign-off also runs the interlock and dead time
benches on 20 mismatch samples at each corner. With every bench at 150 ps, ``signoff run
signoff/ugstair.toml`` on 21 December 2026 from 02:24 to 02:43 UTC stalled on sample 3 of the interlock
bench at ss, at 41.1 ns at the dantenna's internal node, while every other sample ran. With 200 ps
every deck of the sign-off ran (the run from 01:08 to 01:30 UTC). Neither step therefore runs every
deck that the sign-off and the study run between them. The steps from 300 ps upward ran every deck of
the study but were not run on the mismatch samples, and 300 ps read a settling miss above the row's
limit at one offset. The benches keep 200 ps, with which at least the sign-off's own decks run. 300 ps also ran every run, but it read the settling miss at ss as
0.0501 of VDDIO/4 at the 23 ps offset, above the row's limit of 0.05.

Against 50 ps, the figures at 150 ps differ by 1.1 to 2.0 % in energy at tt, by 2.8 to 5.7 % in the
dead times at tt, and by 7 to 9 % at tt and 3 % at ss in the settling miss, which is read at the
run's own time points. The spread of a figure over the offsets shows how far it follows the time
points. The pad's move in a dead time lies between 0.011 and 0.052 of VDDIO/4 over the table, below
the row's limit of 0.10.

Which steps stall moves with the netlist and the stimulus, so the study must be run again after every
change of the cell's layout or of a bench. A bench that stalls in the sign-off fails its rows, and no
row is read from a shorter run.

Runs
----

``python3 -m studies.step_size --jobs 7`` ran from the repository's root on 21 December 2026 from
01:43:54 to 02:07:06 UTC, with ngspice-45, one ngspice thread a run and at most seven runs at a time.
It made 14 ``signoff sim`` runs and 448 counted runs (7 benches, 2 corners, 8 maximum steps and 4
offsets) and wrote the results above. Each run keeps its deck and log under
``build/studies/step_size``. ``tests/test_step_size.py`` tests the deck edits, the offset of each
kind of line, the classing of runs and the choice with synthetic input, runs a counted deck in
ngspice with and without an offset, and runs a shifted deck in ngspice to read its sources.
