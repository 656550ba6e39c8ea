ugs_seq4 reversal bench

.param vdd=1.2 vddio=3.3
.param edge=100p select_load=30f

* The run is forty times as long as a single sweep. 50 ps places the select crossings within 5 ps of
* a run at 5 ps and finishes in under four minutes at ss.
.param max_step=50p

.include benches/step_period.inc

* Trial k turns c2p back k quarter periods after its first edge, for k from 0 to 18. The longest
* offset passes the end of the slowest sweep, so the turn meets every step of the sweep in both
* directions. Each trial has a slot of its own and ends settled.
.param quarter={step_period/4}
.param lead={step_period/2} settle={7*step_period}
.param slot={lead+2*edge+18*quarter+settle}
.param turned_up=19 stop={39*slot}

* supplies
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* c2p is a behavioural source without breakpoints. As a PWL source, whose corners ngspice takes as
* breakpoints, it stopped the run at ss with "timestep too small" at a c2p corner at every maximum step
* from 20 to 50 ps. pwl() goes on along its last segment past its last point, so the last level is held
* to twice the run.

* slots 0 to 18 turn a sweep up, slot 19 takes c2p high, and slots 20 to 38 turn a sweep down
Bc2p c2p 0 V=pwl(time, 0, 0,
+ {lead}, 0, {lead+edge}, {vdd}, {lead+2*edge}, 0,
+ {1*slot+lead}, 0, {1*slot+lead+edge}, {vdd}, {1*slot+lead+edge+quarter}, {vdd}, {1*slot+lead+2*edge+quarter}, 0,
+ {2*slot+lead}, 0, {2*slot+lead+edge}, {vdd}, {2*slot+lead+edge+2*quarter}, {vdd}, {2*slot+lead+2*edge+2*quarter}, 0,
+ {3*slot+lead}, 0, {3*slot+lead+edge}, {vdd}, {3*slot+lead+edge+3*quarter}, {vdd}, {3*slot+lead+2*edge+3*quarter}, 0,
+ {4*slot+lead}, 0, {4*slot+lead+edge}, {vdd}, {4*slot+lead+edge+4*quarter}, {vdd}, {4*slot+lead+2*edge+4*quarter}, 0,
+ {5*slot+lead}, 0, {5*slot+lead+edge}, {vdd}, {5*slot+lead+edge+5*quarter}, {vdd}, {5*slot+lead+2*edge+5*quarter}, 0,
+ {6*slot+lead}, 0, {6*slot+lead+edge}, {vdd}, {6*slot+lead+edge+6*quarter}, {vdd}, {6*slot+lead+2*edge+6*quarter}, 0,
+ {7*slot+lead}, 0, {7*slot+lead+edge}, {vdd}, {7*slot+lead+edge+7*quarter}, {vdd}, {7*slot+lead+2*edge+7*quarter}, 0,
+ {8*slot+lead}, 0, {8*slot+lead+edge}, {vdd}, {8*slot+lead+edge+8*quarter}, {vdd}, {8*slot+lead+2*edge+8*quarter}, 0,
+ {9*slot+lead}, 0, {9*slot+lead+edge}, {vdd}, {9*slot+lead+edge+9*quarter}, {vdd}, {9*slot+lead+2*edge+9*quarter}, 0,
+ {10*slot+lead}, 0, {10*slot+lead+edge}, {vdd}, {10*slot+lead+edge+10*quarter}, {vdd}, {10*slot+lead+2*edge+10*quarter}, 0,
+ {11*slot+lead}, 0, {11*slot+lead+edge}, {vdd}, {11*slot+lead+edge+11*quarter}, {vdd}, {11*slot+lead+2*edge+11*quarter}, 0,
+ {12*slot+lead}, 0, {12*slot+lead+edge}, {vdd}, {12*slot+lead+edge+12*quarter}, {vdd}, {12*slot+lead+2*edge+12*quarter}, 0,
+ {13*slot+lead}, 0, {13*slot+lead+edge}, {vdd}, {13*slot+lead+edge+13*quarter}, {vdd}, {13*slot+lead+2*edge+13*quarter}, 0,
+ {14*slot+lead}, 0, {14*slot+lead+edge}, {vdd}, {14*slot+lead+edge+14*quarter}, {vdd}, {14*slot+lead+2*edge+14*quarter}, 0,
+ {15*slot+lead}, 0, {15*slot+lead+edge}, {vdd}, {15*slot+lead+edge+15*quarter}, {vdd}, {15*slot+lead+2*edge+15*quarter}, 0,
+ {16*slot+lead}, 0, {16*slot+lead+edge}, {vdd}, {16*slot+lead+edge+16*quarter}, {vdd}, {16*slot+lead+2*edge+16*quarter}, 0,
+ {17*slot+lead}, 0, {17*slot+lead+edge}, {vdd}, {17*slot+lead+edge+17*quarter}, {vdd}, {17*slot+lead+2*edge+17*quarter}, 0,
+ {18*slot+lead}, 0, {18*slot+lead+edge}, {vdd}, {18*slot+lead+edge+18*quarter}, {vdd}, {18*slot+lead+2*edge+18*quarter}, 0,
+ {19*slot+lead}, 0, {19*slot+lead+edge}, {vdd},
+ {20*slot+lead}, {vdd}, {20*slot+lead+edge}, 0, {20*slot+lead+2*edge}, {vdd},
+ {21*slot+lead}, {vdd}, {21*slot+lead+edge}, 0, {21*slot+lead+edge+quarter}, 0, {21*slot+lead+2*edge+quarter}, {vdd},
+ {22*slot+lead}, {vdd}, {22*slot+lead+edge}, 0, {22*slot+lead+edge+2*quarter}, 0, {22*slot+lead+2*edge+2*quarter}, {vdd},
+ {23*slot+lead}, {vdd}, {23*slot+lead+edge}, 0, {23*slot+lead+edge+3*quarter}, 0, {23*slot+lead+2*edge+3*quarter}, {vdd},
+ {24*slot+lead}, {vdd}, {24*slot+lead+edge}, 0, {24*slot+lead+edge+4*quarter}, 0, {24*slot+lead+2*edge+4*quarter}, {vdd},
+ {25*slot+lead}, {vdd}, {25*slot+lead+edge}, 0, {25*slot+lead+edge+5*quarter}, 0, {25*slot+lead+2*edge+5*quarter}, {vdd},
+ {26*slot+lead}, {vdd}, {26*slot+lead+edge}, 0, {26*slot+lead+edge+6*quarter}, 0, {26*slot+lead+2*edge+6*quarter}, {vdd},
+ {27*slot+lead}, {vdd}, {27*slot+lead+edge}, 0, {27*slot+lead+edge+7*quarter}, 0, {27*slot+lead+2*edge+7*quarter}, {vdd},
+ {28*slot+lead}, {vdd}, {28*slot+lead+edge}, 0, {28*slot+lead+edge+8*quarter}, 0, {28*slot+lead+2*edge+8*quarter}, {vdd},
+ {29*slot+lead}, {vdd}, {29*slot+lead+edge}, 0, {29*slot+lead+edge+9*quarter}, 0, {29*slot+lead+2*edge+9*quarter}, {vdd},
+ {30*slot+lead}, {vdd}, {30*slot+lead+edge}, 0, {30*slot+lead+edge+10*quarter}, 0, {30*slot+lead+2*edge+10*quarter}, {vdd},
+ {31*slot+lead}, {vdd}, {31*slot+lead+edge}, 0, {31*slot+lead+edge+11*quarter}, 0, {31*slot+lead+2*edge+11*quarter}, {vdd},
+ {32*slot+lead}, {vdd}, {32*slot+lead+edge}, 0, {32*slot+lead+edge+12*quarter}, 0, {32*slot+lead+2*edge+12*quarter}, {vdd},
+ {33*slot+lead}, {vdd}, {33*slot+lead+edge}, 0, {33*slot+lead+edge+13*quarter}, 0, {33*slot+lead+2*edge+13*quarter}, {vdd},
+ {34*slot+lead}, {vdd}, {34*slot+lead+edge}, 0, {34*slot+lead+edge+14*quarter}, 0, {34*slot+lead+2*edge+14*quarter}, {vdd},
+ {35*slot+lead}, {vdd}, {35*slot+lead+edge}, 0, {35*slot+lead+edge+15*quarter}, 0, {35*slot+lead+2*edge+15*quarter}, {vdd},
+ {36*slot+lead}, {vdd}, {36*slot+lead+edge}, 0, {36*slot+lead+edge+16*quarter}, 0, {36*slot+lead+2*edge+16*quarter}, {vdd},
+ {37*slot+lead}, {vdd}, {37*slot+lead+edge}, 0, {37*slot+lead+edge+17*quarter}, 0, {37*slot+lead+2*edge+17*quarter}, {vdd},
+ {38*slot+lead}, {vdd}, {38*slot+lead+edge}, 0, {38*slot+lead+edge+18*quarter}, 0, {38*slot+lead+2*edge+18*quarter}, {vdd},
+ {2*stop}, {vdd})

Xdut c2p s0 s1 s2 s3 s4 iovdd iovss vdd vss ugs_seq4
Cs0 s0 0 {select_load}
Cs1 s1 0 {select_load}
Cs2 s2 0 {select_load}
Cs3 s3 0 {select_load}
Cs4 s4 0 {select_load}

* selects high
Bhigh high 0 V=(v(s0) > vddio/2)+(v(s1) > vddio/2)+(v(s2) > vddio/2)+(v(s3) > vddio/2)+(v(s4) > vddio/2)

* Over the last period of each slot, s0 must be high alone before slot 19 and s4 from it on.
Bmisplaced misplaced 0 V=(time-floor(time/slot)*slot > slot-step_period)
+ * (1-(v(high) < 1.5)*(floor(time/slot) < turned_up ? v(s0) > vddio/2 : v(s4) > vddio/2))

.tran 10p {stop} 0 {max_step}

.meas tran overlap integ par('v(high) > 1.5') from=0 to={stop}
.meas tran misplaced_ns integ par('1e9*v(misplaced)') from=0 to={stop}

* A trial that ends away from its rail divides the figure by zero, which fails it, so that a cell
* whose selects stand still cannot pass.
.meas tran overlap_ps param='overlap*1e12/(misplaced_ns == 0)'

.end
