ugs_drv4 staircase bench

.param vdd=1.2 vddio=3.3 cload=5p
.param edge=100p
.param step={vddio/4}

* Keep the maximum step at 500 ps. The kit's pad diodes stall the transient with 50 ps and less at ss, so 100 ps runs with little margin.
.param max_step=500p

* Selects change every sequencer step: 2.5 ns at tt, and 1.5 times that at ss until ugs_seq4 is
* measured. The corner is told by its VDDIO, 3.3 V at tt and 3.0 V at ss.
.param hold={vddio > 3.15 ? 2.5n : 3.75n}

* A switch counts as conducting from a gate-source voltage of 0.3 V, well below the hv threshold.
.param threshold=0.3

* supplies and levels
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vt1 t1 0 {step}
Vt2 t2 0 {2*step}
Vt3 t3 0 {3*step}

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

* conducting switches
Bconducting conducting 0 V=(v(xdut.g0)-v(iovss) > threshold) + (v(xdut.g1)-v(t1) > threshold)
+ + (v(xdut.g2)-v(t2) > threshold) + (v(t3)-v(xdut.gb3) > threshold) + (v(iovdd)-v(xdut.gb4) > threshold)

* Transitions 1 to 8 warm the pad up. Steps 9 to 24 are the two measured cycles, and transition
* 25 ends the last of them.
.tran 10p {26*hold} 0 {max_step}

* Each transition is timed as in the dead time bench. The pad is read where the outgoing switch stops
* conducting, and its highest and lowest values while no switch conducts are read up to the next
* transition. Time points with a switch conducting are pushed 100 V out of reach of the max and min.

* s0 to s1
.meas tran off9 when par('v(xdut.g0)-v(iovss)')={threshold} fall=1 td={9*hold}
.meas tran pad9 find v(pad) when par('v(xdut.g0)-v(iovss)')={threshold} fall=1 td={9*hold}
.meas tran on9 when par('v(xdut.g1)-v(t1)')={threshold} rise=1 td={9*hold}
.meas tran high9 max par('v(pad)-100*(v(conducting) > 0.5)') from={9*hold} to={10*hold}
.meas tran low9 min par('v(pad)+100*(v(conducting) > 0.5)') from={9*hold} to={10*hold}

* s1 to s2
.meas tran off10 when par('v(xdut.g1)-v(t1)')={threshold} fall=1 td={10*hold}
.meas tran pad10 find v(pad) when par('v(xdut.g1)-v(t1)')={threshold} fall=1 td={10*hold}
.meas tran on10 when par('v(xdut.g2)-v(t2)')={threshold} rise=1 td={10*hold}
.meas tran high10 max par('v(pad)-100*(v(conducting) > 0.5)') from={10*hold} to={11*hold}
.meas tran low10 min par('v(pad)+100*(v(conducting) > 0.5)') from={10*hold} to={11*hold}

* s2 to s3
.meas tran off11 when par('v(xdut.g2)-v(t2)')={threshold} fall=1 td={11*hold}
.meas tran pad11 find v(pad) when par('v(xdut.g2)-v(t2)')={threshold} fall=1 td={11*hold}
.meas tran on11 when par('v(t3)-v(xdut.gb3)')={threshold} rise=1 td={11*hold}
.meas tran high11 max par('v(pad)-100*(v(conducting) > 0.5)') from={11*hold} to={12*hold}
.meas tran low11 min par('v(pad)+100*(v(conducting) > 0.5)') from={11*hold} to={12*hold}

* s3 to s4
.meas tran off12 when par('v(t3)-v(xdut.gb3)')={threshold} fall=1 td={12*hold}
.meas tran pad12 find v(pad) when par('v(t3)-v(xdut.gb3)')={threshold} fall=1 td={12*hold}
.meas tran on12 when par('v(iovdd)-v(xdut.gb4)')={threshold} rise=1 td={12*hold}
.meas tran high12 max par('v(pad)-100*(v(conducting) > 0.5)') from={12*hold} to={13*hold}
.meas tran low12 min par('v(pad)+100*(v(conducting) > 0.5)') from={12*hold} to={13*hold}

* s4 to s3
.meas tran off13 when par('v(iovdd)-v(xdut.gb4)')={threshold} fall=1 td={13*hold}
.meas tran pad13 find v(pad) when par('v(iovdd)-v(xdut.gb4)')={threshold} fall=1 td={13*hold}
.meas tran on13 when par('v(t3)-v(xdut.gb3)')={threshold} rise=1 td={13*hold}
.meas tran high13 max par('v(pad)-100*(v(conducting) > 0.5)') from={13*hold} to={14*hold}
.meas tran low13 min par('v(pad)+100*(v(conducting) > 0.5)') from={13*hold} to={14*hold}

* s3 to s2
.meas tran off14 when par('v(t3)-v(xdut.gb3)')={threshold} fall=1 td={14*hold}
.meas tran pad14 find v(pad) when par('v(t3)-v(xdut.gb3)')={threshold} fall=1 td={14*hold}
.meas tran on14 when par('v(xdut.g2)-v(t2)')={threshold} rise=1 td={14*hold}
.meas tran high14 max par('v(pad)-100*(v(conducting) > 0.5)') from={14*hold} to={15*hold}
.meas tran low14 min par('v(pad)+100*(v(conducting) > 0.5)') from={14*hold} to={15*hold}

* s2 to s1
.meas tran off15 when par('v(xdut.g2)-v(t2)')={threshold} fall=1 td={15*hold}
.meas tran pad15 find v(pad) when par('v(xdut.g2)-v(t2)')={threshold} fall=1 td={15*hold}
.meas tran on15 when par('v(xdut.g1)-v(t1)')={threshold} rise=1 td={15*hold}
.meas tran high15 max par('v(pad)-100*(v(conducting) > 0.5)') from={15*hold} to={16*hold}
.meas tran low15 min par('v(pad)+100*(v(conducting) > 0.5)') from={15*hold} to={16*hold}

* s1 to s0
.meas tran off16 when par('v(xdut.g1)-v(t1)')={threshold} fall=1 td={16*hold}
.meas tran pad16 find v(pad) when par('v(xdut.g1)-v(t1)')={threshold} fall=1 td={16*hold}
.meas tran on16 when par('v(xdut.g0)-v(iovss)')={threshold} rise=1 td={16*hold}
.meas tran high16 max par('v(pad)-100*(v(conducting) > 0.5)') from={16*hold} to={17*hold}
.meas tran low16 min par('v(pad)+100*(v(conducting) > 0.5)') from={16*hold} to={17*hold}

* s0 to s1
.meas tran off17 when par('v(xdut.g0)-v(iovss)')={threshold} fall=1 td={17*hold}
.meas tran pad17 find v(pad) when par('v(xdut.g0)-v(iovss)')={threshold} fall=1 td={17*hold}
.meas tran on17 when par('v(xdut.g1)-v(t1)')={threshold} rise=1 td={17*hold}
.meas tran high17 max par('v(pad)-100*(v(conducting) > 0.5)') from={17*hold} to={18*hold}
.meas tran low17 min par('v(pad)+100*(v(conducting) > 0.5)') from={17*hold} to={18*hold}

* s1 to s2
.meas tran off18 when par('v(xdut.g1)-v(t1)')={threshold} fall=1 td={18*hold}
.meas tran pad18 find v(pad) when par('v(xdut.g1)-v(t1)')={threshold} fall=1 td={18*hold}
.meas tran on18 when par('v(xdut.g2)-v(t2)')={threshold} rise=1 td={18*hold}
.meas tran high18 max par('v(pad)-100*(v(conducting) > 0.5)') from={18*hold} to={19*hold}
.meas tran low18 min par('v(pad)+100*(v(conducting) > 0.5)') from={18*hold} to={19*hold}

* s2 to s3
.meas tran off19 when par('v(xdut.g2)-v(t2)')={threshold} fall=1 td={19*hold}
.meas tran pad19 find v(pad) when par('v(xdut.g2)-v(t2)')={threshold} fall=1 td={19*hold}
.meas tran on19 when par('v(t3)-v(xdut.gb3)')={threshold} rise=1 td={19*hold}
.meas tran high19 max par('v(pad)-100*(v(conducting) > 0.5)') from={19*hold} to={20*hold}
.meas tran low19 min par('v(pad)+100*(v(conducting) > 0.5)') from={19*hold} to={20*hold}

* s3 to s4
.meas tran off20 when par('v(t3)-v(xdut.gb3)')={threshold} fall=1 td={20*hold}
.meas tran pad20 find v(pad) when par('v(t3)-v(xdut.gb3)')={threshold} fall=1 td={20*hold}
.meas tran on20 when par('v(iovdd)-v(xdut.gb4)')={threshold} rise=1 td={20*hold}
.meas tran high20 max par('v(pad)-100*(v(conducting) > 0.5)') from={20*hold} to={21*hold}
.meas tran low20 min par('v(pad)+100*(v(conducting) > 0.5)') from={20*hold} to={21*hold}

* s4 to s3
.meas tran off21 when par('v(iovdd)-v(xdut.gb4)')={threshold} fall=1 td={21*hold}
.meas tran pad21 find v(pad) when par('v(iovdd)-v(xdut.gb4)')={threshold} fall=1 td={21*hold}
.meas tran on21 when par('v(t3)-v(xdut.gb3)')={threshold} rise=1 td={21*hold}
.meas tran high21 max par('v(pad)-100*(v(conducting) > 0.5)') from={21*hold} to={22*hold}
.meas tran low21 min par('v(pad)+100*(v(conducting) > 0.5)') from={21*hold} to={22*hold}

* s3 to s2
.meas tran off22 when par('v(t3)-v(xdut.gb3)')={threshold} fall=1 td={22*hold}
.meas tran pad22 find v(pad) when par('v(t3)-v(xdut.gb3)')={threshold} fall=1 td={22*hold}
.meas tran on22 when par('v(xdut.g2)-v(t2)')={threshold} rise=1 td={22*hold}
.meas tran high22 max par('v(pad)-100*(v(conducting) > 0.5)') from={22*hold} to={23*hold}
.meas tran low22 min par('v(pad)+100*(v(conducting) > 0.5)') from={22*hold} to={23*hold}

* s2 to s1
.meas tran off23 when par('v(xdut.g2)-v(t2)')={threshold} fall=1 td={23*hold}
.meas tran pad23 find v(pad) when par('v(xdut.g2)-v(t2)')={threshold} fall=1 td={23*hold}
.meas tran on23 when par('v(xdut.g1)-v(t1)')={threshold} rise=1 td={23*hold}
.meas tran high23 max par('v(pad)-100*(v(conducting) > 0.5)') from={23*hold} to={24*hold}
.meas tran low23 min par('v(pad)+100*(v(conducting) > 0.5)') from={23*hold} to={24*hold}

* s1 to s0
.meas tran off24 when par('v(xdut.g1)-v(t1)')={threshold} fall=1 td={24*hold}
.meas tran pad24 find v(pad) when par('v(xdut.g1)-v(t1)')={threshold} fall=1 td={24*hold}
.meas tran on24 when par('v(xdut.g0)-v(iovss)')={threshold} rise=1 td={24*hold}
.meas tran high24 max par('v(pad)-100*(v(conducting) > 0.5)') from={24*hold} to={25*hold}
.meas tran low24 min par('v(pad)+100*(v(conducting) > 0.5)') from={24*hold} to={25*hold}

* s0 to s1
.meas tran off25 when par('v(xdut.g0)-v(iovss)')={threshold} fall=1 td={25*hold}
.meas tran pad25 find v(pad) when par('v(xdut.g0)-v(iovss)')={threshold} fall=1 td={25*hold}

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

* miss of each step as its switch stops conducting
.meas tran miss9 param='abs(pad10-1*step)/step'
.meas tran miss10 param='abs(pad11-2*step)/step'
.meas tran miss11 param='abs(pad12-3*step)/step'
.meas tran miss12 param='abs(pad13-4*step)/step'
.meas tran miss13 param='abs(pad14-3*step)/step'
.meas tran miss14 param='abs(pad15-2*step)/step'
.meas tran miss15 param='abs(pad16-1*step)/step'
.meas tran miss16 param='abs(pad17-0*step)/step'
.meas tran miss17 param='abs(pad18-1*step)/step'
.meas tran miss18 param='abs(pad19-2*step)/step'
.meas tran miss19 param='abs(pad20-3*step)/step'
.meas tran miss20 param='abs(pad21-4*step)/step'
.meas tran miss21 param='abs(pad22-3*step)/step'
.meas tran miss22 param='abs(pad23-2*step)/step'
.meas tran miss23 param='abs(pad24-1*step)/step'
.meas tran miss24 param='abs(pad25-0*step)/step'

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
