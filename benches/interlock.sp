ugs_drv4 interlock bench

.param vdd=1.2 vddio=3.3 cload=5p
.param edge=100p overlap_start=5n overlap_stop=15n stop=30n
.param step={vddio/4}

* Keep the maximum step at 500 ps. The kit's pad diodes stall the transient with 50 ps and less at ss, so 100 ps runs with little margin.
.param max_step=500p

* A switch counts as conducting from a gate-source voltage of 0.3 V, well below the hv threshold, so any overlap is caught early.
.param threshold=0.3

* supplies and levels
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vt1 t1 0 {step}
Vt2 t2 0 {2*step}
Vt3 t3 0 {3*step}

* s3 rises while s1 is still high
Vs0 s0 0 0
Vs1 s1 0 PWL(0 {vddio} {overlap_stop} {vddio} {overlap_stop+edge} 0)
Vs2 s2 0 0
Vs3 s3 0 PWL(0 0 {overlap_start} 0 {overlap_start+edge} {vddio})
Vs4 s4 0 0

Xdut pad s0 s1 s2 s3 s4 t1 t2 t3 iovdd iovss vdd vss ugs_drv4
Cload pad 0 {cload}

.tran 10p {stop} 0 {max_step}

* both switches conducting
.meas tran overlap integ par('(v(xdut.g1)-v(t1) > threshold) * (v(t3)-v(xdut.gb3) > threshold)') from=0 to={stop}
.meas tran overlap_ps param='overlap*1e12'

* switch 3 after s1 falls
.meas tran s1_fall when v(s1)={vddio/2} fall=1
.meas tran switch1_off when par('v(xdut.g1)-v(t1)')={threshold} fall=1
.meas tran switch3_on when par('v(t3)-v(xdut.gb3)')={threshold} rise=1
.meas tran s1_off_ns param='(switch1_off-s1_fall)*1e9'
.meas tran s3_after_ns param='(switch3_on-s1_fall)*1e9'
.meas tran order_ns param='s3_after_ns-s1_off_ns'

.end
