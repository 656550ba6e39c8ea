* ugs_drv4 stand-in whose pad never leaves iovss and which has no gates

.subckt ugs_drv4 pad s0 s1 s2 s3 s4 t1 t2 t3 iovdd iovss vdd vss
Rpad pad iovss 330
.ends
