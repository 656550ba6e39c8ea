* ugs_drv4 stand-in of ideal switches whose gates follow the selects after set delays

.param on_delay0=300p on_delay1=300p on_delay2=300p on_delay3=300p on_delay4=300p
.param off_delay0=100p off_delay1=100p off_delay2=100p off_delay3=100p off_delay4=100p
.param release=300p
.param ron=330
.param offset=0 offset_from=0 offset_to=0
.param stall_at=1

* A state swings from 0 to 1 within 1 % of the select's swing around its middle, so a gate crosses any
* threshold within 1 ps of the delayed select's midpoint. Copies delayed by the on and the off delay are
* joined by min or max so that each edge keeps its own delay.
.subckt ideal_state select iovdd iovss state params: on_delay=300p off_delay=100p
Ecopy copy 0 select iovss 1
Ton copy 0 late_on 0 z0=50 td={on_delay}
Ron late_on 0 50
Toff copy 0 late_off 0 z0=50 td={off_delay}
Roff late_off 0 50
Bon sharp_on 0 V=min(max((v(late_on)/(v(iovdd)-v(iovss))-0.5)/0.01+0.5, 0), 1)
Boff sharp_off 0 V=min(max((v(late_off)/(v(iovdd)-v(iovss))-0.5)/0.01+0.5, 0), 1)
Bstate state 0 V={on_delay >= off_delay} ? min(v(sharp_on), v(sharp_off)) : max(v(sharp_on), v(sharp_off))
.ends

.subckt ugs_drv4 pad s0 s1 s2 s3 s4 t1 t2 t3 iovdd iovss vdd vss

* gate timing
Xstate0 s0 iovdd iovss state0 ideal_state on_delay={on_delay0} off_delay={off_delay0}
Xstate1 s1 iovdd iovss state1 ideal_state on_delay={on_delay1} off_delay={off_delay1}
Xstate2 s2 iovdd iovss state2 ideal_state on_delay={on_delay2} off_delay={off_delay2}
Xstate3 s3 iovdd iovss wanted3 ideal_state on_delay={on_delay3} off_delay={off_delay3}
Xstate4 s4 iovdd iovss state4 ideal_state on_delay={on_delay4} off_delay={off_delay4}

* Switch 3 waits until s1 has been low for the release time, and nothing else is interlocked.
Xlock s1 iovdd iovss lock ideal_state on_delay={release} off_delay={release}
Bstate3 state3 0 V=min(v(wanted3), 1-v(lock))

* gates
Bg0 g0 0 V=v(iovss)+v(state0)*(v(iovdd)-v(iovss))
Bg1 g1 0 V=v(iovss)+v(state1)*(v(iovdd)-v(iovss))
Bg2 g2 0 V=v(iovss)+v(state2)*(v(iovdd)-v(iovss))
Bgb3 gb3 0 V=v(iovdd)-v(state3)*(v(iovdd)-v(iovss))
Bgb4 gb4 0 V=v(iovdd)-v(state4)*(v(iovdd)-v(iovss))

* switches
Bswitch0 common iovss I=v(state0)*(v(common)-v(iovss))/ron
Bswitch1 common t1 I=v(state1)*(v(common)-v(t1))/ron
Bswitch2 common t2 I=v(state2)*(v(common)-v(t2))/ron
Bswitch3 common t3 I=v(state3)*(v(common)-v(t3))/ron
Bswitch4 common iovdd I=v(state4)*(v(common)-v(iovdd))/ron

* pad, off its level by offset steps inside the window
Boffset pad common V=offset*(v(iovdd)-v(iovss))/4*(time >= offset_from)*(time < offset_to)

* From stall_at on, stall has no solution, which stops the transient as a stalled one stops.
Rstall stall 0 1k
Bstall stall 0 I=(time >= stall_at)*(1e3*v(stall)*v(stall)+1)

.ends
