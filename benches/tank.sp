ugs_tank level capacitance

.param vdd=1.2 vddio=3.3 cload=5p
.include benches/step_period.inc
.param period={step_period}
.param rise={vddio/4}
.param max_step=200p

* supplies
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* each level is charged by one step in one step period, in a window of its own, while the others hold
Vt1 t1 0 PWL(0 {vddio/4} {period} {vddio/4} {2*period} {vddio/4+rise})
Vt2 t2 0 PWL(0 {vddio/2} {3*period} {vddio/2} {4*period} {vddio/2+rise})
Vt3 t3 0 PWL(0 {3*vddio/4} {5*period} {3*vddio/4} {6*period} {3*vddio/4+rise})

Xdut t1 t2 t3 iovdd iovss vdd vss ugs_tank

* Charge meters: each level's charge lands on a 1 pF capacitor, so its voltage reads pC. A meter integrates with the
* same method and steps as the cell's capacitors, which a current read at one instant does not at a 500 ps step.
Fq1 q1 0 vt1 1
Cq1 q1 0 1p
Rq1 q1 0 1e15
Fq2 q2 0 vt2 1
Cq2 q2 0 1p
Rq2 q2 0 1e15
Fq3 q3 0 vt3 1
Cq3 q3 0 1p
Rq3 q3 0 1e15
.ic v(q1)=0 v(q2)=0 v(q3)=0

.tran {period/100} {7.5*period} 0 {max_step}

* charge taken over each window, from the start of its ramp to the start of the next window
.meas tran charge1 find v(q1) at={period}
.meas tran charged1 find v(q1) at={3*period}
.meas tran charge2 find v(q2) at={3*period}
.meas tran charged2 find v(q2) at={5*period}
.meas tran charge3 find v(q3) at={5*period}
.meas tran charged3 find v(q3) at={7*period}
.meas tran level1_pf param='(charged1-charge1)/rise'
.meas tran level2_pf param='(charged2-charge2)/rise'
.meas tran level3_pf param='(charged3-charge3)/rise'
.meas tran min_level_pf param='min(min(level1_pf,level2_pf),level3_pf)'

.end
