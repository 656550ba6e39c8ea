* ugs_drv4 stand-in of ideal switches whose gates follow the selects after set delays

.param on_delay0=300p on_delay1=300p on_delay2=300p on_delay3=300p on_delay4=300p
.param off_delay0=100p off_delay1=100p off_delay2=100p off_delay3=100p off_delay4=100p
.param release=300p
.param ron=330 ron0={ron} ron1={ron} ron2={ron} ron3={ron} ron4={ron}
.param offset=0 offset_from=0 offset_to=0
.param stall_at=1
.param exclusive=0
.param supply_current=0 supply_width=500p
.param kick_charge=0 kick_at=1 kick_width=100p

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
Xstate1 s1 iovdd iovss wanted1 ideal_state on_delay={on_delay1} off_delay={off_delay1}
Xstate2 s2 iovdd iovss wanted2 ideal_state on_delay={on_delay2} off_delay={off_delay2}
Xstate3 s3 iovdd iovss wanted3 ideal_state on_delay={on_delay3} off_delay={off_delay3}
Xstate4 s4 iovdd iovss wanted4 ideal_state on_delay={on_delay4} off_delay={off_delay4}

* Switch 3 waits until s1 has been low for the release time. With exclusive=1, every select also
* holds the switches above its own off while it is high and for the release time after it falls.
Xlock s1 iovdd iovss lock ideal_state on_delay={release} off_delay={release}
Bnow0 now0 0 V=min(max(((v(s0)-v(iovss))/(v(iovdd)-v(iovss))-0.5)/0.01+0.5, 0), 1)
Bnow1 now1 0 V=min(max(((v(s1)-v(iovss))/(v(iovdd)-v(iovss))-0.5)/0.01+0.5, 0), 1)
Bnow2 now2 0 V=min(max(((v(s2)-v(iovss))/(v(iovdd)-v(iovss))-0.5)/0.01+0.5, 0), 1)
Bnow3 now3 0 V=min(max(((v(s3)-v(iovss))/(v(iovdd)-v(iovss))-0.5)/0.01+0.5, 0), 1)
Tlate0 now0 0 late0 0 z0=50 td={release}
Tlate1 now1 0 late1 0 z0=50 td={release}
Tlate2 now2 0 late2 0 z0=50 td={release}
Tlate3 now3 0 late3 0 z0=50 td={release}
Rlate0 late0 0 50
Rlate1 late1 0 50
Rlate2 late2 0 50
Rlate3 late3 0 50
Bbelow1 below1 0 V=exclusive*max(v(now0), v(late0))
Bbelow2 below2 0 V=max(v(below1), exclusive*max(v(now1), v(late1)))
Bbelow3 below3 0 V=max(v(below2), exclusive*max(v(now2), v(late2)))
Bbelow4 below4 0 V=max(v(below3), exclusive*max(v(now3), v(late3)))
Bstate1 state1 0 V=min(v(wanted1), 1-v(below1))
Bstate2 state2 0 V=min(v(wanted2), 1-v(below2))
Bstate3 state3 0 V=min(min(v(wanted3), 1-v(lock)), 1-v(below3))
Bstate4 state4 0 V=min(v(wanted4), 1-v(below4))

* gates
Bg0 g0 0 V=v(iovss)+v(state0)*(v(iovdd)-v(iovss))
Bg1 g1 0 V=v(iovss)+v(state1)*(v(iovdd)-v(iovss))
Bg2 g2 0 V=v(iovss)+v(state2)*(v(iovdd)-v(iovss))
Bgb3 gb3 0 V=v(iovdd)-v(state3)*(v(iovdd)-v(iovss))
Bgb4 gb4 0 V=v(iovdd)-v(state4)*(v(iovdd)-v(iovss))

* switches
Bswitch0 common iovss I=v(state0)*(v(common)-v(iovss))/ron0
Bswitch1 common t1 I=v(state1)*(v(common)-v(t1))/ron1
Bswitch2 common t2 I=v(state2)*(v(common)-v(t2))/ron2
Bswitch3 common t3 I=v(state3)*(v(common)-v(t3))/ron3
Bswitch4 common iovdd I=v(state4)*(v(common)-v(iovdd))/ron4

* iovdd current of supply_current for supply_width from each switch's turn-on
Tspent0 state0 0 spent0 0 z0=50 td={supply_width}
Tspent1 wanted1 0 spent1 0 z0=50 td={supply_width}
Tspent2 wanted2 0 spent2 0 z0=50 td={supply_width}
Tspent3 wanted3 0 spent3 0 z0=50 td={supply_width}
Tspent4 wanted4 0 spent4 0 z0=50 td={supply_width}
Rspent0 spent0 0 50
Rspent1 spent1 0 50
Rspent2 spent2 0 50
Rspent3 spent3 0 50
Rspent4 spent4 0 50
Bsupply iovdd iovss I=supply_current*(max(v(state0)-v(spent0), 0) + max(v(wanted1)-v(spent1), 0)
+ + max(v(wanted2)-v(spent2), 0) + max(v(wanted3)-v(spent3), 0) + max(v(wanted4)-v(spent4), 0))

* charge of kick_charge into the pad, as a triangle of kick_width from kick_at
Ikick iovss pad PWL(0 0 {kick_at} 0 {kick_at+kick_width/2} {2*kick_charge/kick_width} {kick_at+kick_width} 0)

* pad, off its level by offset steps inside the window
Boffset pad common V=offset*(v(iovdd)-v(iovss))/4*(time >= offset_from)*(time < offset_to)

* From stall_at on, stall has no solution, which stops the transient as a stalled one stops.
Rstall stall 0 1k
Bstall stall 0 I=(time >= stall_at)*(1e3*v(stall)*v(stall)+1)

.ends
