.subckt tia_opamp vdd vss inp inn out ibias

* bias references
xmb0 ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA unit, vov near 0.25 V
xmb1 vbn ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb2 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb3 vcn ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb4 vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; high vov, bottom mirror keeps 0.3 V
xmb5 vcp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb6 vcp vcp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; high vov, top mirror keeps 0.3 V

* switch reference, composite nmos diode
xmb7 vsw ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb8 vsw vsw sw1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; vth_n + 0.25 V, handover 90 % done by 1.27 V at ss_cold
xmb9 sw1 vsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* class-ab references
xmb10 vabn ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb11 vabn vabn abn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; replica of mab2
xmb12 abn1 abn1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; mon/6, about 100 uA idle
xmb13 vabp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb14 vabp vabp abp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; replica of mab1
xmb15 abp1 abp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33 l=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58 ; mop/6

* floating source references
xmb16 vfn ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb17 vfn vfn fn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; replica of mf2
xmb18 fn1 fn1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; m9/6
xmb19 vfp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb20 vfp vfp fp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; replica of mf1
xmb21 fp1 fp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; m5/6

* input tail and current switch
xmt ptail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=69 l=6 m=10 ad=20.01 as=20.01 pd=138.58 ps=138.58 ; l=6 keeps the tail flat over common mode
xmsw swd vsw ptail ptail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 ; weak inversion, 0.25 V wide takeover
* switch mirror, 14 input and 15 output units written apart so each draws its own mismatch
xms1_1 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_2 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_3 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_4 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_5 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_6 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_7 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_8 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_9 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_10 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_11 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_12 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_13 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_14 swd swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_1 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 15/14 = n_n/n_p measured at tt
xms2_2 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_3 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_4 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_5 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_6 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_7 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_8 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_9 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_10 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_11 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_12 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_13 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_14 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_15 ntail swd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pairs
xmp1 c2 inp ptail ptail sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58 ; ic 0.12 at ff_hot, body on tail
xmp2 c1 inn ptail ptail sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58
xmn1 a2 inp ntail ntail sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 ; ic 0.07 at ff_hot, p-well in deep n-well on tail
xmn2 a1 inn ntail ntail sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58

* summing stage
xm5 a1 b1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; l=2 for 1/f, vov 0.4 V for a fast mirror
xm6 a2 b1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm7 b1 vcp a1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; left cascode noise reaches the mirrors, l=1 for 1/f
xm8 gp vcp a2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; as xm7, unequal cascodes made a 2 mV offset step over the handover
xm9 c1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; l=2 for 1/f
xm10 c2 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm11 d1 vcn c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; left cascode noise reaches the mirrors, l=1 for 1/f
xm12 gn vcn c2 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as xm11

* floating source and class-ab control
xmf1 d1 vfp b1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 ; sets the summing current, about 50 uA
xmf2 b1 vfn d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmab1 gn vabp gp vdd sky130_fd_pr__pfet_g5v0d10v5 w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
xmab2 gp vabn gn vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58

* output stage
xmop out gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 ; wider loads gp and costs margin
xmon out gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58

* cascoded miller compensation
xcc1 out a2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 2 x 3.2 pF, gbw 22 MHz
xcc2 out c2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends tia_opamp
