* ugs_seq4 stand-in of ideal stages, delay lines and selects whose timing is set by parameters

.param step_delay=3n
.param rise_step1={step_delay} rise_step2={step_delay} rise_step3={step_delay}
.param fall_step2={step_delay} fall_step3={step_delay} fall_step4={step_delay}
.param rise_latency=1.4n fall_latency=1.4n
.param select_delay=100p gap=190p select_ohms=100
.param last_stage=4 stage1_held=0 loose_decode=0 swap=0
.param float_up=0 wake_high=0
.param glitch_select=-1 glitch_at=1 glitch_width=100p
.param stall_at=1

* Copies delayed by the rise and the fall delay are joined by min or max so that each edge keeps its own
* delay. A pulse shorter than the difference of the two delays is lost.
.subckt seq4_line input output params: rise=1n fall=1n
Ecopy copy 0 input 0 1
Trise copy 0 late_rise 0 z0=50 td={rise}
Rrise late_rise 0 50
Tfall copy 0 late_fall 0 z0=50 td={fall}
Rfall late_fall 0 50
Boutput output 0 V={rise >= fall} ? min(v(late_rise), v(late_fall)) : max(v(late_rise), v(late_fall))
.ends

* A logic node held at a level of iovdd through 1 ps of RC, so that .ic can force it at the start.
.subckt seq4_node logic node iovdd iovss
Bdrive drive 0 V=v(iovss)+v(logic)*(v(iovdd)-v(iovss))
Rdrive drive node 1k
Cnode node 0 1f
.ends

.subckt ugs_seq4 c2p s0 s1 s2 s3 s4 iovdd iovss vdd vss

* shifted c2p
* While vdd is below half its value, the shifter reads float_up. For wake_high after iovdd comes up,
* it reads high whatever c2p is.
Bread read 0 V=v(vdd)-v(vss) < 0.5*vdd ? float_up : (v(c2p)-v(vss) > (v(vdd)-v(vss))/2)
Bawake awake 0 V=v(iovdd)-v(iovss) > 0.5*vddio
Xwoke awake woke seq4_line rise={max(wake_high, 1p)} fall=1p
Bwanted wanted 0 V=max(v(read), (wake_high > 0)*v(awake)*(1-v(woke)))
Xshift wanted up seq4_line rise={rise_latency-select_delay-gap} fall={fall_latency-select_delay-gap}

* logic of the forced nets
Bmiddle middle 0 V=(v(iovdd)+v(iovss))/2
Bset1 set1 0 V=v(stage1) > v(middle)
Bset2 set2 0 V=v(stage2) > v(middle)
Bset3 set3 0 V=v(stage3) > v(middle)
Bset4 set4 0 V=v(stage4) > v(middle)
Bclear1 clear1 0 V=v(stage_b1) > v(middle)
Bclear2 clear2 0 V=v(stage_b2) > v(middle)
Bclear3 clear3 0 V=v(stage_b3) > v(middle)
Bclear4 clear4 0 V=v(stage_b4) > v(middle)
Bdone1 done1 0 V=v(delayed_b1) < v(middle)
Bdone2 done2 0 V=v(delayed2) > v(middle)
Bdone3 done3 0 V=v(delayed3) > v(middle)
Bdone4 done4 0 V=v(delayed4) > v(middle)

* stages, none above last_stage ever set, and stage 1 never clear with stage1_held
Bwant1 want1 0 V=max(max(v(up), v(done2)), stage1_held)
Bwant2 want2 0 V=max(min(v(up), v(done1)), v(done3))*(last_stage >= 2)
Bwant3 want3 0 V=max(min(v(up), v(done2)), v(done4))*(last_stage >= 3)
Bwant4 want4 0 V=min(v(up), v(done3))*(last_stage >= 4)
Bwant_b1 want_b1 0 V=1-v(want1)
Bwant_b2 want_b2 0 V=1-v(want2)
Bwant_b3 want_b3 0 V=1-v(want3)
Bwant_b4 want_b4 0 V=1-v(want4)
Xstage1 want1 stage1 iovdd iovss seq4_node
Xstage2 want2 stage2 iovdd iovss seq4_node
Xstage3 want3 stage3 iovdd iovss seq4_node
Xstage4 want4 stage4 iovdd iovss seq4_node
Xstage_b1 want_b1 stage_b1 iovdd iovss seq4_node
Xstage_b2 want_b2 stage_b2 iovdd iovss seq4_node
Xstage_b3 want_b3 stage_b3 iovdd iovss seq4_node
Xstage_b4 want_b4 stage_b4 iovdd iovss seq4_node

* step delays
Xline1 set1 late1 seq4_line rise={rise_step1} fall={step_delay}
Xline2 set2 late2 seq4_line rise={rise_step2} fall={fall_step2}
Xline3 set3 late3 seq4_line rise={rise_step3} fall={fall_step3}
Xline4 set4 late4 seq4_line rise={step_delay} fall={fall_step4}
Blate_b1 late_b1 0 V=1-v(late1)
Blate_b2 late_b2 0 V=1-v(late2)
Blate_b3 late_b3 0 V=1-v(late3)
Blate_b4 late_b4 0 V=1-v(late4)
Xdelayed_b1 late_b1 delayed_b1 iovdd iovss seq4_node
Xdelayed_b2 late_b2 delayed_b2 iovdd iovss seq4_node
Xdelayed_b3 late_b3 delayed_b3 iovdd iovss seq4_node
Xdelayed_b4 late_b4 delayed_b4 iovdd iovss seq4_node
Xdelayed1 late1 delayed1 iovdd iovss seq4_node
Xdelayed2 late2 delayed2 iovdd iovss seq4_node
Xdelayed3 late3 delayed3 iovdd iovss seq4_node
Xdelayed4 late4 delayed4 iovdd iovss seq4_node

* decode, or with loose_decode only the next stage up is looked at
Bpick0 pick0 0 V=(1-v(set1))*(loose_decode ? 1 : (1-v(set2))*(1-v(set3))*(1-v(set4)))
Bpick1 pick1 0 V=(1-v(clear1))*(1-v(set2))*(loose_decode ? 1 : (1-v(set3))*(1-v(set4)))
Bpick2 pick2 0 V=(1-v(clear2))*(1-v(set3))*(loose_decode ? 1 : 1-v(set4))
Bpick3 pick3 0 V=(1-v(clear3))*(1-v(set4))
Bpick4 pick4 0 V=1-v(clear4)

* selects, each rising gap after the one before it falls, s2 and s3 exchanged with swap
Xselect0 pick0 chosen0 seq4_line rise={select_delay+gap} fall={select_delay}
Xselect1 pick1 chosen1 seq4_line rise={select_delay+gap} fall={select_delay}
Xselect2 pick2 chosen2 seq4_line rise={select_delay+gap} fall={select_delay}
Xselect3 pick3 chosen3 seq4_line rise={select_delay+gap} fall={select_delay}
Xselect4 pick4 chosen4 seq4_line rise={select_delay+gap} fall={select_delay}
Bglitch glitch 0 V=(time >= glitch_at)*(time < glitch_at+glitch_width)
Bon0 switched0 0 V=max(v(chosen0), (glitch_select == 0)*v(glitch))
Bon1 switched1 0 V=max(v(chosen1), (glitch_select == 1)*v(glitch))
Bon2 switched2 0 V=max(swap ? v(chosen3) : v(chosen2), (glitch_select == 2)*v(glitch))
Bon3 switched3 0 V=max(swap ? v(chosen2) : v(chosen3), (glitch_select == 3)*v(glitch))
Bon4 switched4 0 V=max(v(chosen4), (glitch_select == 4)*v(glitch))
Ron0 switched0 on0 1k
Ron1 switched1 on1 1k
Ron2 switched2 on2 1k
Ron3 switched3 on3 1k
Ron4 switched4 on4 1k
Con0 on0 0 5f
Con1 on1 0 5f
Con2 on2 0 5f
Con3 on3 0 5f
Con4 on4 0 5f

* Each select follows its level through select_ohms. iovdd carries the current that charges a select
* toward its level, so that it pays for the load. The level moves over 5 ps, which keeps that current
* smooth enough to integrate.
Blevel0 level0 0 V=v(iovss)+v(on0)*(v(iovdd)-v(iovss))
Blevel1 level1 0 V=v(iovss)+v(on1)*(v(iovdd)-v(iovss))
Blevel2 level2 0 V=v(iovss)+v(on2)*(v(iovdd)-v(iovss))
Blevel3 level3 0 V=v(iovss)+v(on3)*(v(iovdd)-v(iovss))
Blevel4 level4 0 V=v(iovss)+v(on4)*(v(iovdd)-v(iovss))
Rs0 level0 s0 {select_ohms}
Rs1 level1 s1 {select_ohms}
Rs2 level2 s2 {select_ohms}
Rs3 level3 s3 {select_ohms}
Rs4 level4 s4 {select_ohms}
Bcharge0 iovdd iovss I=max(v(level0)-v(s0), 0)/select_ohms
Bcharge1 iovdd iovss I=max(v(level1)-v(s1), 0)/select_ohms
Bcharge2 iovdd iovss I=max(v(level2)-v(s2), 0)/select_ohms
Bcharge3 iovdd iovss I=max(v(level3)-v(s3), 0)/select_ohms
Bcharge4 iovdd iovss I=max(v(level4)-v(s4), 0)/select_ohms

* From stall_at on, stall has no solution, which stops the transient as a stalled one stops.
Rstall stall 0 1k
Bstall stall 0 I=(time >= stall_at)*(1e3*v(stall)*v(stall)+1)

.ends
