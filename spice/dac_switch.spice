* dac_switch: NMOS differential current switch of moolat. S takes the drains of a group of
* dac_unit cells; SW high steers the group's current to OUT, SW_N high steers it to DUMP (tied to VDD).
* units = the group's weight in unit cells (16, 8, 4, 2 or 1). Width is 0.42 um a unit, so every switch
* runs at the same current density and every group's S sits at the same voltage.
* Junctions: single finger, 0.29 um diffusion each side.
.subckt dac_switch OUT DUMP S SW SW_N VSS units=16
* OUT switch: L = 0.2, near the minimum for least gate charge (at L = 0.15 and W <= 0.84 um the kit's
* ff corner gives a negative Eta0; 0.42-6.72 um at L = 0.2 is clean in all four corners).
* 0.42 um a unit (W/L = 34 at 16 units): a drop under 1 mV at 2 uA in triode (OUT = 0.35 V), and a
* low Vgs when it saturates above OUT = 0.7 V
XMO OUT SW S VSS sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.2 ad={0.1218*units} as={0.1218*units}
+ pd={0.84*units+0.58} ps={0.84*units+0.58}
* dump switch: the same device, so S moves least when the group is steered
XMD DUMP SW_N S VSS sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.2 ad={0.1218*units} as={0.1218*units}
+ pd={0.84*units+0.58} ps={0.84*units+0.58}
.ends
