.include "dac_decoder.spice"
.include "dac_mirror.spice"
.include "dac_bias.spice"
.include "dac_array.spice"
.include "dac_switches.spice"
.include "dac_dumpdrive.spice"

.subckt moolat VDD VSS DUMP OUT IREF RANGE LE PD D7 D6 D5 D4 D3 D2 D1 D0
xdec D7 D6 D5 D4 D3 D2 D1 D0 RANGE LE PD
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18
+ sw_n0 sw_n1 sw_n2 sw_n3 sw_n4 sw_n5 sw_n6 sw_n7 sw_n8 sw_n9 sw_n10 sw_n11 sw_n12 sw_n13 sw_n14 sw_n15 sw_n16 sw_n17 sw_n18
+ rng rng_n VDD VSS dac_decoder
xmir IREF VBN VBC rng rng_n hold hold_n dummy_on restart VDD VSS dac_mirror
xbias VBN VBC VDG PD hold hold_n dummy_on restart VDD VSS dac_bias
xarr T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ B3 B2 B1 B0 BT VBN VBC VSS dac_array
xsw OUT DUMP T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B3 B2 B1 B0 BT
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18
+ dg0 dg1 dg2 dg3 dg4 dg5 dg6 dg7 dg8 dg9 dg10 dg11 dg12 dg13 dg14 dg15 dg16 dg17 dg18
+ VDD VSS dac_switches
* the dump gates from the out gates, between VSS and VDG, rather than the latches' Q_N at VDD
xdrv sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18
+ dg0 dg1 dg2 dg3 dg4 dg5 dg6 dg7 dg8 dg9 dg10 dg11 dg12 dg13 dg14 dg15 dg16 dg17 dg18
+ VDG VSS dac_dumpdrive
* wire loads of the undrawn top level at about 0.1 fF/um of metal 2, each switch line about 100 um
* from the decoder to the switch row and each dump gate 50 um from the driver row beside it; the
* drawn blocks' nets carry their extracted capacitance instead, and the latches' Q_N outputs drive
* nothing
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
cdg0 dg0 VSS 5f
cdg1 dg1 VSS 5f
cdg2 dg2 VSS 5f
cdg3 dg3 VSS 5f
cdg4 dg4 VSS 5f
cdg5 dg5 VSS 5f
cdg6 dg6 VSS 5f
cdg7 dg7 VSS 5f
cdg8 dg8 VSS 5f
cdg9 dg9 VSS 5f
cdg10 dg10 VSS 5f
cdg11 dg11 VSS 5f
cdg12 dg12 VSS 5f
cdg13 dg13 VSS 5f
cdg14 dg14 VSS 5f
cdg15 dg15 VSS 5f
cdg16 dg16 VSS 5f
cdg17 dg17 VSS 5f
cdg18 dg18 VSS 5f
crng rng VSS 10f
* OUT about 300 um from the switch row to its pin, VDG about 200 um from the bias to the driver row
cout OUT VSS 30f
cvdg VDG VSS 20f
crng_n rng_n VSS 10f
* the holds about 100 um from the bias to the mirror
chold hold VSS 10f
chold_n hold_n VSS 10f
cdummy_on dummy_on VSS 10f
crestart restart VSS 10f
.ends moolat
