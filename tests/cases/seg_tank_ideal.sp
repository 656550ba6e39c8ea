* seg_ugs_tank stand-in of ideal kit pads with leak paths and output offsets set by parameters

.param ring_leak=1e15 vdd_leak=1e15
.param level_leak1=1e15 level_leak2=1e15 level_leak3=1e15
.param low0=0 high0=0 low6=0 high6=0 low8=0 high8=0 low10=0 high10=0
.param stuck=0

* The pad follows c2p against half of vdd, to iovss plus low or iovdd plus high. With stuck=1 it stays at iovss.
.subckt kit_pad c2p iovdd iovss pad vdd vss params: low=0 high=0
Bpad pad 0 V={stuck} > 0.5 ? v(iovss) : (v(c2p) > v(vdd)/2 ? v(iovdd)+{high} : v(iovss)+{low})
.ends

.subckt seg_ugs_tank c2p_0 pad_0 t1_2 t2_2 t3_2 t1_4 t2_4 t3_4 c2p_6 pad_6 t1_7 t2_7 t3_7 c2p_8 pad_8 t1_9
+ t2_9 t3_9 c2p_10 pad_10 iovdd iovss vdd vss
X0 c2p_0 iovdd iovss pad_0 vdd vss kit_pad low={low0} high={high0}
X6 c2p_6 iovdd iovss pad_6 vdd vss kit_pad low={low6} high={high6}
X8 c2p_8 iovdd iovss pad_8 vdd vss kit_pad low={low8} high={high8}
X10 c2p_10 iovdd iovss pad_10 vdd vss kit_pad low={low10} high={high10}

* leaks, each level to another net in another tank
Rring iovdd iovss {ring_leak}
Rvdd vdd vss {vdd_leak}
Rlevel1 t1_2 iovss {level_leak1}
Rlevel2 t2_9 iovdd {level_leak2}
Rlevel3 t3_7 iovss {level_leak3}
.ends
