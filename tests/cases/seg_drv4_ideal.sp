* seg_ugs_drv4 stand-in of ideal kit pads and ugs_drv4 with leak paths and output offsets set by parameters

.param ring_leak=1e15 vdd_leak=1e15
.param level_leak1=1e15 level_leak2=1e15 level_leak3=1e15
.param low0=0 high0=0 low6=0 high6=0 low8=0 high8=0 low10=0 high10=0
.param low2=0 high2=0 low4=0 high4=0 low7=0 high7=0 low9=0 high9=0
.param stuck=0

* The pad follows c2p against half of vdd, to iovss plus low or iovdd plus high. With stuck=1 it stays at iovss.
.subckt kit_pad c2p iovdd iovss pad vdd vss params: low=0 high=0
Bpad pad 0 V={stuck} > 0.5 ? v(iovss) : (v(c2p) > v(vdd)/2 ? v(iovdd)+{high} : v(iovss)+{low})
.ends

* The pad goes to iovdd plus high with s4, to iovss plus low with s0, and to t2 with neither.
.subckt drv4 pad s0 s1 s2 s3 s4 t1 t2 t3 iovdd iovss vdd vss params: low=0 high=0
Bpad pad 0 V=v(s4) > v(iovdd)/2 ? v(iovdd)+{high} : (v(s0) > v(iovdd)/2 ? v(iovss)+{low} : v(t2))
.ends

.subckt seg_ugs_drv4 c2p_0 pad_0 pad_2 s0_2 s1_2 s2_2 s3_2 s4_2 t1_2 t2_2 t3_2 pad_4 s0_4 s1_4 s2_4 s3_4 s4_4
+ t1_4 t2_4 t3_4 c2p_6 pad_6 pad_7 s0_7 s1_7 s2_7 s3_7 s4_7 t1_7 t2_7 t3_7 c2p_8 pad_8 pad_9 s0_9 s1_9 s2_9
+ s3_9 s4_9 t1_9 t2_9 t3_9 c2p_10 pad_10 iovdd iovss vdd vss
X0 c2p_0 iovdd iovss pad_0 vdd vss kit_pad low={low0} high={high0}
X2 pad_2 s0_2 s1_2 s2_2 s3_2 s4_2 t1_2 t2_2 t3_2 iovdd iovss vdd vss drv4 low={low2} high={high2}
X4 pad_4 s0_4 s1_4 s2_4 s3_4 s4_4 t1_4 t2_4 t3_4 iovdd iovss vdd vss drv4 low={low4} high={high4}
X6 c2p_6 iovdd iovss pad_6 vdd vss kit_pad low={low6} high={high6}
X7 pad_7 s0_7 s1_7 s2_7 s3_7 s4_7 t1_7 t2_7 t3_7 iovdd iovss vdd vss drv4 low={low7} high={high7}
X8 c2p_8 iovdd iovss pad_8 vdd vss kit_pad low={low8} high={high8}
X9 pad_9 s0_9 s1_9 s2_9 s3_9 s4_9 t1_9 t2_9 t3_9 iovdd iovss vdd vss drv4 low={low9} high={high9}
X10 c2p_10 iovdd iovss pad_10 vdd vss kit_pad low={low10} high={high10}

* leaks, each level to another net in another ugs_drv4
Rring iovdd iovss {ring_leak}
Rvdd vdd vss {vdd_leak}
Rlevel1 t1_2 iovss {level_leak1}
Rlevel2 t2_9 iovdd {level_leak2}
Rlevel3 t3_7 iovss {level_leak3}
.ends
