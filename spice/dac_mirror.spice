.include "dac_unit.spice"
.subckt dac_mirror IREF VBN VBC RNG RNG_N VDD VSS
* join of IREF and VBN, one square of metal 1 (about 0.1 Ohm, no DC current), to keep the pin and
* the array's VBN strap two nets for layout and LVS
RJ IREF VBN sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
* range steering at the drains of 24 unit-equivalents, as the array's switches steer a group, so
* that every unit-equivalent always conducts at the same Vds and no mirror gate hangs on a switch;
* switched gates left a MOSFET with no current on VBN, where ngspice's Newton took 70-400 iterations
* a DC point
* L 0.2 because at L 0.15 and W <= 1 um the kit's ff corner gives a negative Eta0
* XSR into the diode at low range: 0.75 uA, Vgs >= 1 V, drop under 1 mV at the cascodes' drains
XSR IREF RNG_N RX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XSV to VDD at high range: 3 uA, saturated, as a dump switch
XSV VDD RNG RX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode of 8 unit-equivalents (I_unit = IREF/8 at high range, IREF/32 at low), taken at the
* cascodes' drains (wide swing) so that each XM1 sees the array's Vds; each its own instance of the
* array's unit, for its own mismatch draw
xm_00 IREF VBN VBC VSS dac_unit
xm_01 IREF VBN VBC VSS dac_unit
xm_02 IREF VBN VBC VSS dac_unit
xm_03 IREF VBN VBC VSS dac_unit
xm_04 IREF VBN VBC VSS dac_unit
xm_05 IREF VBN VBC VSS dac_unit
xm_06 IREF VBN VBC VSS dac_unit
xm_07 IREF VBN VBC VSS dac_unit
* 24 unit-equivalents, in the diode at low range only
xm_08 RX VBN VBC VSS dac_unit
xm_09 RX VBN VBC VSS dac_unit
xm_10 RX VBN VBC VSS dac_unit
xm_11 RX VBN VBC VSS dac_unit
xm_12 RX VBN VBC VSS dac_unit
xm_13 RX VBN VBC VSS dac_unit
xm_14 RX VBN VBC VSS dac_unit
xm_15 RX VBN VBC VSS dac_unit
xm_16 RX VBN VBC VSS dac_unit
xm_17 RX VBN VBC VSS dac_unit
xm_18 RX VBN VBC VSS dac_unit
xm_19 RX VBN VBC VSS dac_unit
xm_20 RX VBN VBC VSS dac_unit
xm_21 RX VBN VBC VSS dac_unit
xm_22 RX VBN VBC VSS dac_unit
xm_23 RX VBN VBC VSS dac_unit
xm_24 RX VBN VBC VSS dac_unit
xm_25 RX VBN VBC VSS dac_unit
xm_26 RX VBN VBC VSS dac_unit
xm_27 RX VBN VBC VSS dac_unit
xm_28 RX VBN VBC VSS dac_unit
xm_29 RX VBN VBC VSS dac_unit
xm_30 RX VBN VBC VSS dac_unit
xm_31 RX VBN VBC VSS dac_unit
* dummy row around the 32, every pin on VSS
xd_00_00 VSS VSS VSS VSS dac_unit
xd_00_01 VSS VSS VSS VSS dac_unit
xd_00_02 VSS VSS VSS VSS dac_unit
xd_00_03 VSS VSS VSS VSS dac_unit
xd_00_04 VSS VSS VSS VSS dac_unit
xd_00_05 VSS VSS VSS VSS dac_unit
xd_00_06 VSS VSS VSS VSS dac_unit
xd_00_07 VSS VSS VSS VSS dac_unit
xd_00_08 VSS VSS VSS VSS dac_unit
xd_00_09 VSS VSS VSS VSS dac_unit
xd_01_00 VSS VSS VSS VSS dac_unit
xd_01_09 VSS VSS VSS VSS dac_unit
xd_02_00 VSS VSS VSS VSS dac_unit
xd_02_09 VSS VSS VSS VSS dac_unit
xd_03_00 VSS VSS VSS VSS dac_unit
xd_03_09 VSS VSS VSS VSS dac_unit
xd_04_00 VSS VSS VSS VSS dac_unit
xd_04_09 VSS VSS VSS VSS dac_unit
xd_05_00 VSS VSS VSS VSS dac_unit
xd_05_01 VSS VSS VSS VSS dac_unit
xd_05_02 VSS VSS VSS VSS dac_unit
xd_05_03 VSS VSS VSS VSS dac_unit
xd_05_04 VSS VSS VSS VSS dac_unit
xd_05_05 VSS VSS VSS VSS dac_unit
xd_05_06 VSS VSS VSS VSS dac_unit
xd_05_07 VSS VSS VSS VSS dac_unit
xd_05_08 VSS VSS VSS VSS dac_unit
xd_05_09 VSS VSS VSS VSS dac_unit
.ends
