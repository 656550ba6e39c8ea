ugs_tank level capacitance

.param vdd=1.2 vddio=3.3 cload=5p
.param period=2.5n
.param rise={vddio/4}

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

.tran {period/100} {6*period}

* the current of a ramp mid-way over its slope; a current out of a source's positive node reads negative
.meas tran level1_pf find par('-1e12*i(vt1)*period/rise') at={1.5*period}
.meas tran level2_pf find par('-1e12*i(vt2)*period/rise') at={3.5*period}
.meas tran level3_pf find par('-1e12*i(vt3)*period/rise') at={5.5*period}
.meas tran min_level_pf param='min(min(level1_pf,level2_pf),level3_pf)'

.end
