ugs_drv4 interlock bench

.param vdd=1.2 vddio=3.3 cload=5p
.param edge=100p overlap_start=5n overlap_stop=15n first_end=30n
.param idle=6n pair_high=10n
.param pair_start1={first_end+idle} pair_start2={pair_start1+pair_high+idle} stop={pair_start2+pair_high+idle}
.param step={vddio/4}

* The kit's dantenna stalls a transient at some maximum steps and not at others. 200 ps ran every
* ugs_drv4 bench at both corners in the step study.
.param max_step=200p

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

* s3 rises while s1 is still high, then s0 rises with s2 and later with s4, each pair from idle
Vs0 s0 0 PWL(0 0 {pair_start1} 0 {pair_start1+edge} {vddio} {pair_start1+pair_high} {vddio}
+ {pair_start1+pair_high+edge} 0 {pair_start2} 0 {pair_start2+edge} {vddio} {pair_start2+pair_high} {vddio}
+ {pair_start2+pair_high+edge} 0)
Vs1 s1 0 PWL(0 {vddio} {overlap_stop} {vddio} {overlap_stop+edge} 0)
Vs2 s2 0 PWL(0 0 {pair_start1} 0 {pair_start1+edge} {vddio} {pair_start1+pair_high} {vddio}
+ {pair_start1+pair_high+edge} 0)
Vs3 s3 0 PWL(0 0 {overlap_start} 0 {overlap_start+edge} {vddio} {first_end} {vddio} {first_end+edge} 0)
Vs4 s4 0 PWL(0 0 {pair_start2} 0 {pair_start2+edge} {vddio} {pair_start2+pair_high} {vddio}
+ {pair_start2+pair_high+edge} 0)

Xdut pad s0 s1 s2 s3 s4 t1 t2 t3 iovdd iovss vdd vss ugs_drv4
Cload pad 0 {cload}

* conducting switches
Bconducting conducting 0 V=(v(xdut.g0)-v(iovss) > threshold) + (v(xdut.g1)-v(t1) > threshold)
+ + (v(xdut.g2)-v(t2) > threshold) + (v(t3)-v(xdut.gb3) > threshold) + (v(iovdd)-v(xdut.gb4) > threshold)

.tran 10p {stop} 0 {max_step}

* both switches conducting
.meas tran overlap integ par('(v(xdut.g1)-v(t1) > threshold) * (v(t3)-v(xdut.gb3) > threshold)') from=0 to={first_end}
.meas tran overlap_ps param='overlap*1e12'

* switch 3 after s1 falls
.meas tran s1_fall when v(s1)={vddio/2} fall=1
.meas tran switch1_off when par('v(xdut.g1)-v(t1)')={threshold} fall=1
.meas tran switch3_on when par('v(t3)-v(xdut.gb3)')={threshold} rise=1
.meas tran s1_off_ns param='(switch1_off-s1_fall)*1e9'
.meas tran s3_after_ns param='(switch3_on-s1_fall)*1e9'
.meas tran order_ns param='s3_after_ns-s1_off_ns'

* two or more switches conducting in the pair cases
.meas tran together integ par('v(conducting) > 1.5') from={pair_start1} to={stop}
.meas tran together_ps param='together*1e12'

* switches conducting at the end of each pair's high time
* ngspice's min() passes over a failed first argument, so both counts are also summed at zero weight.
.meas tran granted_first find v(conducting) at={pair_start1+pair_high-edge}
.meas tran granted_second find v(conducting) at={pair_start2+pair_high-edge}
.meas tran granted param='min(granted_first,granted_second)+0*(granted_first+granted_second)'

.end
