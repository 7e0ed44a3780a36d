.subckt bias vdd vss ibias_tia ibias_da

* pmos mirror
xm3 vn vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; long for 1/f and a vds 1 V apart
xm4 vp vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matches xm3

* nmos core
xm1 vn vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 400 um2, its 1/f reaches both lines
xm2 vp vn vs vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 m=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; four units of xm1
xr1 vs vss vss sky130_fd_pr__res_high_po w=1 l=27.6 ; 10 uA at tt with the l=10 core

* start-up
xmpu1 pu vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up, 1 uA at ff_hot
xmpu2 su vss pu vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd su vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsu vp su vn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sinks
xmsink_tia ibias_tia vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; unit of xm1, low 1/f into vsw
xmsink_da ibias_da vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; unit of xm1

.ends bias
