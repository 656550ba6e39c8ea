ugs_drv4 level bench

.param vdd=1.2 vddio=3.3 cload=5p
.param hold=20n edge=100p
.param step={vddio/4}

* The kit's dantenna stalls a transient at some maximum steps and not at others. 200 ps ran every
* ugs_drv4 bench at both corners in the step study.
.param max_step=200p

* supplies and levels
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vt1 t1 0 {step}
Vt2 t2 0 {2*step}
Vt3 t3 0 {3*step}

* selects up s0 to s4 and down to s0, one hold each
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

.tran 10p {9*hold} 0 {max_step}

* pad at the end of each hold
.meas tran pad1 find v(pad) at={1*hold-edge}
.meas tran pad2 find v(pad) at={2*hold-edge}
.meas tran pad3 find v(pad) at={3*hold-edge}
.meas tran pad4 find v(pad) at={4*hold-edge}
.meas tran pad5 find v(pad) at={5*hold-edge}
.meas tran pad6 find v(pad) at={6*hold-edge}
.meas tran pad7 find v(pad) at={7*hold-edge}
.meas tran pad8 find v(pad) at={8*hold-edge}
.meas tran pad9 find v(pad) at={9*hold-edge}

* error against the selected level, in steps
.meas tran error1 param='abs(pad1-0*step)/step'
.meas tran error2 param='abs(pad2-1*step)/step'
.meas tran error3 param='abs(pad3-2*step)/step'
.meas tran error4 param='abs(pad4-3*step)/step'
.meas tran error5 param='abs(pad5-4*step)/step'
.meas tran error6 param='abs(pad6-3*step)/step'
.meas tran error7 param='abs(pad7-2*step)/step'
.meas tran error8 param='abs(pad8-1*step)/step'
.meas tran error9 param='abs(pad9-0*step)/step'
.meas tran max_error param='max(max(max(error1,error2),max(error3,error4)),max(max(error5,error6),max(max(error7,error8),error9)))'

.end
