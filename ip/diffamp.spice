.subckt diffamp_opamp vdd vss inp inn out ibias

* bias mirror
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; l=4 keeps the tail flat over common mode
xm5 tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 m=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm7 out ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 m=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; low vov, swings to vdd-0.35

* input pair, own n-well on tail
xm1 s1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 ; 1/f noise against input pole
xm2 s2 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58

* pair cascodes, gate on vss, each in its own n-well on its source
* their vsg puts the pair's drains at 1.25 V to 1.42 V over the corners, which
* leaves the pair and the cascodes about 0.4 V each at the lowest common mode
xm1c d1 vss s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; pair gds out of the gain, headroom at cm 0.6 V
xm2c x1 vss s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load mirror
xm3 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=216 l=12 ad=62.64 as=62.64 pd=432.58 ps=432.58 ; current density of xm6, long for 1/f
xm4 x1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=216 l=12 ad=62.64 as=62.64 pd=432.58 ps=432.58

* output stage
xm6 out x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; gm against the 20 pF load pole, vgs of xm3

* cascode compensation into the pair cascode's source
xrz s2 cz vss sky130_fd_pr__res_high_po w=1 l=10 ; 3.6 kohm, with the cascode's 1/gm a zero past the loop crossing
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=65 l=65 ; 8.5 pF

.ends diffamp_opamp

.subckt diffamp_network vss vtia vclamp vref out inn inp

* six matched 200 kohm
xr1 vtia inn vss sky130_fd_pr__res_high_po w=1.41 l=867.2
xr2 out inn vss sky130_fd_pr__res_high_po w=1.41 l=867.2
xr3 vclamp inp vss sky130_fd_pr__res_high_po w=1.41 l=867.2
xr4 vref inp vss sky130_fd_pr__res_high_po w=1.41 l=867.2
xr5 inn vss vss sky130_fd_pr__res_high_po w=1.41 l=867.2
xr6 inp vss vss sky130_fd_pr__res_high_po w=1.41 l=867.2

.ends diffamp_network

.subckt diffamp vdd vss vtia vclamp vref out ibias
xamp vdd vss inp inn out ibias diffamp_opamp
xnet vss vtia vclamp vref out inn inp diffamp_network
.ends diffamp
