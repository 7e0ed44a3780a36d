* switch current of tia_opamp, read as i(v.INSTANCE.vsense): the 14 mirror
* diode units held at the voltage of the labelled net swd

.subckt switch_replica swd
ecopy d 0 swd 0 1
vsense d dm 0
xm dm d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=14 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends switch_replica
