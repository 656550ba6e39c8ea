* the second ugs_drv4, written by cells/ugs_drv4.py from tests/cases/ugs_drv4_second.toml
.SUBCKT ugs_drv4 pad s0 s1 s2 s3 s4 t1 t2 t3 iovdd iovss vdd vss
*.PININFO pad:B s0:I s1:I s2:I s3:I s4:I t1:B t2:B t3:B iovdd:B iovss:B vdd:B vss:B
MSW0 pad g0 iovss iovss sg13_hv_nmos m=1 w=24u l=0.6u ng=1
MSW1 pad g1 t1 iovss sg13_hv_nmos m=1 w=32u l=0.45u ng=1
MSW2 pad g2 t2 iovss sg13_hv_nmos m=1 w=126u l=0.45u ng=1
MSW3 pad gb3 t3 iovdd sg13_hv_pmos m=1 w=100u l=0.4u ng=1
MSW4 pad gb4 iovdd iovdd sg13_hv_pmos m=1 w=72u l=0.6u ng=1
DN0 iovss pad dantenna m=1 w=1.26u l=27.78u
DN1 iovss pad dantenna m=1 w=1.26u l=27.78u
DP0 pad iovdd dpantenna m=1 w=1.26u l=27.78u
DP1 pad iovdd dpantenna m=1 w=1.26u l=27.78u
Msense0_0 iovss g0 off0 iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Msense0_1 iovdd g0 off0 iovdd sg13_hv_pmos m=1 w=3u l=0.45u ng=1
Msense1_0 iovss g1 off1 iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Msense1_1 iovdd g1 off1 iovdd sg13_hv_pmos m=1 w=3u l=0.45u ng=1
Msense2_0 iovss g2 off2 iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Msense2_1 iovdd g2 off2 iovdd sg13_hv_pmos m=1 w=3u l=0.45u ng=1
Msense3_0 iovss gb3 seen3 iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Msense3_1 iovdd gb3 seen3 iovdd sg13_hv_pmos m=1 w=1u l=0.45u ng=1
Mrelay3_0 iovss seen3 off3 iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Mrelay3_1 iovdd seen3 off3 iovdd sg13_hv_pmos m=1 w=3u l=0.45u ng=1
Msense4_0 iovss gb4 seen4 iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Msense4_1 iovdd gb4 seen4 iovdd sg13_hv_pmos m=1 w=1u l=0.45u ng=1
Mrelay4_0 iovss seen4 off4 iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Mrelay4_1 iovdd seen4 off4 iovdd sg13_hv_pmos m=1 w=3u l=0.45u ng=1
Mgo0_0 go0_n1 s0 gob0 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo0_1 go0_n1 want0 go0_n2 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo0_2 go0_n2 off1 go0_n3 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo0_3 go0_n3 off2 go0_n4 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo0_4 go0_n4 off3 go0_n5 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo0_5 go0_n5 off4 iovss iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo0_6 gob0 s0 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo0_7 gob0 want0 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo0_8 gob0 off1 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo0_9 gob0 off2 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo0_10 gob0 off3 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo0_11 gob0 off4 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo1_0 go1_n1 s1 gob1 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo1_1 go1_n1 want1 go1_n2 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo1_2 go1_n2 off0 go1_n3 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo1_3 go1_n3 off2 go1_n4 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo1_4 go1_n4 off3 go1_n5 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo1_5 go1_n5 off4 iovss iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo1_6 gob1 s1 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo1_7 gob1 want1 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo1_8 gob1 off0 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo1_9 gob1 off2 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo1_10 gob1 off3 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo1_11 gob1 off4 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo2_0 go2_n1 s2 gob2 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo2_1 go2_n1 want2 go2_n2 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo2_2 go2_n2 off0 go2_n3 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo2_3 go2_n3 off1 go2_n4 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo2_4 go2_n4 off3 go2_n5 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo2_5 go2_n5 off4 iovss iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo2_6 gob2 s2 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo2_7 gob2 want2 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo2_8 gob2 off0 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo2_9 gob2 off1 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo2_10 gob2 off3 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo2_11 gob2 off4 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo3_0 go3_n1 s3 gob3 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo3_1 go3_n1 want3 go3_n2 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo3_2 go3_n2 off0 go3_n3 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo3_3 go3_n3 off1 go3_n4 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo3_4 go3_n4 off2 go3_n5 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo3_5 go3_n5 off4 iovss iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo3_6 gob3 s3 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo3_7 gob3 want3 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo3_8 gob3 off0 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo3_9 gob3 off1 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo3_10 gob3 off2 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo3_11 gob3 off4 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo4_0 go4_n1 s4 gob4 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo4_1 go4_n1 want4 go4_n2 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo4_2 go4_n2 off0 go4_n3 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo4_3 go4_n3 off1 go4_n4 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo4_4 go4_n4 off2 go4_n5 iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo4_5 go4_n5 off3 iovss iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mgo4_6 gob4 s4 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo4_7 gob4 want4 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo4_8 gob4 off0 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo4_9 gob4 off1 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo4_10 gob4 off2 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mgo4_11 gob4 off3 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Mintent0_0 iovss enb0 want0 iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Mintent0_1 iovdd enb0 want0 iovdd sg13_hv_pmos m=1 w=1u l=0.45u ng=1
Mintent1_0 iovss enb1 want1 iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Mintent1_1 iovdd enb1 want1 iovdd sg13_hv_pmos m=1 w=1u l=0.45u ng=1
Mintent2_0 iovss enb2 want2 iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Mintent2_1 iovdd enb2 want2 iovdd sg13_hv_pmos m=1 w=1u l=0.45u ng=1
Mintent3_0 iovss enb3 want3 iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Mintent3_1 iovdd enb3 want3 iovdd sg13_hv_pmos m=1 w=1u l=0.45u ng=1
Mintent4_0 iovss enb4 want4 iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Mintent4_1 iovdd enb4 want4 iovdd sg13_hv_pmos m=1 w=1u l=0.45u ng=1
Mtaper0_1_0 d0_1 gob0 iovss iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Mtaper0_1_1 d0_1 gob0 iovdd iovdd sg13_hv_pmos m=1 w=2u l=0.45u ng=1
Mtaper0_2_0 d0_2 d0_1 iovss iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Mtaper0_2_1 d0_2 d0_1 iovdd iovdd sg13_hv_pmos m=1 w=4u l=0.45u ng=1
Mtaper0_3_0 g0 d0_2 iovss iovss sg13_hv_nmos m=1 w=6u l=0.45u ng=1
Mtaper0_3_1 g0 d0_2 iovdd iovdd sg13_hv_pmos m=1 w=12u l=0.45u ng=1
Mtaper1_1_0 d1_1 gob1 iovss iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Mtaper1_1_1 d1_1 gob1 iovdd iovdd sg13_hv_pmos m=1 w=4u l=0.45u ng=1
Mtaper1_2_0 d1_2 d1_1 iovss iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Mtaper1_2_1 d1_2 d1_1 iovdd iovdd sg13_hv_pmos m=1 w=2u l=0.45u ng=1
Mtaper1_3_0 g1 d1_2 iovss iovss sg13_hv_nmos m=1 w=6u l=0.45u ng=1
Mtaper1_3_1 g1 d1_2 iovdd iovdd sg13_hv_pmos m=1 w=12u l=0.45u ng=1
Mtaper2_1_0 d2_1 gob2 iovss iovss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
Mtaper2_1_1 d2_1 gob2 iovdd iovdd sg13_hv_pmos m=1 w=2u l=0.45u ng=1
Mtaper2_2_0 d2_2 d2_1 iovss iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mtaper2_2_1 d2_2 d2_1 iovdd iovdd sg13_hv_pmos m=1 w=6u l=0.45u ng=1
Mtaper2_3_0 g2 d2_2 iovss iovss sg13_hv_nmos m=1 w=10.5u l=0.45u ng=1
Mtaper2_3_1 g2 d2_2 iovdd iovdd sg13_hv_pmos m=1 w=21u l=0.45u ng=1
Mtaper3_1_0 d3_1 gob3 iovss iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Mtaper3_1_1 d3_1 gob3 iovdd iovdd sg13_hv_pmos m=1 w=4u l=0.45u ng=1
Mtaper3_2_0 gb3 d3_1 iovss iovss sg13_hv_nmos m=1 w=9u l=0.45u ng=1
Mtaper3_2_1 gb3 d3_1 iovdd iovdd sg13_hv_pmos m=1 w=6u l=0.45u ng=1
Mtaper4_1_0 d4_1 gob4 iovss iovss sg13_hv_nmos m=1 w=3u l=0.45u ng=1
Mtaper4_1_1 d4_1 gob4 iovdd iovdd sg13_hv_pmos m=1 w=6u l=0.45u ng=1
Mtaper4_2_0 gb4 d4_1 iovss iovss sg13_hv_nmos m=1 w=9u l=0.45u ng=1
Mtaper4_2_1 gb4 d4_1 iovdd iovdd sg13_hv_pmos m=1 w=6u l=0.45u ng=1
Marbiter0_0 arbiter0_n1 s0 enb0 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter0_1 arbiter0_n1 enb1 arbiter0_n2 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter0_2 arbiter0_n2 enb2 arbiter0_n3 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter0_3 arbiter0_n3 enb3 arbiter0_n4 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter0_4 arbiter0_n4 enb4 iovss iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter0_5 enb0 s0 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter0_6 enb0 enb1 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter0_7 enb0 enb2 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter0_8 enb0 enb3 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter0_9 enb0 enb4 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter1_0 arbiter1_n1 s1 enb1 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter1_1 arbiter1_n1 enb0 arbiter1_n2 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter1_2 arbiter1_n2 enb2 arbiter1_n3 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter1_3 arbiter1_n3 enb3 arbiter1_n4 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter1_4 arbiter1_n4 enb4 iovss iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter1_5 enb1 s1 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter1_6 enb1 enb0 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter1_7 enb1 enb2 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter1_8 enb1 enb3 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter1_9 enb1 enb4 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter2_0 arbiter2_n1 s2 enb2 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter2_1 arbiter2_n1 enb0 arbiter2_n2 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter2_2 arbiter2_n2 enb1 arbiter2_n3 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter2_3 arbiter2_n3 enb3 arbiter2_n4 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter2_4 arbiter2_n4 enb4 iovss iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter2_5 enb2 s2 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter2_6 enb2 enb0 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter2_7 enb2 enb1 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter2_8 enb2 enb3 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter2_9 enb2 enb4 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter3_0 arbiter3_n1 s3 enb3 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter3_1 arbiter3_n1 enb0 arbiter3_n2 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter3_2 arbiter3_n2 enb1 arbiter3_n3 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter3_3 arbiter3_n3 enb2 arbiter3_n4 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter3_4 arbiter3_n4 enb4 iovss iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter3_5 enb3 s3 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter3_6 enb3 enb0 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter3_7 enb3 enb1 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter3_8 enb3 enb2 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter3_9 enb3 enb4 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter4_0 arbiter4_n1 s4 enb4 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter4_1 arbiter4_n1 enb0 arbiter4_n2 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter4_2 arbiter4_n2 enb1 arbiter4_n3 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter4_3 arbiter4_n3 enb2 arbiter4_n4 iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter4_4 arbiter4_n4 enb3 iovss iovss sg13_hv_nmos m=1 w=2u l=0.45u ng=1
Marbiter4_5 enb4 s4 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter4_6 enb4 enb0 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter4_7 enb4 enb1 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter4_8 enb4 enb2 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
Marbiter4_9 enb4 enb3 iovdd iovdd sg13_hv_pmos m=1 w=1.5u l=0.45u ng=1
.ENDS
