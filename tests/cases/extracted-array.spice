* extracted-style dac_array for tests/units.test, written by tests/cases/extracted-array.tcl
.subckt dac_array T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B3 B2 B1 B0 BT VBN VBC VSS
X1 xu_00_00_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X2 T1 VBC xu_00_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X3 VSS VBN xu_00_01_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X4 T2 VBC xu_00_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X5 xu_00_02_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X6 T3 VBC xu_00_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X7 VSS VBN xu_00_03_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X8 T4 VBC xu_00_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X9 xu_00_04_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X10 T5 VBC xu_00_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X11 VSS VBN xu_00_05_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X12 T6 VBC xu_00_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X13 xu_00_06_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X14 T7 VBC xu_00_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X15 VSS VBN xu_00_07_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X16 T8 VBC xu_00_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X17 xu_00_08_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X18 T9 VBC xu_00_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X19 VSS VBN xu_00_09_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X20 T10 VBC xu_00_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X21 xu_00_10_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X22 T11 VBC xu_00_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X23 VSS VBN xu_00_11_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X24 T12 VBC xu_00_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X25 xu_00_12_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X26 T13 VBC xu_00_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X27 VSS VBN xu_00_13_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X28 T14 VBC xu_00_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X29 xu_00_14_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X30 T15 VBC xu_00_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X31 VSS VBN xu_00_15_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X32 B2 VBC xu_00_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X33 VSS VBN xu_01_00_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X34 T2 VBC xu_01_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X35 xu_01_01_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X36 T4 VBC xu_01_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X37 VSS VBN xu_01_02_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X38 T1 VBC xu_01_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X39 xu_01_03_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X40 T6 VBC xu_01_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X41 VSS VBN xu_01_04_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X42 T3 VBC xu_01_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X43 xu_01_05_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X44 T8 VBC xu_01_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X45 VSS VBN xu_01_06_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X46 T5 VBC xu_01_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X47 xu_01_07_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X48 T10 VBC xu_01_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X49 VSS VBN xu_01_08_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X50 T7 VBC xu_01_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X51 xu_01_09_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X52 T12 VBC xu_01_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X53 VSS VBN xu_01_10_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X54 T9 VBC xu_01_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X55 xu_01_11_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X56 T14 VBC xu_01_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X57 VSS VBN xu_01_12_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X58 T11 VBC xu_01_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X59 xu_01_13_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X60 B1 VBC xu_01_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X61 VSS VBN xu_01_14_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X62 T13 VBC xu_01_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X63 xu_01_15_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X64 T15 VBC xu_01_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X65 xu_02_00_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X66 T4 VBC xu_02_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X67 VSS VBN xu_02_01_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X68 T6 VBC xu_02_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X69 xu_02_02_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X70 T2 VBC xu_02_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X71 VSS VBN xu_02_03_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X72 T8 VBC xu_02_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X73 xu_02_04_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X74 T1 VBC xu_02_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X75 VSS VBN xu_02_05_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X76 T10 VBC xu_02_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X77 xu_02_06_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X78 T3 VBC xu_02_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X79 VSS VBN xu_02_07_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X80 T12 VBC xu_02_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X81 xu_02_08_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X82 T5 VBC xu_02_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X83 VSS VBN xu_02_09_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X84 T14 VBC xu_02_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X85 xu_02_10_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X86 T7 VBC xu_02_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X87 VSS VBN xu_02_11_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X88 BT VBC xu_02_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X89 xu_02_12_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X90 T9 VBC xu_02_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X91 VSS VBN xu_02_13_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X92 T15 VBC xu_02_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X93 xu_02_14_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X94 T11 VBC xu_02_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X95 VSS VBN xu_02_15_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X96 T13 VBC xu_02_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X97 VSS VBN xu_03_00_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X98 T6 VBC xu_03_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X99 xu_03_01_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X100 T8 VBC xu_03_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X101 VSS VBN xu_03_02_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X102 T4 VBC xu_03_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X103 xu_03_03_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X104 T10 VBC xu_03_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X105 VSS VBN xu_03_04_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X106 T2 VBC xu_03_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X107 xu_03_05_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X108 T12 VBC xu_03_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X109 VSS VBN xu_03_06_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X110 T1 VBC xu_03_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X111 xu_03_07_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X112 T14 VBC xu_03_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X113 VSS VBN xu_03_08_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X114 T3 VBC xu_03_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X115 xu_03_09_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X116 B3 VBC xu_03_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X117 VSS VBN xu_03_10_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X118 T5 VBC xu_03_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X119 xu_03_11_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X120 T15 VBC xu_03_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X121 VSS VBN xu_03_12_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X122 T7 VBC xu_03_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X123 xu_03_13_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X124 T13 VBC xu_03_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X125 VSS VBN xu_03_14_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X126 T9 VBC xu_03_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X127 xu_03_15_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X128 T11 VBC xu_03_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X129 xu_04_00_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X130 T8 VBC xu_04_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X131 VSS VBN xu_04_01_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X132 T10 VBC xu_04_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X133 xu_04_02_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X134 T6 VBC xu_04_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X135 VSS VBN xu_04_03_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X136 T12 VBC xu_04_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X137 xu_04_04_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X138 T4 VBC xu_04_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X139 VSS VBN xu_04_05_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X140 T14 VBC xu_04_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X141 xu_04_06_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X142 T2 VBC xu_04_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X143 VSS VBN xu_04_07_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X144 B3 VBC xu_04_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X145 xu_04_08_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X146 T1 VBC xu_04_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X147 VSS VBN xu_04_09_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X148 T15 VBC xu_04_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X149 xu_04_10_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X150 T3 VBC xu_04_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X151 VSS VBN xu_04_11_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X152 T13 VBC xu_04_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X153 xu_04_12_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X154 T5 VBC xu_04_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X155 VSS VBN xu_04_13_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X156 T11 VBC xu_04_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X157 xu_04_14_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X158 T7 VBC xu_04_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X159 VSS VBN xu_04_15_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X160 T9 VBC xu_04_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X161 VSS VBN xu_05_00_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X162 T10 VBC xu_05_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X163 xu_05_01_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X164 T12 VBC xu_05_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X165 VSS VBN xu_05_02_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X166 T8 VBC xu_05_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X167 xu_05_03_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X168 T14 VBC xu_05_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X169 VSS VBN xu_05_04_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X170 T6 VBC xu_05_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X171 xu_05_05_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X172 B2 VBC xu_05_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X173 VSS VBN xu_05_06_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X174 T4 VBC xu_05_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X175 xu_05_07_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X176 T15 VBC xu_05_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X177 VSS VBN xu_05_08_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X178 T2 VBC xu_05_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X179 xu_05_09_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X180 T13 VBC xu_05_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X181 VSS VBN xu_05_10_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X182 T1 VBC xu_05_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X183 xu_05_11_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X184 T11 VBC xu_05_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X185 VSS VBN xu_05_12_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X186 T3 VBC xu_05_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X187 xu_05_13_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X188 T9 VBC xu_05_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X189 VSS VBN xu_05_14_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X190 T5 VBC xu_05_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X191 xu_05_15_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X192 T7 VBC xu_05_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X193 xu_06_00_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X194 T12 VBC xu_06_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X195 VSS VBN xu_06_01_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X196 T14 VBC xu_06_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X197 xu_06_02_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X198 T10 VBC xu_06_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X199 VSS VBN xu_06_03_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X200 B3 VBC xu_06_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X201 xu_06_04_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X202 T8 VBC xu_06_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X203 VSS VBN xu_06_05_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X204 T15 VBC xu_06_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X205 xu_06_06_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X206 T6 VBC xu_06_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X207 VSS VBN xu_06_07_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X208 T13 VBC xu_06_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X209 xu_06_08_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X210 T4 VBC xu_06_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X211 VSS VBN xu_06_09_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X212 T11 VBC xu_06_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X213 xu_06_10_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X214 T2 VBC xu_06_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X215 VSS VBN xu_06_11_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X216 T9 VBC xu_06_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X217 xu_06_12_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X218 T1 VBC xu_06_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X219 VSS VBN xu_06_13_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X220 T7 VBC xu_06_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X221 xu_06_14_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X222 T3 VBC xu_06_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X223 VSS VBN xu_06_15_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X224 T5 VBC xu_06_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X225 VSS VBN xu_07_00_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X226 T14 VBC xu_07_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X227 xu_07_01_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X228 B3 VBC xu_07_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X229 VSS VBN xu_07_02_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X230 T12 VBC xu_07_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X231 xu_07_03_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X232 T15 VBC xu_07_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X233 VSS VBN xu_07_04_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X234 T10 VBC xu_07_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X235 xu_07_05_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X236 T13 VBC xu_07_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X237 VSS VBN xu_07_06_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X238 T8 VBC xu_07_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X239 xu_07_07_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X240 T11 VBC xu_07_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X241 VSS VBN xu_07_08_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X242 T6 VBC xu_07_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X243 xu_07_09_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X244 T9 VBC xu_07_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X245 VSS VBN xu_07_10_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X246 T4 VBC xu_07_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X247 xu_07_11_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X248 T7 VBC xu_07_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X249 VSS VBN xu_07_12_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X250 T2 VBC xu_07_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X251 xu_07_13_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X252 T5 VBC xu_07_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X253 VSS VBN xu_07_14_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X254 T1 VBC xu_07_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X255 xu_07_15_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X256 T3 VBC xu_07_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X257 xu_08_00_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X258 B1 VBC xu_08_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X259 VSS VBN xu_08_01_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X260 T15 VBC xu_08_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X261 xu_08_02_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X262 T14 VBC xu_08_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X263 VSS VBN xu_08_03_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X264 T13 VBC xu_08_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X265 xu_08_04_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X266 T12 VBC xu_08_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X267 VSS VBN xu_08_05_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X268 T11 VBC xu_08_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X269 xu_08_06_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X270 T10 VBC xu_08_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X271 VSS VBN xu_08_07_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X272 T9 VBC xu_08_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X273 xu_08_08_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X274 T8 VBC xu_08_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X275 VSS VBN xu_08_09_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X276 T7 VBC xu_08_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X277 xu_08_10_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X278 T6 VBC xu_08_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X279 VSS VBN xu_08_11_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X280 T5 VBC xu_08_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X281 xu_08_12_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X282 T4 VBC xu_08_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X283 VSS VBN xu_08_13_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X284 T3 VBC xu_08_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X285 xu_08_14_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X286 T2 VBC xu_08_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X287 VSS VBN xu_08_15_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X288 T1 VBC xu_08_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X289 VSS VBN xu_09_00_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X290 T15 VBC xu_09_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X291 xu_09_01_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X292 T13 VBC xu_09_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X293 VSS VBN xu_09_02_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X294 B3 VBC xu_09_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X295 xu_09_03_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X296 T11 VBC xu_09_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X297 VSS VBN xu_09_04_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X298 T14 VBC xu_09_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X299 xu_09_05_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X300 T9 VBC xu_09_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X301 VSS VBN xu_09_06_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X302 T12 VBC xu_09_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X303 xu_09_07_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X304 T7 VBC xu_09_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X305 VSS VBN xu_09_08_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X306 T10 VBC xu_09_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X307 xu_09_09_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X308 T5 VBC xu_09_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X309 VSS VBN xu_09_10_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X310 T8 VBC xu_09_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X311 xu_09_11_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X312 T3 VBC xu_09_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X313 VSS VBN xu_09_12_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X314 T6 VBC xu_09_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X315 xu_09_13_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X316 T1 VBC xu_09_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X317 VSS VBN xu_09_14_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X318 T4 VBC xu_09_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X319 xu_09_15_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X320 T2 VBC xu_09_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X321 xu_10_00_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X322 T13 VBC xu_10_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X323 VSS VBN xu_10_01_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X324 T11 VBC xu_10_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X325 xu_10_02_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X326 T15 VBC xu_10_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X327 VSS VBN xu_10_03_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X328 T9 VBC xu_10_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X329 xu_10_04_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X330 B2 VBC xu_10_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X331 VSS VBN xu_10_05_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X332 T7 VBC xu_10_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X333 xu_10_06_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X334 T14 VBC xu_10_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X335 VSS VBN xu_10_07_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X336 T5 VBC xu_10_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X337 xu_10_08_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X338 T12 VBC xu_10_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X339 VSS VBN xu_10_09_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X340 T3 VBC xu_10_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X341 xu_10_10_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X342 T10 VBC xu_10_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X343 VSS VBN xu_10_11_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X344 T1 VBC xu_10_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X345 xu_10_12_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X346 T8 VBC xu_10_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X347 VSS VBN xu_10_13_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X348 T2 VBC xu_10_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X349 xu_10_14_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X350 T6 VBC xu_10_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X351 VSS VBN xu_10_15_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X352 T4 VBC xu_10_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X353 VSS VBN xu_11_00_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X354 T11 VBC xu_11_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X355 xu_11_01_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X356 T9 VBC xu_11_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X357 VSS VBN xu_11_02_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X358 T13 VBC xu_11_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X359 xu_11_03_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X360 T7 VBC xu_11_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X361 VSS VBN xu_11_04_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X362 T15 VBC xu_11_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X363 xu_11_05_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X364 T5 VBC xu_11_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X365 VSS VBN xu_11_06_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X366 B3 VBC xu_11_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X367 xu_11_07_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X368 T3 VBC xu_11_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X369 VSS VBN xu_11_08_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X370 T14 VBC xu_11_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X371 xu_11_09_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X372 T1 VBC xu_11_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X373 VSS VBN xu_11_10_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X374 T12 VBC xu_11_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X375 xu_11_11_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X376 T2 VBC xu_11_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X377 VSS VBN xu_11_12_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X378 T10 VBC xu_11_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X379 xu_11_13_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X380 T4 VBC xu_11_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X381 VSS VBN xu_11_14_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X382 T8 VBC xu_11_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X383 xu_11_15_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X384 T6 VBC xu_11_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X385 xu_12_00_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X386 T9 VBC xu_12_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X387 VSS VBN xu_12_01_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X388 T7 VBC xu_12_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X389 xu_12_02_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X390 T11 VBC xu_12_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X391 VSS VBN xu_12_03_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X392 T5 VBC xu_12_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X393 xu_12_04_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X394 T13 VBC xu_12_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X395 VSS VBN xu_12_05_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X396 T3 VBC xu_12_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X397 xu_12_06_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X398 T15 VBC xu_12_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X399 VSS VBN xu_12_07_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X400 T1 VBC xu_12_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X401 xu_12_08_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X402 B0 VBC xu_12_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X403 VSS VBN xu_12_09_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X404 T2 VBC xu_12_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X405 xu_12_10_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X406 T14 VBC xu_12_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X407 VSS VBN xu_12_11_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X408 T4 VBC xu_12_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X409 xu_12_12_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X410 T12 VBC xu_12_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X411 VSS VBN xu_12_13_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X412 T6 VBC xu_12_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X413 xu_12_14_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X414 T10 VBC xu_12_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X415 VSS VBN xu_12_15_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X416 T8 VBC xu_12_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X417 VSS VBN xu_13_00_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X418 T7 VBC xu_13_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X419 xu_13_01_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X420 T5 VBC xu_13_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X421 VSS VBN xu_13_02_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X422 T9 VBC xu_13_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X423 xu_13_03_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X424 T3 VBC xu_13_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X425 VSS VBN xu_13_04_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X426 T11 VBC xu_13_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X427 xu_13_05_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X428 T1 VBC xu_13_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X429 VSS VBN xu_13_06_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X430 T13 VBC xu_13_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X431 xu_13_07_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X432 T2 VBC xu_13_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X433 VSS VBN xu_13_08_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X434 T15 VBC xu_13_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X435 xu_13_09_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X436 T4 VBC xu_13_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X437 VSS VBN xu_13_10_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X438 B2 VBC xu_13_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X439 xu_13_11_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X440 T6 VBC xu_13_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X441 VSS VBN xu_13_12_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X442 T14 VBC xu_13_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X443 xu_13_13_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X444 T8 VBC xu_13_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X445 VSS VBN xu_13_14_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X446 T12 VBC xu_13_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X447 xu_13_15_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X448 T10 VBC xu_13_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X449 xu_14_00_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X450 T5 VBC xu_14_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X451 VSS VBN xu_14_01_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X452 T3 VBC xu_14_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X453 xu_14_02_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X454 T7 VBC xu_14_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X455 VSS VBN xu_14_03_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X456 T1 VBC xu_14_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X457 xu_14_04_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X458 T9 VBC xu_14_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X459 VSS VBN xu_14_05_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X460 T2 VBC xu_14_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X461 xu_14_06_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X462 T11 VBC xu_14_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X463 VSS VBN xu_14_07_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X464 T4 VBC xu_14_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X465 xu_14_08_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X466 T13 VBC xu_14_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X467 VSS VBN xu_14_09_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X468 T6 VBC xu_14_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X469 xu_14_10_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X470 T15 VBC xu_14_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X471 VSS VBN xu_14_11_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X472 T8 VBC xu_14_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X473 xu_14_12_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X474 B3 VBC xu_14_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X475 VSS VBN xu_14_13_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X476 T10 VBC xu_14_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X477 xu_14_14_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X478 T14 VBC xu_14_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X479 VSS VBN xu_14_15_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X480 T12 VBC xu_14_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X481 VSS VBN xu_15_00_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X482 T3 VBC xu_15_00_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X483 xu_15_01_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X484 T1 VBC xu_15_01_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X485 VSS VBN xu_15_02_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X486 T5 VBC xu_15_02_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X487 xu_15_03_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X488 T2 VBC xu_15_03_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X489 VSS VBN xu_15_04_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X490 T7 VBC xu_15_04_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X491 xu_15_05_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X492 T4 VBC xu_15_05_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X493 VSS VBN xu_15_06_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X494 T9 VBC xu_15_06_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X495 xu_15_07_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X496 T6 VBC xu_15_07_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X497 VSS VBN xu_15_08_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X498 T11 VBC xu_15_08_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X499 xu_15_09_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X500 T8 VBC xu_15_09_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X501 VSS VBN xu_15_10_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X502 T13 VBC xu_15_10_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X503 xu_15_11_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X504 T10 VBC xu_15_11_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X505 VSS VBN xu_15_12_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X506 T15 VBC xu_15_12_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X507 xu_15_13_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X508 T12 VBC xu_15_13_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X509 VSS VBN xu_15_14_n VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X510 B3 VBC xu_15_14_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X511 xu_15_15_n VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X512 T14 VBC xu_15_15_n VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=3
X513 VSS VSS net_1 VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X514 VSS VSS net_1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=3
X515 VSS VSS net_2 VSS sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X516 VSS VSS net_2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=3
Cw0 B0 B1 9.27649e-14
Cw1 VBN VSS 1.5e-12
.ends
