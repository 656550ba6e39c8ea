ideal stepwise driver, N = 4

.param vddio=3.3
.param cload=5p
.param ratio=1000
.param ron=10
.param roff=1e12
.param period=2.5n
.param dead=100p
.param cycles=2
.param max_step=50p

.param edge=10p
.param width={period-dead-2*edge}
.param cycle={8*period}
.csparam vddio={vddio}
.csparam period={period}
.csparam cycle={cycle}
.csparam cycles={cycles}

.model switch sw vt=0.5 vh=0.1 ron={ron} roff={roff}

* supply, tanks and load
Viovdd iovdd 0 {vddio}
Ct1 t1 0 {ratio*cload}
Ct2 t2 0 {ratio*cload}
Ct3 t3 0 {ratio*cload}
Cload pad 0 {cload}

* The tanks start at the even levels and not at the charge-sharing levels, so that the run has
* to move them there.
.ic v(pad)=0 v(t1)={vddio*1/4} v(t2)={vddio*2/4} v(t3)={vddio*3/4}

* Supply charge and energy are integrated in the circuit, so that they follow the transient's
* own integration rule. A .meas integ over the saved supply current loses part of every
* switching edge and reads low by an amount that grows with the step.
Bcharge 0 qmeter I=-i(Viovdd)
Ccharge qmeter 0 {cload*vddio}
Benergy 0 emeter I=-v(iovdd)*i(Viovdd)
Cenergy emeter 0 {cload*vddio*vddio}
.ic v(qmeter)=0 v(emeter)=0

* switches 0 to N
S0 pad 0 s0 0 switch
S1 pad t1 s1 0 switch
S2 pad t2 s2 0 switch
S3 pad t3 s3 0 switch
S4 pad iovdd s4 0 switch

* one-hot selects, up 1 to 4, down 3 to 1, then 0
Vs1up s1 s1down PULSE(0 1 {0*period+dead} {edge} {edge} {width} {cycle})
Vs1down s1down 0 PULSE(0 1 {6*period+dead} {edge} {edge} {width} {cycle})
Vs2up s2 s2down PULSE(0 1 {1*period+dead} {edge} {edge} {width} {cycle})
Vs2down s2down 0 PULSE(0 1 {5*period+dead} {edge} {edge} {width} {cycle})
Vs3up s3 s3down PULSE(0 1 {2*period+dead} {edge} {edge} {width} {cycle})
Vs3down s3down 0 PULSE(0 1 {4*period+dead} {edge} {edge} {width} {cycle})
Vs4 s4 0 PULSE(0 1 {3*period+dead} {edge} {edge} {width} {cycle})
Vs0 s0 0 PULSE(0 1 {7*period+dead} {edge} {edge} {width} {cycle})

.tran {max_step} {cycles*cycle} {(cycles-1)*cycle} {max_step}

.control
run

* last cycle, from the middle of its first step to the middle of its last
let first = (cycles - 1)*cycle + 0.5*period
let top = first + 3*period
let last = cycles*cycle - 0.5*period

* supply
meas tran charge_first find v(qmeter) at=$&first > /dev/null
meas tran charge_last find v(qmeter) at=$&last > /dev/null
meas tran energy_first find v(emeter) at=$&first > /dev/null
meas tran energy_last find v(emeter) at=$&last > /dev/null
let supply_energy = energy_last - energy_first
let supply_share = charge_last - charge_first
print supply_energy supply_share

* tanks in the top step and in the bottom step
meas tran rise1 find v(t1) at=$&top > /dev/null
meas tran rise2 find v(t2) at=$&top > /dev/null
meas tran rise3 find v(t3) at=$&top > /dev/null
meas tran fall1 find v(t1) at=$&last > /dev/null
meas tran fall2 find v(t2) at=$&last > /dev/null
meas tran fall3 find v(t3) at=$&last > /dev/null
let t1_rise = rise1/vddio
let t2_rise = rise2/vddio
let t3_rise = rise3/vddio
let t1_fall = fall1/vddio
let t2_fall = fall2/vddio
let t3_fall = fall3/vddio
print t1_rise t2_rise t3_rise
print t1_fall t2_fall t3_fall
.endc

.end
