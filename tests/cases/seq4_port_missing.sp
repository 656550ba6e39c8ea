* ugs_seq4 stand-in without the s4 port

.subckt ugs_seq4 c2p s0 s1 s2 s3 iovdd iovss vdd vss
Rs0 s0 iovdd 1k
Rs1 s1 iovss 1k
Rs2 s2 iovss 1k
Rs3 s3 iovss 1k
.ends
