ugs_drv4 full-rail steps of switches 4 and 0

.param vdd=1.2 vddio=3.3 cload=5p
.param edge=100p
.param step={vddio/4}

* The kit's dantenna stalls a transient at some maximum steps and not at others. 200 ps ran every
* ugs_drv4 bench at both corners in the step study.
.param max_step=200p

* The first c2p pulse from tanks at 0 V leaves the pad at iovss until switch 4 closes, so the rise
* through switch 4 and the fall through switch 0 are each held for a long half period.
.param start=5n half=20n
.param rise={start} fall={start+half} stop={start+2*half}

* A switch counts as conducting from a gate-source voltage of 0.3 V, as in the dead-time bench.
.param threshold=0.3

* supplies and levels
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vt1 t1 0 {step}
Vt2 t2 0 {2*step}
Vt3 t3 0 {3*step}

* s0 hands over to s4 and back at the same instants
Vs0 s0 0 PWL(0 {vddio} {rise} {vddio} {rise+edge} 0 {fall} 0 {fall+edge} {vddio})
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 PWL(0 0 {rise} 0 {rise+edge} {vddio} {fall} {vddio} {fall+edge} 0)

Xdut pad s0 s1 s2 s3 s4 t1 t2 t3 iovdd iovss vdd vss ugs_drv4
Cload pad 0 {cload}

.tran 10p {stop} 0 {max_step}

* rise through switch 4
.meas tran rise_off when par('v(xdut.g0)-v(iovss)')={threshold} fall=1 td={rise}
.meas tran rise_on when par('v(iovdd)-v(xdut.gb4)')={threshold} rise=1 td={rise}
.meas tran rise_top when v(pad)={0.95*vddio} rise=1 td={rise}
.meas tran rise_dead_ps param='(rise_on-rise_off)*1e12'
.meas tran rise_settle_ns param='(rise_top-rise_on)*1e9'

* fall through switch 0
.meas tran fall_off when par('v(iovdd)-v(xdut.gb4)')={threshold} fall=1 td={fall}
.meas tran fall_on when par('v(xdut.g0)-v(iovss)')={threshold} rise=1 td={fall}
.meas tran fall_bottom when v(pad)={0.05*vddio} fall=1 td={fall}
.meas tran fall_dead_ps param='(fall_on-fall_off)*1e12'
.meas tran fall_settle_ns param='(fall_bottom-fall_on)*1e9'

.end
