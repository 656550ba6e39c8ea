ugs_drv4 dead time bench

.param vdd=1.2 vddio=3.3 cload=5p
.param edge=100p
.param step={vddio/4}

* The kit's dantenna stalls a transient at some maximum steps and not at others. 200 ps ran every
* ugs_drv4 bench at both corners in the step study.
.param max_step=200p

* The selects change every sequencer step.
.include benches/step_period.inc
.param hold={step_period}

* A switch counts as conducting from a gate-source voltage of 0.3 V, well below the hv threshold, so the dead time errs short.
.param threshold=0.3

* supplies and levels
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vt1 t1 0 {step}
Vt2 t2 0 {2*step}
Vt3 t3 0 {3*step}

* selects up s0 to s4 and down to s0, each replaced by the next at the same instant
Vs0 s0 0 PWL(0 {vddio} {hold} {vddio} {hold+edge} 0 {8*hold} 0 {8*hold+edge} {vddio})
Vs1 s1 0 PWL(0 0 {hold} 0 {hold+edge} {vddio} {2*hold} {vddio} {2*hold+edge} 0
+ {7*hold} 0 {7*hold+edge} {vddio} {8*hold} {vddio} {8*hold+edge} 0)
Vs2 s2 0 PWL(0 0 {2*hold} 0 {2*hold+edge} {vddio} {3*hold} {vddio} {3*hold+edge} 0
+ {6*hold} 0 {6*hold+edge} {vddio} {7*hold} {vddio} {7*hold+edge} 0)
Vs3 s3 0 PWL(0 0 {3*hold} 0 {3*hold+edge} {vddio} {4*hold} {vddio} {4*hold+edge} 0
+ {5*hold} 0 {5*hold+edge} {vddio} {6*hold} {vddio} {6*hold+edge} 0)
Vs4 s4 0 PWL(0 0 {4*hold} 0 {4*hold+edge} {vddio} {5*hold} {vddio} {5*hold+edge} 0)

Xdut pad s0 s1 s2 s3 s4 t1 t2 t3 iovdd iovss vdd vss ugs_drv4
Cload pad 0 {cload}

.tran 10p {10*hold} 0 {max_step}

* s0 to s1
.meas tran off1 when par('v(xdut.g0)-v(iovss)')={threshold} fall=1 td={1*hold}
.meas tran on1 when par('v(xdut.g1)-v(t1)')={threshold} rise=1 td={1*hold}

* s1 to s2
.meas tran off2 when par('v(xdut.g1)-v(t1)')={threshold} fall=1 td={2*hold}
.meas tran on2 when par('v(xdut.g2)-v(t2)')={threshold} rise=1 td={2*hold}

* s2 to s3
.meas tran off3 when par('v(xdut.g2)-v(t2)')={threshold} fall=1 td={3*hold}
.meas tran on3 when par('v(t3)-v(xdut.gb3)')={threshold} rise=1 td={3*hold}

* s3 to s4
.meas tran off4 when par('v(t3)-v(xdut.gb3)')={threshold} fall=1 td={4*hold}
.meas tran on4 when par('v(iovdd)-v(xdut.gb4)')={threshold} rise=1 td={4*hold}

* s4 to s3
.meas tran off5 when par('v(iovdd)-v(xdut.gb4)')={threshold} fall=1 td={5*hold}
.meas tran on5 when par('v(t3)-v(xdut.gb3)')={threshold} rise=1 td={5*hold}

* s3 to s2
.meas tran off6 when par('v(t3)-v(xdut.gb3)')={threshold} fall=1 td={6*hold}
.meas tran on6 when par('v(xdut.g2)-v(t2)')={threshold} rise=1 td={6*hold}

* s2 to s1
.meas tran off7 when par('v(xdut.g2)-v(t2)')={threshold} fall=1 td={7*hold}
.meas tran on7 when par('v(xdut.g1)-v(t1)')={threshold} rise=1 td={7*hold}

* s1 to s0
.meas tran off8 when par('v(xdut.g1)-v(t1)')={threshold} fall=1 td={8*hold}
.meas tran on8 when par('v(xdut.g0)-v(iovss)')={threshold} rise=1 td={8*hold}

* dead time of each step
.meas tran dead1_ps param='(on1-off1)*1e12'
.meas tran dead2_ps param='(on2-off2)*1e12'
.meas tran dead3_ps param='(on3-off3)*1e12'
.meas tran dead4_ps param='(on4-off4)*1e12'
.meas tran dead5_ps param='(on5-off5)*1e12'
.meas tran dead6_ps param='(on6-off6)*1e12'
.meas tran dead7_ps param='(on7-off7)*1e12'
.meas tran dead8_ps param='(on8-off8)*1e12'

* least dead time
* ngspice's min() passes over a failed first argument, so every dead time is also summed at zero
* weight outside it. A step whose measure fails then fails the figure instead of dropping out.
.meas tran total_ps param='dead1_ps+dead2_ps+dead3_ps+dead4_ps+dead5_ps+dead6_ps+dead7_ps+dead8_ps'
.meas tran min_ps param='min(min(min(dead1_ps,dead2_ps),min(dead3_ps,dead4_ps)),min(min(dead5_ps,dead6_ps),min(dead7_ps,dead8_ps)))+0*total_ps'
.meas tran vt param='threshold'

.end
