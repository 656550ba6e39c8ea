* ugs_tank stand-in: ideal level capacitors to iovss, and one from level 1 to level 2

.param c1=15.5p c2=16p c3=17p c12=1e-18
.subckt ugs_tank t1 t2 t3 iovdd iovss vdd vss
C1 t1 iovss {c1}
C2 t2 iovss {c2}
C3 t3 iovss {c3}
C12 t1 t2 {c12}
.ends
