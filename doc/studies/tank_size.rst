Tank size
=========

The tanks of ugs_tank hold levels 1 to N-1 of the stepwise output. Their size is set by the
ratio c = C_T/C_L of one level's capacitance to the load's. With finite tanks every tank step
moves c/(Nc+1) of VDDIO, tank i sits at c·i/(Nc+1) of VDDIO after a rise and at (c·i+1)/(Nc+1)
after a fall, and the supply gives (c+1)/(Nc+1) of the load's charge instead of 1/N. A larger
tank brings the levels and the energy closer to the ideal ones and costs cap_cmim area, which
the kit limits per chip (MIM.gR). This study chooses the tank of release 1 and the second size
of release 2 for N = 4 at the stated load of 5 pF.

Method
------

``studies/tank_size.py`` sweeps c from 1 to 12 through the charge-sharing model
(``model/stepwise.py``) with complete settling, and reports for each ratio the supply energy
per cycle, its excess over the ideal C_L·VDDIO²/N, the supply share, the least step and the
worst level deviation. The worst level deviation is the largest gap between a tank and its even
level i·VDDIO/N, after a rise or after a fall. One point of the sweep, c = 6, is run again in
ngspice with ideal switches (``benches/ideal/stepwise_n4.sp``, see "Ideal switches"), starting
from the even levels.

The area comes from the ring bands of the slot template (``tech/padring.toml``) and the rule
table (``tech/rules.toml``). Every cap_cmim bottom plate is on iovss, also under the iovdd
bands, so that every level starts at 0 V at power-up (design review S1). One row of devices
lies under each Metal5 iovss and iovdd band of an 80 um slot. A row's MIM is enclosed by its
Metal5 plate by MIM.c on every side. At each side edge the row leaves a piece of the band's
TopMetal1 of the least TopMetal1 width (TM1.a) at the MIM to TopMetal1 space (MIM.e). Under an
iovdd band it also leaves the band's own Metal5 piece, spaced by Mn.b from the iovss plate. The
capacitance of a device is the kit's area density (``cap_carea`` of the cap_typ and cap_wcs
sections) times its area plus the kit's edge term (``CJSW`` of ``cmim_core``) times its
perimeter, both read from the kit's model files. One row device is charged in ngspice with the
kit's cap_cmim model as a check of that sum. A level takes whole devices, and the study finds
the fewest slots whose devices split into N-1 levels of at least the target each. The corner
with the lower density binds. The via stacks that bring the levels out lie in the band gaps and
take no MIM area.

Results
-------

The tables below were written by ``python3 -m studies.tank_size`` (run by ``make studies``)
with ngspice 45 and the kit's cap_typ and cap_wcs models.

.. include:: tank_size_results.rst

Choice
------

The release 1 tank is 15 pF a level at the stated load, c = 3. The tank_level row asks at least
15 pF for every level at both corners. cap_wcs has 10% more capacitance per area than cap_typ,
so the typical corner binds, and the tank gives its least level 15.28 pF at tt and 16.80 pF at
ss. It takes four slots with seven, seven and six devices a level and uses 17.9% of the kit's
MIM.gR figure. Its supply share of 0.308 meets the supply_share row, which allows at most 0.34,
and its loss is 23% above the ideal C_L·VDDIO²/N.

The second size, for release 2, is 30 pF a level, c = 6. It halves both the excess loss (12.0%)
and the worst level deviation (0.030 of VDDIO) of the release 1 tank. It takes eight slots and
34.5% of MIM.gR, so a chip can hold at most two such outputs within the kit's recommendation.
From c = 6 to c = 12 the supply energy falls only from 0.2800 to 0.2653 of C_L·VDDIO² a
cycle, while the area doubles.

The ratio falls as the load grows. The release 1 tank gives c = 1 at the 15 pF end of the
Liberty range, where the supply share is 0.40 and the worst level deviation 0.15 of VDDIO, and
the datasheet must state the share against the load.

Limits
------

The row plan is an estimate from the template and the rules. The TopVia1 arrays, the TopMetal1
wiring that joins a level's devices and the extracted capacitance of the plates were not included.
The drawn ugs_tank keeps the release 1 tank of 15 pF a level at tt but not this plan. It is one
cell of 300 um, not four slots of 80 um, so it keeps edge pieces only at its two side edges. Its
plate rows span the two bands of one net with the 2 um gap between them, and each level takes one
column of three devices (see "ugs_tank"). The tank_level row on the extracted cell decides. The sweep uses complete settling and the stated load, and leaves the switches'
gate energy to the energy model.
