.subckt dac_switch OUT DUMP S SW SW_N VSS units=16
* junctions: one finger, 0.29 um of diffusion each side
* out switch: 0.42 um a unit, so every group's switch runs at one current density and every S sits
* at one voltage; W/L 34 at 16 units drops under 1 mV at 2 uA in triode (OUT 0.35 V) and has a low
* Vgs once it saturates above OUT 0.7 V
* L 0.2, not 0.15, because at 0.15 and W <= 0.84 um the kit's ff corner gives a negative Eta0;
* 0.42-6.72 um at 0.2 is clean in all four corners
XMO OUT SW S VSS sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.2 ad={0.1218*units} as={0.1218*units}
+ pd={0.84*units+0.58} ps={0.84*units+0.58}
* dump switch: the same device, so S moves least when the group is steered
XMD DUMP SW_N S VSS sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.2 ad={0.1218*units} as={0.1218*units}
+ pd={0.84*units+0.58} ps={0.84*units+0.58}
.ends
