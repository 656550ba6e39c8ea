* ugs_tank stand-in without the t3 port

.subckt ugs_tank t1 t2 iovdd iovss vdd vss
C1 t1 iovss 15p
C2 t2 iovss 15p
.ends
