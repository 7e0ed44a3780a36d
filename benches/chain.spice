* inner nodes of both resistor chains started at the hold potential vhold,
* away from the false operating points kilovolts off
.nodeset
+ v(xdut.xrange.r10_1)={vhold} v(xdut.xrange.r10_2)={vhold} v(xdut.xrange.r10_3)={vhold} v(xdut.xrange.r10_4)={vhold} v(xdut.xrange.r10_5)={vhold}
+ v(xdut.xrange.r10_6)={vhold} v(xdut.xrange.r10_7)={vhold} v(xdut.xrange.r10_8)={vhold} v(xdut.xrange.r10_9)={vhold} v(xdut.xrange.r10_10)={vhold}
+ v(xdut.xrange.r10_11)={vhold} v(xdut.xrange.r10_12)={vhold} v(xdut.xrange.r10_13)={vhold} v(xdut.xrange.r10_14)={vhold} v(xdut.xrange.r10_15)={vhold}
+ v(xdut.xrange.r10_16)={vhold} v(xdut.xrange.r10_17)={vhold} v(xdut.xrange.r10_18)={vhold} v(xdut.xrange.r10_19)={vhold} v(xdut.xrange.r10_20)={vhold}
+ v(xdut.xrange.r10_21)={vhold} v(xdut.xrange.r10_22)={vhold} v(xdut.xrange.r10_23)={vhold} v(xdut.xrange.r10_24)={vhold} v(xdut.xrange.r10_25)={vhold}
+ v(xdut.xrange.r10_26)={vhold} v(xdut.xrange.r10_27)={vhold} v(xdut.xrange.r10_28)={vhold} v(xdut.xrange.r10_29)={vhold} v(xdut.xrange.r10_30)={vhold}
+ v(xdut.xrange.r10_31)={vhold} v(xdut.xrange.r10_32)={vhold} v(xdut.xrange.r10_33)={vhold} v(xdut.xrange.r10_34)={vhold} v(xdut.xrange.r10_35)={vhold}
+ v(xdut.xrange.r10_36)={vhold} v(xdut.xrange.r10_37)={vhold} v(xdut.xrange.r10_38)={vhold} v(xdut.xrange.r10_39)={vhold} v(xdut.xrange.r1_1)={vhold}
+ v(xdut.xrange.r1_2)={vhold} v(xdut.xrange.r1_3)={vhold}
