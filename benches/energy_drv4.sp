ugs_drv4 supply energy bench

.param vdd=1.2 vddio=3.3 cload=5p
.param edge=100p driver_load=1f
.param step={vddio/4}

* The kit's dantenna stalls a transient at some maximum steps and not at others. 200 ps ran every
* ugs_drv4 bench at both corners in the step study.
.param max_step=200p

* The selects change every sequencer step.
.include benches/step_period.inc
.param hold={step_period}

* supplies
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* iovdd and levels of the instance with the 1 fF load
Viovdd_driver iovdd_driver 0 {vddio}
Vt1_driver t1_driver 0 {step}
Vt2_driver t2_driver 0 {2*step}
Vt3_driver t3_driver 0 {3*step}

* iovdd and levels of the instance with cload
Viovdd_load iovdd_load 0 {vddio}
Vt1_load t1_load 0 {step}
Vt2_load t2_load 0 {2*step}
Vt3_load t3_load 0 {3*step}

* selects up s0 to s4 and down to s0 every eight holds, each replaced by the next at the same instant
Vs0 s0 0 PULSE({vddio} 0 {hold} {edge} {edge} {7*hold-edge} {8*hold})
Vs1up s1 s1down PULSE(0 {vddio} {1*hold} {edge} {edge} {hold-edge} {8*hold})
Vs1down s1down 0 PULSE(0 {vddio} {7*hold} {edge} {edge} {hold-edge} {8*hold})
Vs2up s2 s2down PULSE(0 {vddio} {2*hold} {edge} {edge} {hold-edge} {8*hold})
Vs2down s2down 0 PULSE(0 {vddio} {6*hold} {edge} {edge} {hold-edge} {8*hold})
Vs3up s3 s3down PULSE(0 {vddio} {3*hold} {edge} {edge} {hold-edge} {8*hold})
Vs3down s3down 0 PULSE(0 {vddio} {5*hold} {edge} {edge} {hold-edge} {8*hold})
Vs4 s4 0 PULSE(0 {vddio} {4*hold} {edge} {edge} {hold-edge} {8*hold})

Xdriver pad_driver s0 s1 s2 s3 s4 t1_driver t2_driver t3_driver iovdd_driver iovss vdd vss ugs_drv4
Cdriver pad_driver 0 {driver_load}
Xload pad_load s0 s1 s2 s3 s4 t1_load t2_load t3_load iovdd_load iovss vdd vss ugs_drv4
Cload pad_load 0 {cload}

* Energy is integrated in the circuit, 1 V a pJ, so that it follows the transient's own integration
* rule. A .meas integ over a supply current loses part of every switching edge and reads about
* 1.7 % low. A supply delivering energy charges its meter up.
Bdriver_supply 0 driver_supply I=-v(iovdd_driver)*i(Viovdd_driver)
Cdriver_supply driver_supply 0 1p
Bload_supply 0 load_supply I=-v(iovdd_load)*i(Viovdd_load)
Cload_supply load_supply 0 1p
Bload_levels 0 load_levels I=-v(t1_load)*i(Vt1_load)-v(t2_load)*i(Vt2_load)-v(t3_load)*i(Vt3_load)
Cload_levels load_levels 0 1p
.ic v(driver_supply)=0 v(load_supply)=0 v(load_levels)=0

* Transitions 1 to 8 warm the pads up, and the two cycles from transition 9 to 25 are measured.
.tran 10p {26*hold} 0 {max_step}

* meters at the start and end of the measured cycles
.meas tran driver_start find v(driver_supply) at={9*hold}
.meas tran driver_end find v(driver_supply) at={25*hold}
.meas tran supply_start find v(load_supply) at={9*hold}
.meas tran supply_end find v(load_supply) at={25*hold}
.meas tran levels_start find v(load_levels) at={9*hold}
.meas tran levels_end find v(load_levels) at={25*hold}

* energy per cycle
.meas tran driver_pj param='(driver_end-driver_start)/2'
.meas tran supply_pj param='(supply_end-supply_start)/2'
.meas tran levels_pj param='(levels_end-levels_start)/2'
.meas tran load_pj param='supply_pj+levels_pj'

* largest iovdd current, drawn current reading positive
.meas tran peak_driver_ma max par('-1000*i(viovdd_driver)') from={9*hold} to={25*hold}
.meas tran peak_load_ma max par('-1000*i(viovdd_load)') from={9*hold} to={25*hold}

.end
