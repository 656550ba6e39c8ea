ugs_seq4 forced code bench

.param vdd=1.2 vddio=3.3
.param select_load=30f
.param max_step=50p

* The stage code forced at the start, stage 1 in the lowest bit, and the c2p level (1 high, 0 low). The
* sign-off runs every one of the 16 codes at each c2p level.
.param code=0 high=0

.include benches/step_period.inc

* From the worst code a sweep takes a latency and four steps, well inside eight periods. The run goes on a
* little past the reading, so that the last reading falls inside it.
.param stop={8*step_period}

* code bits
.param bit1={code-2*floor(code/2)}
.param bit2={floor(code/2)-2*floor(code/4)}
.param bit3={floor(code/4)-2*floor(code/8)}
.param bit4={floor(code/8)-2*floor(code/16)}

* supplies
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vc2p c2p 0 {high*vdd}

Xdut c2p s0 s1 s2 s3 s4 iovdd iovss vdd vss ugs_seq4
Cs0 s0 0 {select_load}
Cs1 s1 0 {select_load}
Cs2 s2 0 {select_load}
Cs3 s3 0 {select_load}
Cs4 s4 0 {select_load}

* The code is held in the stage pairs and in the delay chains' outputs, which are its memory, so both are
* forced in the operating point.
.ic v(xdut.stage1)={bit1*vddio} v(xdut.stage_b1)={(1-bit1)*vddio} v(xdut.delayed1)={bit1*vddio} v(xdut.delayed_b1)={(1-bit1)*vddio}
.ic v(xdut.stage2)={bit2*vddio} v(xdut.stage_b2)={(1-bit2)*vddio} v(xdut.delayed2)={bit2*vddio} v(xdut.delayed_b2)={(1-bit2)*vddio}
.ic v(xdut.stage3)={bit3*vddio} v(xdut.stage_b3)={(1-bit3)*vddio} v(xdut.delayed3)={bit3*vddio} v(xdut.delayed_b3)={(1-bit3)*vddio}
.ic v(xdut.stage4)={bit4*vddio} v(xdut.stage_b4)={(1-bit4)*vddio} v(xdut.delayed4)={bit4*vddio}

.tran 10p {stop+1n} 0 {max_step}

* selects decoded from the forced code
.meas tran start0 find v(s0) at=0
.meas tran start1 find v(s1) at=0
.meas tran start2 find v(s2) at=0
.meas tran start3 find v(s3) at=0
.meas tran start4 find v(s4) at=0
.meas tran one_hot param='((start0 > vddio/2)+(start1 > vddio/2)+(start2 > vddio/2)+(start3 > vddio/2)+(start4 > vddio/2)) == 1'

* selects at the end of the run
.meas tran end0 find v(s0) at={stop}
.meas tran end1 find v(s1) at={stop}
.meas tran end2 find v(s2) at={stop}
.meas tran end3 find v(s3) at={stop}
.meas tran end4 find v(s4) at={stop}
.meas tran low_end param='(end0 > vddio/2)*(end1 < vddio/2)*(end2 < vddio/2)*(end3 < vddio/2)*(end4 < vddio/2)'
.meas tran high_end param='(end0 < vddio/2)*(end1 < vddio/2)*(end2 < vddio/2)*(end3 < vddio/2)*(end4 > vddio/2)'
.meas tran right_end param='high ? high_end : low_end'

* two or more selects high
.meas tran overlap integ par('(v(s0) > vddio/2)+(v(s1) > vddio/2)+(v(s2) > vddio/2)+(v(s3) > vddio/2)+(v(s4) > vddio/2) > 1.5') from=0 to={stop}
.meas tran overlap_ps param='overlap*1e12'

.end
