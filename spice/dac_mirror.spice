* dac_mirror: range-selecting cascode input mirror of moolat. IREF = 1 uA is sunk into pin IREF from
* an outside source. The diode is taken at the cascodes' drains (wide swing): XM1 of each
* unit-equivalent sees the same Vds as XM1 of the array, set by the same VBC.
* RNG = 1 (high range): 8 unit-equivalents take IREF, I_unit = 125 nA; RNG = 0 (low range): 32 take
* it, I_unit = 31.25 nA. The range is chosen at the drains of 24 unit-equivalents, which are steered
* into the diode (low range) or to VDD (high range), as the array's switches steer a group: every
* unit-equivalent always conducts and sees the same Vds, and no gate of the mirror hangs on a switch.
* (Switching their gates instead left a MOSFET with no current in the VBN node, on which ngspice's
* Newton took 70-400 iterations a DC point; see notes/failures.md.)
* At high range the 24 carry 24 x 125 nA = 3 uA from VDD (the "mirror aids" of the IQ budget).
.include "dac_unit.spice"
.subckt dac_mirror IREF VBN VBC RNG RNG_N VDD VSS
* join of IREF and VBN: a metal-1 resistor of one square (about 0.1 Ohm) that carries no DC current;
* it keeps the pin apart from the array's VBN strap as two nets for layout and LVS
RJ IREF VBN sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
* range steering: XSR passes the 24 into the diode at RNG_N = 1 (0.75 uA, Vgs >= 1 V, drop < 1 mV,
* which moves only the cascodes' drains); XSV dumps them to VDD at RNG = 1 (3 uA, saturated, as a
* dump switch of the array). L = 0.2: at L = 0.15 and W <= 1 um the kit's ff corner gives a negative Eta0
XSR IREF RNG_N RX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSV VDD RNG RX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8 unit-equivalents, always in the diode: each its own instance of the array's unit (own mismatch draw)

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
.ends
