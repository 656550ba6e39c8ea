ideal stepwise driver, N = 8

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
.param cycle={16*period}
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
Ct4 t4 0 {ratio*cload}
Ct5 t5 0 {ratio*cload}
Ct6 t6 0 {ratio*cload}
Ct7 t7 0 {ratio*cload}
Cload pad 0 {cload}

* The tanks start at the even levels and not at the charge-sharing levels, so that the run has
* to move them there.
.ic v(pad)=0 v(t1)={vddio*1/8} v(t2)={vddio*2/8} v(t3)={vddio*3/8} v(t4)={vddio*4/8}
+ v(t5)={vddio*5/8} v(t6)={vddio*6/8} v(t7)={vddio*7/8}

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
S4 pad t4 s4 0 switch
S5 pad t5 s5 0 switch
S6 pad t6 s6 0 switch
S7 pad t7 s7 0 switch
S8 pad iovdd s8 0 switch

* one-hot selects, up 1 to 8, down 7 to 1, then 0
Vs1up s1 s1down PULSE(0 1 {0*period+dead} {edge} {edge} {width} {cycle})
Vs1down s1down 0 PULSE(0 1 {14*period+dead} {edge} {edge} {width} {cycle})
Vs2up s2 s2down PULSE(0 1 {1*period+dead} {edge} {edge} {width} {cycle})
Vs2down s2down 0 PULSE(0 1 {13*period+dead} {edge} {edge} {width} {cycle})
Vs3up s3 s3down PULSE(0 1 {2*period+dead} {edge} {edge} {width} {cycle})
Vs3down s3down 0 PULSE(0 1 {12*period+dead} {edge} {edge} {width} {cycle})
Vs4up s4 s4down PULSE(0 1 {3*period+dead} {edge} {edge} {width} {cycle})
Vs4down s4down 0 PULSE(0 1 {11*period+dead} {edge} {edge} {width} {cycle})
Vs5up s5 s5down PULSE(0 1 {4*period+dead} {edge} {edge} {width} {cycle})
Vs5down s5down 0 PULSE(0 1 {10*period+dead} {edge} {edge} {width} {cycle})
Vs6up s6 s6down PULSE(0 1 {5*period+dead} {edge} {edge} {width} {cycle})
Vs6down s6down 0 PULSE(0 1 {9*period+dead} {edge} {edge} {width} {cycle})
Vs7up s7 s7down PULSE(0 1 {6*period+dead} {edge} {edge} {width} {cycle})
Vs7down s7down 0 PULSE(0 1 {8*period+dead} {edge} {edge} {width} {cycle})
Vs8 s8 0 PULSE(0 1 {7*period+dead} {edge} {edge} {width} {cycle})
Vs0 s0 0 PULSE(0 1 {15*period+dead} {edge} {edge} {width} {cycle})

.tran {max_step} {cycles*cycle} {(cycles-1)*cycle} {max_step}

.control
run

* last cycle, from the middle of its first step to the middle of its last
let first = (cycles - 1)*cycle + 0.5*period
let top = first + 7*period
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
meas tran rise4 find v(t4) at=$&top > /dev/null
meas tran rise5 find v(t5) at=$&top > /dev/null
meas tran rise6 find v(t6) at=$&top > /dev/null
meas tran rise7 find v(t7) at=$&top > /dev/null
meas tran fall1 find v(t1) at=$&last > /dev/null
meas tran fall2 find v(t2) at=$&last > /dev/null
meas tran fall3 find v(t3) at=$&last > /dev/null
meas tran fall4 find v(t4) at=$&last > /dev/null
meas tran fall5 find v(t5) at=$&last > /dev/null
meas tran fall6 find v(t6) at=$&last > /dev/null
meas tran fall7 find v(t7) at=$&last > /dev/null
let t1_rise = rise1/vddio
let t2_rise = rise2/vddio
let t3_rise = rise3/vddio
let t4_rise = rise4/vddio
let t5_rise = rise5/vddio
let t6_rise = rise6/vddio
let t7_rise = rise7/vddio
let t1_fall = fall1/vddio
let t2_fall = fall2/vddio
let t3_fall = fall3/vddio
let t4_fall = fall4/vddio
let t5_fall = fall5/vddio
let t6_fall = fall6/vddio
let t7_fall = fall7/vddio
print t1_rise t2_rise t3_rise t4_rise t5_rise t6_rise t7_rise
print t1_fall t2_fall t3_fall t4_fall t5_fall t6_fall t7_fall
.endc

.end
