.include "dac_switch.spice"

.subckt dac_switches OUT DUMP T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B3 B2 B1 B0 BT
+ SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18
+ SW_N0 SW_N1 SW_N2 SW_N3 SW_N4 SW_N5 SW_N6 SW_N7 SW_N8 SW_N9 SW_N10 SW_N11 SW_N12 SW_N13 SW_N14
+ SW_N15 SW_N16 SW_N17 SW_N18 VDD VSS
xsw_t1 OUT DUMP T1 SW0 SW_N0 VSS dac_switch units=16
xsw_t2 OUT DUMP T2 SW1 SW_N1 VSS dac_switch units=16
xsw_t3 OUT DUMP T3 SW2 SW_N2 VSS dac_switch units=16
xsw_t4 OUT DUMP T4 SW3 SW_N3 VSS dac_switch units=16
xsw_t5 OUT DUMP T5 SW4 SW_N4 VSS dac_switch units=16
xsw_t6 OUT DUMP T6 SW5 SW_N5 VSS dac_switch units=16
xsw_t7 OUT DUMP T7 SW6 SW_N6 VSS dac_switch units=16
xsw_t8 OUT DUMP T8 SW7 SW_N7 VSS dac_switch units=16
xsw_t9 OUT DUMP T9 SW8 SW_N8 VSS dac_switch units=16
xsw_t10 OUT DUMP T10 SW9 SW_N9 VSS dac_switch units=16
xsw_t11 OUT DUMP T11 SW10 SW_N10 VSS dac_switch units=16
xsw_t12 OUT DUMP T12 SW11 SW_N11 VSS dac_switch units=16
xsw_t13 OUT DUMP T13 SW12 SW_N12 VSS dac_switch units=16
xsw_t14 OUT DUMP T14 SW13 SW_N13 VSS dac_switch units=16
xsw_t15 OUT DUMP T15 SW14 SW_N14 VSS dac_switch units=16
xsw_b3 OUT DUMP B3 SW18 SW_N18 VSS dac_switch units=8
xsw_b2 OUT DUMP B2 SW17 SW_N17 VSS dac_switch units=4
xsw_b1 OUT DUMP B1 SW16 SW_N16 VSS dac_switch units=2
xsw_b0 OUT DUMP B0 SW15 SW_N15 VSS dac_switch units=1
* BT always dumped, so that its unit carries current as the others do; its dump gate is at VDD, not
* VDG, which puts its S above a dumped group's, and BT never reaches OUT
xsw_bt OUT DUMP BT VSS VDD VSS dac_switch units=1
.ends dac_switches
