* ugs_seq4 stand-in whose selects stand still at s0 and which has no inner nets

.subckt ugs_seq4 c2p s0 s1 s2 s3 s4 iovdd iovss vdd vss
Rs0 s0 iovdd 1k
Rs1 s1 iovss 1k
Rs2 s2 iovss 1k
Rs3 s3 iovss 1k
Rs4 s4 iovss 1k
.ends
