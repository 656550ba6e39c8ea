ugs_seq4 select order bench

.param vdd=1.2 vddio=3.3
.param edge=100p select_load=30f

* 20 ps places the select crossings within 1 ps of a run at 5 ps.
.param max_step=20p

.include benches/step_period.inc

* c2p high for seven periods, long enough for the sweep up and for the top stage's delay to settle
.param rise_at={step_period} high_time={7*step_period}
.param fall_at={rise_at+edge+high_time} stop={fall_at+edge+7*step_period}

* supplies
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* c2p is a behavioural source without breakpoints. As a PWL source, whose corners ngspice takes as
* breakpoints, it stopped the run at ss with "timestep too small" at a c2p corner in the reversal bench.
* pwl() goes on along its last segment past its last point, so the last level is held to twice the run.
Bc2p c2p 0 V=pwl(time, 0, 0, {rise_at}, 0, {rise_at+edge}, {vdd}, {fall_at}, {vdd}, {fall_at+edge}, 0, {2*stop}, 0)

Xdut c2p s0 s1 s2 s3 s4 iovdd iovss vdd vss ugs_seq4
Cs0 s0 0 {select_load}
Cs1 s1 0 {select_load}
Cs2 s2 0 {select_load}
Cs3 s3 0 {select_load}
Cs4 s4 0 {select_load}

* Energy is integrated in the circuit, 1 V a pJ, as the driver's energy bench does.
Bsupply 0 supply I=-v(iovdd)*i(Viovdd)-v(vdd)*i(Vvdd)
Csupply supply 0 1p
.ic v(supply)=0

.tran 10p {stop} 0 {max_step}

* c2p edges
.meas tran c2p_rise when v(c2p)={vdd/2} rise=1
.meas tran c2p_fall when v(c2p)={vdd/2} fall=1

* select rises, up and down
.meas tran s1_up when v(s1)={vddio/2} rise=1
.meas tran s2_up when v(s2)={vddio/2} rise=1
.meas tran s3_up when v(s3)={vddio/2} rise=1
.meas tran s4_up when v(s4)={vddio/2} rise=1
.meas tran s3_down when v(s3)={vddio/2} rise=2
.meas tran s2_down when v(s2)={vddio/2} rise=2
.meas tran s1_down when v(s1)={vddio/2} rise=2
.meas tran s0_down when v(s0)={vddio/2} rise=1

* A select that rises once more than it should moves its last rise off the one counted above.
.meas tran s0_last when v(s0)={vddio/2} rise=last
.meas tran s1_last when v(s1)={vddio/2} rise=last
.meas tran s2_last when v(s2)={vddio/2} rise=last
.meas tran s3_last when v(s3)={vddio/2} rise=last
.meas tran s4_last when v(s4)={vddio/2} rise=last
.meas tran rises_counted param='(s0_last == s0_down)*(s1_last == s1_down)*(s2_last == s2_down)*(s3_last == s3_down)*(s4_last == s4_up)'

* order of the rises between the c2p edges
.meas tran rises_in_order param='(s1_up > c2p_rise)*(s2_up > s1_up)*(s3_up > s2_up)*(s4_up > s3_up)*(c2p_fall > s4_up)*(s3_down > c2p_fall)*(s2_down > s3_down)*(s1_down > s2_down)*(s0_down > s1_down)'
.meas tran in_order param='rises_in_order*rises_counted'

* two or more selects high
.meas tran overlap integ par('(v(s0) > vddio/2)+(v(s1) > vddio/2)+(v(s2) > vddio/2)+(v(s3) > vddio/2)+(v(s4) > vddio/2) > 1.5') from=0 to={stop}
.meas tran overlap_ps param='overlap*1e12'

* step delays
.meas tran step1_ns param='(s2_up-s1_up)*1e9'
.meas tran step2_ns param='(s3_up-s2_up)*1e9'
.meas tran step3_ns param='(s4_up-s3_up)*1e9'
.meas tran step4_ns param='(s2_down-s3_down)*1e9'
.meas tran step5_ns param='(s1_down-s2_down)*1e9'
.meas tran step6_ns param='(s0_down-s1_down)*1e9'

* shortest and longest step
* ngspice's min() and max() pass over a failed first argument, so every step is also summed at zero
* weight outside them. A step whose measure fails then fails the figure instead of dropping out.
.meas tran total_ns param='step1_ns+step2_ns+step3_ns+step4_ns+step5_ns+step6_ns'
.meas tran min_step_ns param='min(min(min(step1_ns,step2_ns),min(step3_ns,step4_ns)),min(step5_ns,step6_ns))+0*total_ns'
.meas tran max_step_ns param='max(max(max(step1_ns,step2_ns),max(step3_ns,step4_ns)),max(step5_ns,step6_ns))+0*total_ns'
.meas tran period_ns param='step_period*1e9'
.meas tran min_step_ratio param='min_step_ns/period_ns'
.meas tran max_step_ratio param='max_step_ns/period_ns'

* latencies from c2p
.meas tran rise_latency_ns param='(s1_up-c2p_rise)*1e9'
.meas tran fall_latency_ns param='(s3_down-c2p_fall)*1e9'

* energy of the sweep up and down
.meas tran supply_start find v(supply) at={rise_at}
.meas tran supply_end find v(supply) at={stop-edge}
.meas tran energy_pj param='supply_end-supply_start'

.end
