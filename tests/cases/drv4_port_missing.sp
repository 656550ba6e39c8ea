* ugs_drv4 stand-in without the t3 port

.subckt ugs_drv4 pad s0 s1 s2 s3 s4 t1 t2 iovdd iovss vdd vss
Rpad pad iovss 330
.ends
