.include "dac_decoder.spice"
.include "dac_mirror.spice"
.include "dac_bias.spice"
.include "dac_array.spice"
.include "dac_switch.spice"

.subckt moolat VDD VSS DUMP OUT IREF RANGE LE D7 D6 D5 D4 D3 D2 D1 D0
xdec D7 D6 D5 D4 D3 D2 D1 D0 RANGE LE
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18
+ sw_n0 sw_n1 sw_n2 sw_n3 sw_n4 sw_n5 sw_n6 sw_n7 sw_n8 sw_n9 sw_n10 sw_n11 sw_n12 sw_n13 sw_n14 sw_n15 sw_n16 sw_n17 sw_n18
+ rng rng_n VDD VSS dac_decoder
xmir IREF VBN VBC rng rng_n VDD VSS dac_mirror
xbias VBN VBC VDD VSS dac_bias
xarr T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ B3 B2 B1 B0 BT VBN VBC VSS dac_array
xsw_t1 OUT DUMP T1 sw0 sw_n0 VSS dac_switch units=16
xsw_t2 OUT DUMP T2 sw1 sw_n1 VSS dac_switch units=16
xsw_t3 OUT DUMP T3 sw2 sw_n2 VSS dac_switch units=16
xsw_t4 OUT DUMP T4 sw3 sw_n3 VSS dac_switch units=16
xsw_t5 OUT DUMP T5 sw4 sw_n4 VSS dac_switch units=16
xsw_t6 OUT DUMP T6 sw5 sw_n5 VSS dac_switch units=16
xsw_t7 OUT DUMP T7 sw6 sw_n6 VSS dac_switch units=16
xsw_t8 OUT DUMP T8 sw7 sw_n7 VSS dac_switch units=16
xsw_t9 OUT DUMP T9 sw8 sw_n8 VSS dac_switch units=16
xsw_t10 OUT DUMP T10 sw9 sw_n9 VSS dac_switch units=16
xsw_t11 OUT DUMP T11 sw10 sw_n10 VSS dac_switch units=16
xsw_t12 OUT DUMP T12 sw11 sw_n11 VSS dac_switch units=16
xsw_t13 OUT DUMP T13 sw12 sw_n12 VSS dac_switch units=16
xsw_t14 OUT DUMP T14 sw13 sw_n13 VSS dac_switch units=16
xsw_t15 OUT DUMP T15 sw14 sw_n14 VSS dac_switch units=16
xsw_b0 OUT DUMP B0 sw15 sw_n15 VSS dac_switch units=1
xsw_b1 OUT DUMP B1 sw16 sw_n16 VSS dac_switch units=2
xsw_b2 OUT DUMP B2 sw17 sw_n17 VSS dac_switch units=4
xsw_b3 OUT DUMP B3 sw18 sw_n18 VSS dac_switch units=8
* BT, one unit, always dumped through a pair with fixed gates, so all 256 units see the same drain
* conditions
xsw_bt OUT DUMP BT VSS VDD VSS dac_switch units=1
* wire loads of the undrawn top level, about 0.1 fF/um of metal 2: each switch line about 100 um from
* the decoder beside the switch row, OUT about 300 um along the row to its pin. The drawn array's nets
* carry their extracted capacitance instead.
csw0 sw0 VSS 10f
csw1 sw1 VSS 10f
csw2 sw2 VSS 10f
csw3 sw3 VSS 10f
csw4 sw4 VSS 10f
csw5 sw5 VSS 10f
csw6 sw6 VSS 10f
csw7 sw7 VSS 10f
csw8 sw8 VSS 10f
csw9 sw9 VSS 10f
csw10 sw10 VSS 10f
csw11 sw11 VSS 10f
csw12 sw12 VSS 10f
csw13 sw13 VSS 10f
csw14 sw14 VSS 10f
csw15 sw15 VSS 10f
csw16 sw16 VSS 10f
csw17 sw17 VSS 10f
csw18 sw18 VSS 10f
csw_n0 sw_n0 VSS 10f
csw_n1 sw_n1 VSS 10f
csw_n2 sw_n2 VSS 10f
csw_n3 sw_n3 VSS 10f
csw_n4 sw_n4 VSS 10f
csw_n5 sw_n5 VSS 10f
csw_n6 sw_n6 VSS 10f
csw_n7 sw_n7 VSS 10f
csw_n8 sw_n8 VSS 10f
csw_n9 sw_n9 VSS 10f
csw_n10 sw_n10 VSS 10f
csw_n11 sw_n11 VSS 10f
csw_n12 sw_n12 VSS 10f
csw_n13 sw_n13 VSS 10f
csw_n14 sw_n14 VSS 10f
csw_n15 sw_n15 VSS 10f
csw_n16 sw_n16 VSS 10f
csw_n17 sw_n17 VSS 10f
csw_n18 sw_n18 VSS 10f
crng rng VSS 10f
crng_n rng_n VSS 10f
cout OUT VSS 30f
.ends moolat
