ugs_drv4 DC drive of switches 0 and 4

.param vdd=1.2 vddio=3.3 cload=5p
.param max_step=200p
.param settle=5n

* supplies and levels
Viovdd iovdd 0 {vddio}
Viovss iovss 0 0
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vt1 t1 0 {vddio/4}
Vt2 t2 0 {vddio/2}
Vt3 t3 0 {3*vddio/4}
Vhigh high 0 {vddio}
Vlow low 0 0

* switch 0 sinks from the pad held at iovdd, switch 4 sources into the pad held at iovss
Xsink padsink high low low low low t1 t2 t3 iovdd iovss vdd vss ugs_drv4
Vsink padsink 0 {vddio}
Xsource padsource low low low low high t1 t2 t3 iovdd iovss vdd vss ugs_drv4
Vsource padsource 0 0

.tran 10p {settle+1n} 0 {max_step}

* a current out of a source's positive node reads negative
.meas tran sink_ma find par('-1000*i(vsink)') at={settle}
.meas tran source_ma find par('1000*i(vsource)') at={settle}

.end
