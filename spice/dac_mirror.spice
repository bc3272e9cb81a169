.include "dac_unit.spice"
.subckt dac_mirror IREF VBN VBC RNG RNG_N HOLD HOLD_N DUMMY_ON RESTART VDD VSS
* holds: IREF enters on VBN's side and leaves it for the diode's drains, so that both carry the
* 1 uA awake (a join with no current stalled Newton) and, open, leave VBN on the array's gates;
* 1 uA drops about 3 mV, and half the channel charge, 0.8 fC, moves VBN by 7 uV
XH1 IREF HOLD VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2 VBN HOLD DIODE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* down, the pin and the drains sit on the dummy diode, so that the outside source stays in its
* compliance and the open holds see a few millivolts
XS1 IREF HOLD_N DUMMY VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 DIODE HOLD_N DUMMY VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the dummy's drains: on DUMMY while down, a diode; on VDD from release until the holds close, so
* that its units keep their state and put no charge on DUMMY, which holds the pin's level on its
* 18 pF of gates while the diode restarts; left open while awake, and the units' step at the close
* falls on DUMMY alone
XS3 DUMMY DUMMY_ON RING VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 DUMMY LOW_DOWN RING_LOW VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV3 VDD RESTART RING VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV4 VDD LOW_RESTART RING_LOW VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the 20 units at low range only: LOW_DOWN = not (RNG or not DUMMY_ON), LOW_RESTART likewise
XDIP DUMMY_OFF DUMMY_ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDIN DUMMY_OFF DUMMY_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPA LA RNG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPB LOW_DOWN DUMMY_OFF LA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNA LOW_DOWN RNG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNB LOW_DOWN DUMMY_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRIP RESTART_N RESTART VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRIN RESTART_N RESTART VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPA RA RNG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPB LOW_RESTART RESTART_N RA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNA LOW_RESTART RNG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNB LOW_RESTART RESTART_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* range steering at the drains of 24 unit-equivalents, as the array's switches steer a group, so
* that every unit-equivalent always conducts at the same Vds and no mirror gate hangs on a switch;
* switched gates left a MOSFET with no current on VBN, where ngspice's Newton took 70-400 iterations
* a DC point
* L 0.2 because at L 0.15 and W <= 1 um the kit's ff corner gives a negative Eta0
* XSR into the diode at low range: 0.75 uA, Vgs >= 1 V, drop under 1 mV at the cascodes' drains
XSR DIODE RNG_N RX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XSV to VDD at high range: 3 uA, saturated, as a dump switch
XSV VDD RNG RX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode of 8 unit-equivalents (I_unit = IREF/8 at high range, IREF/32 at low), taken at the
* cascodes' drains (wide swing) so that each XM1 sees the array's Vds; each its own instance of the
* array's unit, for its own mismatch draw
xm_00 DIODE VBN VBC VSS dac_unit
xm_01 DIODE VBN VBC VSS dac_unit
xm_02 DIODE VBN VBC VSS dac_unit
xm_03 DIODE VBN VBC VSS dac_unit
xm_04 DIODE VBN VBC VSS dac_unit
xm_05 DIODE VBN VBC VSS dac_unit
xm_06 DIODE VBN VBC VSS dac_unit
xm_07 DIODE VBN VBC VSS dac_unit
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
* dummy row around the 32, which is also the dummy diode of power-down: 8 of its units at high
* range, as in the diode, and all 28 at low range, 4.7 mV above VBN for 32
xd_00_04 RING DUMMY VDD VSS dac_unit
xd_00_05 RING DUMMY VDD VSS dac_unit
xd_02_00 RING DUMMY VDD VSS dac_unit
xd_02_09 RING DUMMY VDD VSS dac_unit
xd_03_00 RING DUMMY VDD VSS dac_unit
xd_03_09 RING DUMMY VDD VSS dac_unit
xd_05_04 RING DUMMY VDD VSS dac_unit
xd_05_05 RING DUMMY VDD VSS dac_unit
xd_00_00 RING_LOW DUMMY VDD VSS dac_unit
xd_00_01 RING_LOW DUMMY VDD VSS dac_unit
xd_00_02 RING_LOW DUMMY VDD VSS dac_unit
xd_00_03 RING_LOW DUMMY VDD VSS dac_unit
xd_00_06 RING_LOW DUMMY VDD VSS dac_unit
xd_00_07 RING_LOW DUMMY VDD VSS dac_unit
xd_00_08 RING_LOW DUMMY VDD VSS dac_unit
xd_00_09 RING_LOW DUMMY VDD VSS dac_unit
xd_01_00 RING_LOW DUMMY VDD VSS dac_unit
xd_01_09 RING_LOW DUMMY VDD VSS dac_unit
xd_04_00 RING_LOW DUMMY VDD VSS dac_unit
xd_04_09 RING_LOW DUMMY VDD VSS dac_unit
xd_05_00 RING_LOW DUMMY VDD VSS dac_unit
xd_05_01 RING_LOW DUMMY VDD VSS dac_unit
xd_05_02 RING_LOW DUMMY VDD VSS dac_unit
xd_05_03 RING_LOW DUMMY VDD VSS dac_unit
xd_05_06 RING_LOW DUMMY VDD VSS dac_unit
xd_05_07 RING_LOW DUMMY VDD VSS dac_unit
xd_05_08 RING_LOW DUMMY VDD VSS dac_unit
xd_05_09 RING_LOW DUMMY VDD VSS dac_unit
.ends
