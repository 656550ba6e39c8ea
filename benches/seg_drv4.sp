seg_ugs_drv4 DC bench

.param vdd=1.2 vddio=3.3 cload=5p

* supplies and levels, one level source for every ugs_drv4
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vt1 t1 0 {vddio/4}
Vt2 t2 0 {vddio/2}
Vt3 t3 0 {3*vddio/4}

* At phase 0 the kit pads at 0 and 8 and every ugs_drv4 through s0 drive their pads low, and the kit pads at
* 6 and 10 drive theirs high. At phase 1 each pad is driven the other way, ugs_drv4 through s4.
Vphase phase 0 0
Bc2p_a c2p_a 0 V={vdd}*v(phase)
Bc2p_b c2p_b 0 V={vdd}*(1-v(phase))
Bselect_low select_low 0 V={vddio}*(1-v(phase))
Bselect_high select_high 0 V={vddio}*v(phase)

Xdut c2p_a pad_0
+ pad_2 select_low iovss iovss iovss select_high t1 t2 t3
+ pad_4 select_low iovss iovss iovss select_high t1 t2 t3
+ c2p_b pad_6
+ pad_7 select_low iovss iovss iovss select_high t1 t2 t3
+ c2p_a pad_8
+ pad_9 select_low iovss iovss iovss select_high t1 t2 t3
+ c2p_b pad_10
+ iovdd iovss vdd vss seg_ugs_drv4

.dc Vphase 0 1 1

* supply and level currents in both phases, each read raw and compared by magnitude
.meas dc iovdd_0 find i(viovdd) at=0
.meas dc iovdd_1 find i(viovdd) at=1
.meas dc vdd_0 find i(vvdd) at=0
.meas dc vdd_1 find i(vvdd) at=1
.meas dc ring_ua param='1e6*max(max(abs(iovdd_0),abs(iovdd_1)),max(abs(vdd_0),abs(vdd_1)))'
.meas dc t1_0 find i(vt1) at=0
.meas dc t1_1 find i(vt1) at=1
.meas dc t2_0 find i(vt2) at=0
.meas dc t2_1 find i(vt2) at=1
.meas dc t3_0 find i(vt3) at=0
.meas dc t3_1 find i(vt3) at=1
.meas dc level_na param='1e9*max(max(max(abs(t1_0),abs(t1_1)),max(abs(t2_0),abs(t2_1))),max(abs(t3_0),abs(t3_1)))'

* kit pads against the rail that their c2p selects
.meas dc kit0_0 find v(pad_0) at=0
.meas dc kit0_1 find v(pad_0) at=1
.meas dc kit6_0 find v(pad_6) at=0
.meas dc kit6_1 find v(pad_6) at=1
.meas dc kit8_0 find v(pad_8) at=0
.meas dc kit8_1 find v(pad_8) at=1
.meas dc kit10_0 find v(pad_10) at=0
.meas dc kit10_1 find v(pad_10) at=1
.meas dc kit_pad_mv param='1e3*max(max(max(abs(kit0_0),abs(kit0_1-vddio)),max(abs(kit6_0-vddio),abs(kit6_1))),max(max(abs(kit8_0),abs(kit8_1-vddio)),max(abs(kit10_0-vddio),abs(kit10_1))))'

* ugs_drv4 pads at iovss with s0 high and at iovdd with s4 high
.meas dc drv2_0 find v(pad_2) at=0
.meas dc drv2_1 find v(pad_2) at=1
.meas dc drv4_0 find v(pad_4) at=0
.meas dc drv4_1 find v(pad_4) at=1
.meas dc drv7_0 find v(pad_7) at=0
.meas dc drv7_1 find v(pad_7) at=1
.meas dc drv9_0 find v(pad_9) at=0
.meas dc drv9_1 find v(pad_9) at=1
.meas dc drv4_pad_mv param='1e3*max(max(max(abs(drv2_0),abs(drv2_1-vddio)),max(abs(drv4_0),abs(drv4_1-vddio))),max(max(abs(drv7_0),abs(drv7_1-vddio)),max(abs(drv9_0),abs(drv9_1-vddio))))'

.end
