ugs_seq4 power-up bench

.param vdd=1.2 vddio=3.3
.param select_load=30f
.param max_step=20p

.include benches/step_period.inc

* The supplies ramp in 1 ns. A slower ramp lets the code clear before VDD reaches 90 %, which
* reads short.
.param ramp=1n ramp_at=1n
.param vdd_late={ramp_at+ramp+10*step_period}
.param stop={vdd_late+ramp+10*step_period}

* supplies of case a, iovdd and vdd together
Viovdd_a iovdd_a 0 PWL(0 0 {ramp_at} 0 {ramp_at+ramp} {vddio})
Vvdd_a vdd_a 0 PWL(0 0 {ramp_at} 0 {ramp_at+ramp} {vdd})

* supplies of case b, vdd ten periods after iovdd
Viovdd_b iovdd_b 0 PWL(0 0 {ramp_at} 0 {ramp_at+ramp} {vddio})
Vvdd_b vdd_b 0 PWL(0 0 {vdd_late} 0 {vdd_late+ramp} {vdd})

Viovss iovss 0 0
Vvss vss 0 0
Vc2p c2p 0 0

Xcase_a c2p s0_a s1_a s2_a s3_a s4_a iovdd_a iovss vdd_a vss ugs_seq4
Cs0_a s0_a 0 {select_load}
Cs1_a s1_a 0 {select_load}
Cs2_a s2_a 0 {select_load}
Cs3_a s3_a 0 {select_load}
Cs4_a s4_a 0 {select_load}

Xcase_b c2p s0_b s1_b s2_b s3_b s4_b iovdd_b iovss vdd_b vss ugs_seq4
Cs0_b s0_b 0 {select_load}
Cs1_b s1_b 0 {select_load}
Cs2_b s2_b 0 {select_load}
Cs3_b s3_b 0 {select_load}
Cs4_b s4_b 0 {select_load}

* selects high, judged against the corner's VDDIO throughout
Bhigh_a high_a 0 V=(v(s0_a) > vddio/2)+(v(s1_a) > vddio/2)+(v(s2_a) > vddio/2)+(v(s3_a) > vddio/2)+(v(s4_a) > vddio/2)
Bhigh_b high_b 0 V=(v(s0_b) > vddio/2)+(v(s1_b) > vddio/2)+(v(s2_b) > vddio/2)+(v(s3_b) > vddio/2)+(v(s4_b) > vddio/2)
Bcleared_a cleared_a 0 V=(v(s0_a) > vddio/2)*(v(high_a) < 1.5)
Bcleared_b cleared_b 0 V=(v(s0_b) > vddio/2)*(v(high_b) < 1.5)

.tran 10p {stop} 0 {max_step}

* VDD at 90 %
.meas tran vdd_up_a when v(vdd_a)={0.9*vdd} rise=1
.meas tran vdd_up_b when v(vdd_b)={0.9*vdd} rise=1

* s0 alone from its last rise to the end
.meas tran cleared_at_a when v(cleared_a)=0.5 rise=last
.meas tran cleared_at_b when v(cleared_b)=0.5 rise=last
.meas tran stays_a find v(cleared_a) at={stop-step_period/10}
.meas tran stays_b find v(cleared_b) at={stop-step_period/10}

* A code cleared before VDD reaches 90 % counts as none. A case that does not end with s0 alone
* divides its figure by zero, which fails it, and a failed crossing is summed at zero weight outside
* max() so that it fails the figure too.
.meas tran clear_a_steps param='(max(cleared_at_a-vdd_up_a, 0)+0*(cleared_at_a+vdd_up_a))/step_period/(stays_a > 0.5)'
.meas tran clear_b_steps param='(max(cleared_at_b-vdd_up_b, 0)+0*(cleared_at_b+vdd_up_b))/step_period/(stays_b > 0.5)'

* worse of the two cases
* ngspice's max() passes over a failed first argument, so both cases are also summed at zero weight.
.meas tran clear_steps param='max(clear_a_steps, clear_b_steps)+0*(clear_a_steps+clear_b_steps)'

* two or more selects high in either case
.meas tran overlap integ par('(v(high_a) > 1.5)+(v(high_b) > 1.5)') from=0 to={stop}
.meas tran overlap_ps param='overlap*1e12'

.end
