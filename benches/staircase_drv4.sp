ugs_drv4 staircase bench

.param vdd=1.2 vddio=3.3 cload=5p
.param edge=100p
.param step={vddio/4}

* The kit's dantenna stalls a transient at some maximum steps and not at others. 200 ps ran every
* ugs_drv4 bench at both corners in the step study.
.param max_step=200p

* The selects change at the shortest step that the sequencer allows at each corner.
.include benches/step_period.inc
.param hold={shortest_step}

* Each level is a tank of ctank on iovss, as ugs_out4 holds it, started at the level that the charge-sharing
* model gives after a fall with the pad at iovss.
.param ctank=15p
.param ratio={ctank/cload}

* A switch counts as conducting from a gate-source voltage of 0.3 V, well below the hv threshold.
.param threshold=0.3

* supplies and tanks
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ct1 t1 iovss {ctank}
Ct2 t2 iovss {ctank}
Ct3 t3 iovss {ctank}
.ic v(t1)={(ratio+1)/(4*ratio+1)*vddio} v(t2)={(2*ratio+1)/(4*ratio+1)*vddio} v(t3)={(3*ratio+1)/(4*ratio+1)*vddio}

* selects up s0 to s4 and down to s0 every eight holds, each replaced by the next at the same instant
Vs0 s0 0 PULSE({vddio} 0 {hold} {edge} {edge} {7*hold-edge} {8*hold})
Vs1up s1 s1down PULSE(0 {vddio} {1*hold} {edge} {edge} {hold-edge} {8*hold})
Vs1down s1down 0 PULSE(0 {vddio} {7*hold} {edge} {edge} {hold-edge} {8*hold})
Vs2up s2 s2down PULSE(0 {vddio} {2*hold} {edge} {edge} {hold-edge} {8*hold})
Vs2down s2down 0 PULSE(0 {vddio} {6*hold} {edge} {edge} {hold-edge} {8*hold})
Vs3up s3 s3down PULSE(0 {vddio} {3*hold} {edge} {edge} {hold-edge} {8*hold})
Vs3down s3down 0 PULSE(0 {vddio} {5*hold} {edge} {edge} {hold-edge} {8*hold})
Vs4 s4 0 PULSE(0 {vddio} {4*hold} {edge} {edge} {hold-edge} {8*hold})

Xdut pad s0 s1 s2 s3 s4 t1 t2 t3 iovdd iovss vdd vss ugs_drv4
Cload pad 0 {cload}

* gate-source voltage of each switch at its level, and the pad's gap to each level
Bvgs0 vgs0 0 V=v(xdut.g0)-v(iovss)
Bvgs1 vgs1 0 V=v(xdut.g1)-v(t1)
Bvgs2 vgs2 0 V=v(xdut.g2)-v(t2)
Bvgs3 vgs3 0 V=v(t3)-v(xdut.gb3)
Bvgs4 vgs4 0 V=v(iovdd)-v(xdut.gb4)
Bgap0 gap0 0 V=v(pad)-v(iovss)
Bgap1 gap1 0 V=v(pad)-v(t1)
Bgap2 gap2 0 V=v(pad)-v(t2)
Bgap3 gap3 0 V=v(pad)-v(t3)
Bgap4 gap4 0 V=v(pad)-v(iovdd)

* conducting switches, and the pad pushed 100 V out of reach of the max and min while one conducts
Bconducting conducting 0 V=(v(vgs0) > threshold) + (v(vgs1) > threshold) + (v(vgs2) > threshold)
+ + (v(vgs3) > threshold) + (v(vgs4) > threshold)
Bhigh pad_high 0 V=v(pad)-100*(v(conducting) > 0.5)
Blow pad_low 0 V=v(pad)+100*(v(conducting) > 0.5)

* Transitions 1 to 8 warm the tanks and the pad up. Steps 9 to 24 are the two measured cycles, and
* transition 25 ends the last of them.
.tran 10p {26*hold} 0 {max_step}

* Each transition is timed as in the dead time bench. The pad and its gap to the outgoing switch's level are
* read where that switch stops conducting, and the pad's highest and lowest values while no switch conducts
* are read up to the next transition.

* s0 to s1
.meas tran off9 when v(vgs0)={threshold} fall=1 td={9*hold}
.meas tran pad9 find v(pad) when v(vgs0)={threshold} fall=1 td={9*hold}
.meas tran gap9 find v(gap0) when v(vgs0)={threshold} fall=1 td={9*hold}
.meas tran on9 when v(vgs1)={threshold} rise=1 td={9*hold}
.meas tran high9 max v(pad_high) from={9*hold} to={10*hold}
.meas tran low9 min v(pad_low) from={9*hold} to={10*hold}

* s1 to s2
.meas tran off10 when v(vgs1)={threshold} fall=1 td={10*hold}
.meas tran pad10 find v(pad) when v(vgs1)={threshold} fall=1 td={10*hold}
.meas tran gap10 find v(gap1) when v(vgs1)={threshold} fall=1 td={10*hold}
.meas tran on10 when v(vgs2)={threshold} rise=1 td={10*hold}
.meas tran high10 max v(pad_high) from={10*hold} to={11*hold}
.meas tran low10 min v(pad_low) from={10*hold} to={11*hold}

* s2 to s3
.meas tran off11 when v(vgs2)={threshold} fall=1 td={11*hold}
.meas tran pad11 find v(pad) when v(vgs2)={threshold} fall=1 td={11*hold}
.meas tran gap11 find v(gap2) when v(vgs2)={threshold} fall=1 td={11*hold}
.meas tran on11 when v(vgs3)={threshold} rise=1 td={11*hold}
.meas tran high11 max v(pad_high) from={11*hold} to={12*hold}
.meas tran low11 min v(pad_low) from={11*hold} to={12*hold}

* s3 to s4
.meas tran off12 when v(vgs3)={threshold} fall=1 td={12*hold}
.meas tran pad12 find v(pad) when v(vgs3)={threshold} fall=1 td={12*hold}
.meas tran gap12 find v(gap3) when v(vgs3)={threshold} fall=1 td={12*hold}
.meas tran on12 when v(vgs4)={threshold} rise=1 td={12*hold}
.meas tran high12 max v(pad_high) from={12*hold} to={13*hold}
.meas tran low12 min v(pad_low) from={12*hold} to={13*hold}

* s4 to s3
.meas tran off13 when v(vgs4)={threshold} fall=1 td={13*hold}
.meas tran pad13 find v(pad) when v(vgs4)={threshold} fall=1 td={13*hold}
.meas tran gap13 find v(gap4) when v(vgs4)={threshold} fall=1 td={13*hold}
.meas tran on13 when v(vgs3)={threshold} rise=1 td={13*hold}
.meas tran high13 max v(pad_high) from={13*hold} to={14*hold}
.meas tran low13 min v(pad_low) from={13*hold} to={14*hold}

* s3 to s2
.meas tran off14 when v(vgs3)={threshold} fall=1 td={14*hold}
.meas tran pad14 find v(pad) when v(vgs3)={threshold} fall=1 td={14*hold}
.meas tran gap14 find v(gap3) when v(vgs3)={threshold} fall=1 td={14*hold}
.meas tran on14 when v(vgs2)={threshold} rise=1 td={14*hold}
.meas tran high14 max v(pad_high) from={14*hold} to={15*hold}
.meas tran low14 min v(pad_low) from={14*hold} to={15*hold}

* s2 to s1
.meas tran off15 when v(vgs2)={threshold} fall=1 td={15*hold}
.meas tran pad15 find v(pad) when v(vgs2)={threshold} fall=1 td={15*hold}
.meas tran gap15 find v(gap2) when v(vgs2)={threshold} fall=1 td={15*hold}
.meas tran on15 when v(vgs1)={threshold} rise=1 td={15*hold}
.meas tran high15 max v(pad_high) from={15*hold} to={16*hold}
.meas tran low15 min v(pad_low) from={15*hold} to={16*hold}

* s1 to s0
.meas tran off16 when v(vgs1)={threshold} fall=1 td={16*hold}
.meas tran pad16 find v(pad) when v(vgs1)={threshold} fall=1 td={16*hold}
.meas tran gap16 find v(gap1) when v(vgs1)={threshold} fall=1 td={16*hold}
.meas tran on16 when v(vgs0)={threshold} rise=1 td={16*hold}
.meas tran high16 max v(pad_high) from={16*hold} to={17*hold}
.meas tran low16 min v(pad_low) from={16*hold} to={17*hold}

* s0 to s1
.meas tran off17 when v(vgs0)={threshold} fall=1 td={17*hold}
.meas tran pad17 find v(pad) when v(vgs0)={threshold} fall=1 td={17*hold}
.meas tran gap17 find v(gap0) when v(vgs0)={threshold} fall=1 td={17*hold}
.meas tran on17 when v(vgs1)={threshold} rise=1 td={17*hold}
.meas tran high17 max v(pad_high) from={17*hold} to={18*hold}
.meas tran low17 min v(pad_low) from={17*hold} to={18*hold}

* s1 to s2
.meas tran off18 when v(vgs1)={threshold} fall=1 td={18*hold}
.meas tran pad18 find v(pad) when v(vgs1)={threshold} fall=1 td={18*hold}
.meas tran gap18 find v(gap1) when v(vgs1)={threshold} fall=1 td={18*hold}
.meas tran on18 when v(vgs2)={threshold} rise=1 td={18*hold}
.meas tran high18 max v(pad_high) from={18*hold} to={19*hold}
.meas tran low18 min v(pad_low) from={18*hold} to={19*hold}

* s2 to s3
.meas tran off19 when v(vgs2)={threshold} fall=1 td={19*hold}
.meas tran pad19 find v(pad) when v(vgs2)={threshold} fall=1 td={19*hold}
.meas tran gap19 find v(gap2) when v(vgs2)={threshold} fall=1 td={19*hold}
.meas tran on19 when v(vgs3)={threshold} rise=1 td={19*hold}
.meas tran high19 max v(pad_high) from={19*hold} to={20*hold}
.meas tran low19 min v(pad_low) from={19*hold} to={20*hold}

* s3 to s4
.meas tran off20 when v(vgs3)={threshold} fall=1 td={20*hold}
.meas tran pad20 find v(pad) when v(vgs3)={threshold} fall=1 td={20*hold}
.meas tran gap20 find v(gap3) when v(vgs3)={threshold} fall=1 td={20*hold}
.meas tran on20 when v(vgs4)={threshold} rise=1 td={20*hold}
.meas tran high20 max v(pad_high) from={20*hold} to={21*hold}
.meas tran low20 min v(pad_low) from={20*hold} to={21*hold}

* s4 to s3
.meas tran off21 when v(vgs4)={threshold} fall=1 td={21*hold}
.meas tran pad21 find v(pad) when v(vgs4)={threshold} fall=1 td={21*hold}
.meas tran gap21 find v(gap4) when v(vgs4)={threshold} fall=1 td={21*hold}
.meas tran on21 when v(vgs3)={threshold} rise=1 td={21*hold}
.meas tran high21 max v(pad_high) from={21*hold} to={22*hold}
.meas tran low21 min v(pad_low) from={21*hold} to={22*hold}

* s3 to s2
.meas tran off22 when v(vgs3)={threshold} fall=1 td={22*hold}
.meas tran pad22 find v(pad) when v(vgs3)={threshold} fall=1 td={22*hold}
.meas tran gap22 find v(gap3) when v(vgs3)={threshold} fall=1 td={22*hold}
.meas tran on22 when v(vgs2)={threshold} rise=1 td={22*hold}
.meas tran high22 max v(pad_high) from={22*hold} to={23*hold}
.meas tran low22 min v(pad_low) from={22*hold} to={23*hold}

* s2 to s1
.meas tran off23 when v(vgs2)={threshold} fall=1 td={23*hold}
.meas tran pad23 find v(pad) when v(vgs2)={threshold} fall=1 td={23*hold}
.meas tran gap23 find v(gap2) when v(vgs2)={threshold} fall=1 td={23*hold}
.meas tran on23 when v(vgs1)={threshold} rise=1 td={23*hold}
.meas tran high23 max v(pad_high) from={23*hold} to={24*hold}
.meas tran low23 min v(pad_low) from={23*hold} to={24*hold}

* s1 to s0
.meas tran off24 when v(vgs1)={threshold} fall=1 td={24*hold}
.meas tran pad24 find v(pad) when v(vgs1)={threshold} fall=1 td={24*hold}
.meas tran gap24 find v(gap1) when v(vgs1)={threshold} fall=1 td={24*hold}
.meas tran on24 when v(vgs0)={threshold} rise=1 td={24*hold}
.meas tran high24 max v(pad_high) from={24*hold} to={25*hold}
.meas tran low24 min v(pad_low) from={24*hold} to={25*hold}

* s0 to s1
.meas tran off25 when v(vgs0)={threshold} fall=1 td={25*hold}
.meas tran pad25 find v(pad) when v(vgs0)={threshold} fall=1 td={25*hold}
.meas tran gap25 find v(gap0) when v(vgs0)={threshold} fall=1 td={25*hold}

* dead time of each transition
.meas tran dead9_ps param='(on9-off9)*1e12'
.meas tran dead10_ps param='(on10-off10)*1e12'
.meas tran dead11_ps param='(on11-off11)*1e12'
.meas tran dead12_ps param='(on12-off12)*1e12'
.meas tran dead13_ps param='(on13-off13)*1e12'
.meas tran dead14_ps param='(on14-off14)*1e12'
.meas tran dead15_ps param='(on15-off15)*1e12'
.meas tran dead16_ps param='(on16-off16)*1e12'
.meas tran dead17_ps param='(on17-off17)*1e12'
.meas tran dead18_ps param='(on18-off18)*1e12'
.meas tran dead19_ps param='(on19-off19)*1e12'
.meas tran dead20_ps param='(on20-off20)*1e12'
.meas tran dead21_ps param='(on21-off21)*1e12'
.meas tran dead22_ps param='(on22-off22)*1e12'
.meas tran dead23_ps param='(on23-off23)*1e12'
.meas tran dead24_ps param='(on24-off24)*1e12'

* miss of each step against its level's own voltage as its switch stops conducting
.meas tran miss9 param='abs(gap10)/step'
.meas tran miss10 param='abs(gap11)/step'
.meas tran miss11 param='abs(gap12)/step'
.meas tran miss12 param='abs(gap13)/step'
.meas tran miss13 param='abs(gap14)/step'
.meas tran miss14 param='abs(gap15)/step'
.meas tran miss15 param='abs(gap16)/step'
.meas tran miss16 param='abs(gap17)/step'
.meas tran miss17 param='abs(gap18)/step'
.meas tran miss18 param='abs(gap19)/step'
.meas tran miss19 param='abs(gap20)/step'
.meas tran miss20 param='abs(gap21)/step'
.meas tran miss21 param='abs(gap22)/step'
.meas tran miss22 param='abs(gap23)/step'
.meas tran miss23 param='abs(gap24)/step'
.meas tran miss24 param='abs(gap25)/step'

* move of the floating pad after each transition
* The move is read at the run's own time points, so it follows the maximum step. A switch that
* conducts again within the same hold is measured from the first stop after the transition.
.meas tran float9 param='max(max(high9-pad9,pad9-low9),0)/step+0*pad9'
.meas tran float10 param='max(max(high10-pad10,pad10-low10),0)/step+0*pad10'
.meas tran float11 param='max(max(high11-pad11,pad11-low11),0)/step+0*pad11'
.meas tran float12 param='max(max(high12-pad12,pad12-low12),0)/step+0*pad12'
.meas tran float13 param='max(max(high13-pad13,pad13-low13),0)/step+0*pad13'
.meas tran float14 param='max(max(high14-pad14,pad14-low14),0)/step+0*pad14'
.meas tran float15 param='max(max(high15-pad15,pad15-low15),0)/step+0*pad15'
.meas tran float16 param='max(max(high16-pad16,pad16-low16),0)/step+0*pad16'
.meas tran float17 param='max(max(high17-pad17,pad17-low17),0)/step+0*pad17'
.meas tran float18 param='max(max(high18-pad18,pad18-low18),0)/step+0*pad18'
.meas tran float19 param='max(max(high19-pad19,pad19-low19),0)/step+0*pad19'
.meas tran float20 param='max(max(high20-pad20,pad20-low20),0)/step+0*pad20'
.meas tran float21 param='max(max(high21-pad21,pad21-low21),0)/step+0*pad21'
.meas tran float22 param='max(max(high22-pad22,pad22-low22),0)/step+0*pad22'
.meas tran float23 param='max(max(high23-pad23,pad23-low23),0)/step+0*pad23'
.meas tran float24 param='max(max(high24-pad24,pad24-low24),0)/step+0*pad24'

* largest miss
* ngspice's max() passes over a failed first argument, so every miss is also summed at zero weight
* outside it. A step whose measure fails then fails the figure instead of dropping out.
.meas tran miss_total param='miss9+miss10+miss11+miss12+miss13+miss14+miss15+miss16+miss17+miss18+miss19+miss20+miss21+miss22+miss23+miss24'
.meas tran miss_first param='max(max(max(miss9,miss10),max(miss11,miss12)),max(max(miss13,miss14),max(miss15,miss16)))'
.meas tran miss_second param='max(max(max(miss17,miss18),max(miss19,miss20)),max(max(miss21,miss22),max(miss23,miss24)))'
.meas tran settle_error param='max(miss_first,miss_second)+0*miss_total'

* least dead time, failing as the largest miss does
.meas tran dead_total_ps param='dead9_ps+dead10_ps+dead11_ps+dead12_ps+dead13_ps+dead14_ps+dead15_ps+dead16_ps+dead17_ps+dead18_ps+dead19_ps+dead20_ps+dead21_ps+dead22_ps+dead23_ps+dead24_ps'
.meas tran dead_first_ps param='min(min(min(dead9_ps,dead10_ps),min(dead11_ps,dead12_ps)),min(min(dead13_ps,dead14_ps),min(dead15_ps,dead16_ps)))'
.meas tran dead_second_ps param='min(min(min(dead17_ps,dead18_ps),min(dead19_ps,dead20_ps)),min(min(dead21_ps,dead22_ps),min(dead23_ps,dead24_ps)))'
.meas tran dead_ps param='min(dead_first_ps,dead_second_ps)+0*dead_total_ps'

* largest move of the floating pad, failing as the largest miss does
.meas tran float_total param='float9+float10+float11+float12+float13+float14+float15+float16+float17+float18+float19+float20+float21+float22+float23+float24'
.meas tran float_first param='max(max(max(float9,float10),max(float11,float12)),max(max(float13,float14),max(float15,float16)))'
.meas tran float_second param='max(max(max(float17,float18),max(float19,float20)),max(max(float21,float22),max(float23,float24)))'
.meas tran float_move param='max(float_first,float_second)+0*float_total'

.end
