* resistor chains of the range network started at the command, away from
* the false operating points kilovolts off; for the decks that open the loop
.nodeset
+ v(xrange.r10_1)={vset} v(xrange.r10_2)={vset} v(xrange.r10_3)={vset} v(xrange.r10_4)={vset} v(xrange.r10_5)={vset} v(xrange.r10_6)={vset}
+ v(xrange.r10_7)={vset} v(xrange.r10_8)={vset} v(xrange.r10_9)={vset} v(xrange.r10_10)={vset} v(xrange.r10_11)={vset} v(xrange.r10_12)={vset}
+ v(xrange.r10_13)={vset} v(xrange.r10_14)={vset} v(xrange.r10_15)={vset} v(xrange.r10_16)={vset} v(xrange.r10_17)={vset} v(xrange.r10_18)={vset}
+ v(xrange.r10_19)={vset} v(xrange.r10_20)={vset} v(xrange.r10_21)={vset} v(xrange.r10_22)={vset} v(xrange.r10_23)={vset} v(xrange.r10_24)={vset}
+ v(xrange.r10_25)={vset} v(xrange.r10_26)={vset} v(xrange.r10_27)={vset} v(xrange.r10_28)={vset} v(xrange.r10_29)={vset} v(xrange.r10_30)={vset}
+ v(xrange.r10_31)={vset} v(xrange.r10_32)={vset} v(xrange.r10_33)={vset} v(xrange.r10_34)={vset} v(xrange.r10_35)={vset} v(xrange.r10_36)={vset}
+ v(xrange.r10_37)={vset} v(xrange.r10_38)={vset} v(xrange.r10_39)={vset} v(xrange.r1_1)={vset} v(xrange.r1_2)={vset} v(xrange.r1_3)={vset}
