# Design failures

Each: what failed, its cause, its fix. Newest last.

## Benches and tools
- **Gradient read-back failed on a good run.** The bench read `0.0030004Note:` as a unit's value.
  Cause: ngspice's stdout and stderr went to one log and a "Note:" line was written into the middle of
  an `echo`. Fix: stdout and stderr to two files (`.log`, `.err`); both are searched for errors.
- **Gradient read-back refused values that were right.** Cause: ngspice's `echo` prints six digits, and
  the check wanted 1 nV. Fix: the check allows 1e-5 of the value (or 1 nV), which still tells a missing,
  doubled or misplaced shift (0.1 mV and more) from a right one.
- **The load current came out negative.** Cause: the DAC sinks current out of the load source's + node,
  so `vload#branch` is minus the DAC's current; the extraction rejects a falling ramp. Fix: benches take
  its negative (`bench::sunk`).
- **yosys wrote `assign` lines for nets that alias an input**, which a SPICE netlist cannot hold.
  Fix: `splitnets`, `rename -hide` on non-port wires, then `opt_clean -purge` before writing.
- **In a yosys Tcl script, `proc` and `rename` are Tcl's own commands.** Fix: every yosys command is
  called as `yosys ...`.
- **The netlist converter refused a `conb_1` with an unused output.** Fix: an unused output gets a
  node of its own, `nc_xN_PIN`.
- **OpenSTA found no paths after a second `set_input_delay`.** Cause: without `-add_delay` it replaces
  the first. Fix: `-add_delay`.
- **A tcltest body left scratch folders in /tmp.** Cause: tcltest runs bodies at global level and a
  body reused the global `tmp`. Fix: the folder variable is `testdir`, in a folder of the run's own.

## Circuits and their simulation
- **The mirror's range switch and the IREF-VBN join stalled ngspice's Newton.** A DC sweep of a
  source the mirror does not see took 70 to 400 iterations a point and fell into gmin stepping.
  Cause: MOSFETs that carry no current in the diode node (the IREF-VBN join, an NMOS with its gate at
  VDD; the pass switch that took VBN to the 24 range gates): with them gone the same sweep took 7 a
  point. Fix: the join is a one-square metal-1 resistor (sky130_fd_pr__res_generic_m1), and the range
  is chosen at the drains of the 24 unit-equivalents, steered into the diode (low range) or to VDD
  (high range), so every unit-equivalent always conducts; at high range they take 3 uA from VDD.
- **A code sweep of the whole DAC with the transistor decoder in it took up to 600 iterations a code
  and fell back to a transient operating point at tt.** Cause: while the latches flip, Newton swings
  the switch lines through every level and leaves segment nodes with no path. The decoder alone
  also took minutes a range at ss (gmin stepping in DC; 5 minutes in a transient of 20 ns a code).
  Fix: the code sweeps (inl, inl_mc) drive the switch lines from a stand-in with the decoder's logic;
  the transistor decoder runs in the step, ratio, compliance and iq benches, and its logic is
  checked by the decoder bench. Listed in signoff/pending as inl_decoder.
- **gmin changed the iteration count of the analog sweeps ten-fold, not always the same way.** At
  1e-15 S the low-range sweep took 73 iterations a code with no gmin stepping (tt), against about
  700 with gmin stepping at the default 1e-12 S; 0 S was worse still. Fix: gmin = 1e-15 S in every
  deck of the benches (bench::options).
- **The trapezoidal rule rang by 25 mV on a settled logic output** at reltol 1e-4 and 4 ns steps;
  Gear integration did not ring but took 7 minutes. Not used: the decoder is no longer simulated
  alone (above).
- **A 1:30 PMOS mirror as one wide device gave 14:1.** Cause: at W = 60 um the kit's Vth is 43 mV
  above that of the 2 um device. Fix: 28 copies of the small device (m = 28, mult = 28).
- **The bias replica carried 8 % more than a unit.** Cause: without a cascode its Vds is 0.8 V, and
  DIBL raises its current. Fix: the mirror ratio takes it into account (28 x 1.08, about 30).
- **"Eta0 is negative" warnings at ss and ff.** Cause: nfet_01v8 at L = 0.15 um with W <= 0.84 um, and
  at W = 1 um with L = 0.2-0.25 um, in the ff corner. Fix: small devices are 0.42/0.2 or 1/0.2, and the
  switches 0.42 um a unit at L = 0.2 um, clean at all four corners.
- **The switch bench printed an S drop of 0 mV.** Cause: it took V(S) - V(OUT), and S sits below
  OUT while the group's current flows. Fix: V(OUT) - V(S).
- **The driver row's delay transient took 28 s a corner.** Cause: ngspice took the 2 ps print step
  as its largest time step. Fix: a 10 ps step, which gives the same delays within 0.3 ps.
- **Vectors lost between operating points.** After a second `op` in one control section, the earlier
  `let` vectors are gone. Fix: read values into echoed lines right after each analysis.
- **A DC sweep's later operating points could not be read** (`v(xdut.t1)` invalid). Cause: a `save`
  of one vector for the sweep held for the operating points after it. Fix: one `save` with every
  vector any analysis of the deck reads.

## Layout
- **Magic's DRC found LU.2 (n diffusion more than 15 um from a p tap) 1260 times.** Cause: only the
  ring tapped the substrate. Fix: every row's VSS line sits on a p-tap strip. KLayout's deck does not
  check the rule; Magic's full rules do.
- **The VSS shield did not shield.** Cause: it was drawn on metal 1 while the tracks, VBN and VBC are on
  metal 2: the top track had 79 fF to VBN and the bottom track 263 fF to VBC. Fix: metal-2 VSS lines on
  both sides of the track channel; T3 to VBN is now 3.5 fF, VBN to all group nets together 45 fF.
- **The T1 riser ran beside the VBC strap, 80 fF between them.** Fix: a metal-3 VSS line between the
  straps and the risers; 13.6 fF remain, mostly from the drain stubs crossing the VBC line.
- **The device generator printed "Box tool must be present".** Cause: a freshly loaded cell has no box.
  Fix: `box values 0 0 0 0` before each generator call.
- **Magic exits 0 after an error in its script.** Fix: `make layout` removes the GDS first and fails
  unless it is written again.
- **The mirror's first extraction had 122 nfets against 66 in its netlist.** Cause: the netlist held
  no dummies, and a dummy unit is no shorted device, since its node N is its own. Fix: the 28
  dummies of the mirror's ring are instances in spice/dac_mirror.spice too, as the array's are.
- **A full-scale step settled in 2.6-6.1 us at high range against 2 us.** Cause: 45 fF from VBN to
  the group nets, almost all where the metal-2 group tracks crossed under the metal-3 VBN straps at
  the array's sides (0.09 fF a crossing, 512 crossings); the charge decays with VBN's time constant
  of about 4 us. Fix: the VBN and VBC straps moved to metal 4 over a metal-3 VSS plate, 14.8 fF.
- **With the straps shielded, a full-scale step still settled in 2.6 us at ff, high range** (-0.58 LSB
  at 2 us). Cause: 14.8 fF from VBN to the group nets remained, and each group's S node still swung
  0.8 V, from VDD less the dump switch's Vgs to OUT; a run with that capacitance removed left
  -0.15 LSB, so the wiring was most of the tail. Fix: the dump gates are driven to VDG, a level made
  from a replica of the dump switch on a unit-source diode (dac_bias, dac_dumpdrive), so a dumped S
  sits within 0.1 V of OUT; and the VSS plate was widened over the dummy columns, 11.5 fF.
- **VDG on the VBC branch took XP2 out of saturation at 1.6 V, 0 C** (Vds 52 mV against a vdsat of
  72 mV, 25 % less current). Cause: VDG = VBC + the replica's Vgs reached 1.55 V. Fix: VDG has a
  branch of its own, eight more copies of XP1 into the replica on a copy of the unit source,
  1.25-1.37 V.
- **VDG sagged 0.19-0.23 V at a 255 to 0 step with 1.7 pF on it**, and at ss, low range, the carry
  left a tail of -0.598 LSB that settled in 0.49 us (review of the dump-gate level, schematic core).
  Cause: 19 dump gates charged from VDG at once, about 360 fC. Fix: about 5 pF of MOS decoupling;
  vdg_sag_mv 84-99 mV, settle_low 0.12-0.20 us.
- **The full-scale bench could not tell a slow 255 to 0 step from a settled one.** Cause: its window
  after the second update ended before the limit. Fix: windows of 2.5 and 6.5 us each way, and the
  bench fails on a step that has not settled inside its window.
- **The switch bench held the dump gates at VDD, and OUT and VDG carried no wire load.** Fix: the dump
  gates come from the driver row's stand-in at VDG; 30 fF on OUT and 20 fF on VDG in moolat.spice.
- **Magic's and KLayout's DRC found 122 metal-3 spacing errors around the plate.** Cause: metal 3
  wider than 3 um needs 0.4 um of space. Fix: 0.4 um holes around each strap's via stack.
- **The driver row's facing gate contacts broke poly.2** (KLayout 19, Magic 76). Cause: the two
  pads' poly stood 0.03 um apart. Fix: a poly bridge joins them.
- **Magic's diff/tap.10 failed 16 times at the driver row's ends.** Cause: the n-tap ran to the
  well's edge. Fix: the n-tap stops 0.2 um inside the well.
- **M1's source contact met its gate contact.** Cause: the generator's `polycov` narrows only the poly
  contact, not its metal 1. Fix: a metal-1 jog on the source.

## Benches on the drawn array
- **An operating point of the whole DAC with the transistor decoder took about 5000 Newton iterations**
  (dynamic gmin stepping, 45 s at tt). Fix: a `.nodeset` of every decoder node from its code
  (tcl/bench.tcl, the decoder's logic evaluated from its gate netlist); 115 to 180 iterations.
  A nodeset of the wrong range's latch brought the 5000 back, so each code and range has its own deck.
- **Nodesets on the decoder's outputs were ignored with a warning.** Cause: a subcircuit port is the
  parent's net (xdut.sw7), not xdut.xdec.sw7. Fix: ports take the top level's name, and a bench fails on
  a nodeset of a node that does not exist.
- **The transistor decoder's operating point does not converge at a tenth of the tolerances**
  (reltol 1e-7): Newton, both gmin steppings and source stepping fail, and ngspice falls back to a
  transient operating point; also with itl1 = 2000 and with abstol kept at 1e-15. Fix: step takes
  its settled point at code 128 from the decoder's stand-in (decoder_delta_lsb shows the two agree
  within 0.0004 LSB), and the rerun of inl at a tenth is judged on its sweeps.
- **A compliance sweep with the transistor decoder took 17 minutes at tt.** With the nodeset each
  point took about 150 iterations, and without it the low range fell into gmin stepping at every
  point. Fix: the compliance sweeps take the decoder's stand-in, as the code sweeps do.
- **Code sweeps fall into gmin stepping at every code in some runs** (newton_per_code 437.5 in
  mismatch sample 44 against 26-30 in the other 49; the schematic run's low-range sweeps at tt about
  700 a code, past signoff's 30 minutes). Attempts on sample 44, before the cause was found: itl2
  from 300 to 1000, still gmin stepping at every code; the code sources straight on D7..D0 without
  their 1 kOhm drivers, the same; gmin from 1e-15 to 1e-12 S, 71.3 a code, where the first cut found
  1e-12 ten times worse at tt.
- **With the core drawn, inl took 15 minutes a corner and CI ran out of signoff's 30 minutes** (inl
  at tt, an inl_mc sample at ss; newton_per_code 139.3 at tt). Cause: signoff's start-up file sets
  ngbehavior=hsa, and in HSPICE compatibility ngspice solves every point of a DC sweep as a new
  operating point from a cold start, with the matrix reordered, where it otherwise starts from the
  last point. Codes 128-223 at high range then fell into gmin stepping at 20 of 32 codes (8455
  iterations for 32 codes, against 407 with a nodeset of every node and 7105 for all 256 codes
  without the compatibility); itl2 from 1 to 300 changed nothing, since the sweep never calls the
  iteration it limits. This was also the cause of the entry above. Fix: the code sweeps read
  signoff's start-up file less its ngbehavior line (bench::sweep_init). inl at tt took 5.4 minutes
  with 30.8 iterations a code, every printed figure equal but the last digit of dnl_lsb and
  decoder_delta_lsb (0.00036061 to 0.00036067); an inl_mc sample at ss about a minute.

## The model
- **OpenVAF rejected token pasting in a macro** (`i_high_``name`): "not found in the current
  scope". Fix: the group macro takes the four parameter names as its arguments.
- **A thermometer step of width 0.05 in the model left 2e-9 of a group on or off** (tanh(10) is not
  1 in double precision). Fix: width 0.02, where tanh(25) is 1 to the last bit.
- **A fourth fault with the VBC diode at L = 30 um stopped ngspice** ("could not find a valid
  modelname"): the kit bins nfet_01v8 no longer than 20 um. Three slips tried at tt were caught by
  no row they were run against: the VBC diode at L = 6 um (the source's length copied; model and
  compliance met), the out switch at L = 2 um and 82 copies in the bias mirror (model met, 82 moving
  fs_rout_mohm from 43 to 58 at high range). The mirror at 280 copies is the fault kept: iq 39 uA.

## The decoder's flow
- **The clock-tree step stopped on a don't-touch latch** (ODB-0370). Fix: the mark is lifted for
  that step alone (flow/lift.tcl, flow/keep.tcl), and the timing repair runs after it once the mark
  is back.
- **global_connect skips don't-touch cells**, so their supply pins were left open in the netlist
  (LVS 235 nets against 75). Fix: the mark is lifted around the power-grid step.
- **ORFS's write_ref_sdc.tcl redefines LE at global route by its period alone**, so every stage after
  routing timed a 5 us LE pulse instead of 5 ns. Fix: the SDC is read again after global route.
- **KLayout wrote its report relative to the input's folder and the bench found none.** Fix: absolute
  paths, and the bench fails unless the report exists.
- **An untimed pin was counted once for each corner.** Fix: counted once.

## Plots
- **gnuplot is not installed on this host.** Fix: doc/plots/Makefile installs gnuplot-nox from
  Debian when gnuplot is missing.
- **report.json holds no time of its own.** The plots take the run's date from the file's
  modification time.

## The routed decoder in the benches
- **With the extracted decoder, every operating point fell back to a transient one** (dynamic and
  true gmin stepping and source stepping failed; ratio at tt took 4.5 minutes and its transient
  point gave a full scale 12 % high). The decoder alone took 150 Newton iterations from its
  nodeset and needed gmin stepping without it, against 59 and 58 for the gate netlist. Cause: the
  extracted devices carry junction areas, which the kit's cell netlists lack, and the benches ran at
  gmin 1e-15 S (1e-14 failed too). Fix: the decks with the transistor decoder run at ngspice's
  default of 1e-12 S (39 iterations); the code sweeps keep 1e-15 S with the stand-in. Full scale
  moves by 0.4 nA (0.003 LSB) between the two, so decoder_delta_lsb now compares operating points
  of the stand-in and the decoder at the same gmin.
- **The whole-DAC benches took half as long again with the extracted decoder** (moolat 194
  CPU-minutes against 142; inl 42 against 21), and the sign-off run's moolat took 37 minutes. An
  operating point from the decoder's nodeset alone took 803 Newton iterations (99 s) at tt, low
  range, and 716 with gmin stepping (104 s) at ff, high range. VBN and VBC set as well helped at
  low range (29 iterations) but sent tt's high range into gmin stepping (396 against 39). Fix: every
  node of the analog core is set from the stand-in's operating point at the code (bench::core_nodeset),
  23 iterations and 14 s at ff, high range. CI then took 1774 s, with the full-scale bench's four
  runs started last. Neither listing the benches nor including the project's rows first changed
  signoff's order (inl and inl_mc still started first), so both were left as they were.
- **decoder_delta_lsb printed 0**: echo gives six digits, 1e-4 LSB at high range. Fix: the currents
  are printed to the start-up file's ten digits (bench::printed).
- **With the routed decoder, fullscale's settle_low_us read 6.40 us at tt** (the row's limit is 6).
  The low range settled within 0.2 us, but LE's fall before the next update and D's move while the
  latches hold kicked OUT by up to 17 nA (0.5 LSB is 15.3 nA) for under 1 ns, and the bench took the
  last excursion before the next update's LE rise. Cause: the extracted decoder couples its
  inputs' edges into the switch lines. Fix: the rise is judged until LE falls for the next update,
  and the kick is printed apart (feedthrough_na).

## Run time
- **CI took 1872 s on the landing's machine and 2370 s in a second run here**, over its 30
  minutes. Three causes, each measured on decks of the sign-off run, and a fourth below; the fixes
  follow.
- **The nodesets cost more than they saved.** An operating point with the extracted decoder and
  662 nodesets spent 14 s in 24 Newton loads, 0.6 s a load against 7 ms without nodesets. Cause:
  ngspice clears each nodeset's matrix row by walking every node (10,589 here), at every load while
  the nodesets hold. At gmin 1e-12 S they are not needed: without them the 32 operating points of
  decoder_delta_lsb at the four corners converged in 42 to 794 iterations (gmin stepping in 10),
  none fell back to a transient one, and their currents moved by at most 5e-14 A (4e-7 LSB at
  high range); the twelve starting points of the range and supply benches converged too. Fix: no
  nodesets in the whole-DAC benches; the decoder's levels and their mapping onto the extracted
  nets, which served only the nodesets, are gone with their tests. inl took 3.6-5.0 minutes a
  corner in the sign-off run against 6.9-8.0.
- **A sweep without a compatibility mode spent 41 of its 52 s reading the netlist** (an inl_mc
  sample). Cause: ngspice drops the kit's unused binning models from each device only under HSPICE
  or Spectre compatibility, so every device carried every bin. It also drew each device's mismatch
  in another order than signoff's hsa does, so a seed gave another sample (0.52 LSB apart at a
  code, sample 1 at ss), while without mismatch the two agree within 1.1e-5 LSB. Fix: the sweeps
  run under ngbehavior=spe, which drops the unused bins as hsa does and, unlike hsa, starts each
  point from the last. The sample took 38 s and equals hsa's within 5e-7 LSB. The 50 samples now
  draw as under hsa: all 50 pass, the worst INL 0.341 LSB and DNL 0.275 LSB against 0.302 and
  0.258 before. The compliance sweeps, which ran under hsa, take the same file: 33 s against 81
  at tt.
- **The full-scale bench ran last, alone.** signoff starts benches in the order of the rows that
  read them, locked rows first, so fullscale's four runs of about six minutes (its two ranges in
  turn) held four of the eight workers while the rest stood idle. Fix: a bench a range,
  fullscale_high and fullscale_low, eight runs of about three minutes side by side. CI then took
  1370 s (the rows 822 s, the faults 421 s).
- **A later CI run took 1882 s**, on a slower hour of this machine: one inl_mc deck took 50 s
  where it had taken 38. The faults alone took 421-549 s after the rows, all of it the bias fault's
  rerun of the model bench at ss_hot, whose faulted transistor sweep fell into gmin stepping at 47
  codes of the high range (itl2 at 50 cut that sweep from 454 s to 332 s, at 1000 it ran longer).
  Fix: the fs_rout_high row reads the model's full scale from a bench of its own, model_blocks,
  which runs the model's block run alone (bench::model_full_scale, which the model bench prints
  too); the fault reruns that bench. CI then took 1172 s, the faults 25 s, in an hour whose decks
  ran a fifth slower than f1c9d62's.
- **A looser charge tolerance was tried and dropped.** chgtol at ngspice's default of 1e-14 C took
  the high range's full-scale transient from 156 s to 59 s at tt, but moved its rise from 0.089 to
  0.077 us and the current by up to 1.7 LSB during the step (1e-15: 96 s, 0.86 LSB), so the
  tolerances stay those of design review R3.

## Long records (make dynamics)
- **The range bench's first window ran up to the second update** and failed at tt: LE's falling
  edge kicks the sunk current by 0.8 LSB of the low range (24 nA) for about 60 ps (1.0 LSB at ff).
  Fix: the window ends 200 ns before the second update.
- **The supply bench's low-range operating point fell back to a transient one at tt** with the
  decoder's nodeset alone. Fix: VBN and VBC were set from the settled point too (range as well);
  since the nodesets were dropped (Run time, above) both points converge without any.
- **concat split deck lines at their spaces**, and ngspice read "40n" as a command. Fix: the lines
  are built with list.

## Output noise
- **With the transistor decoder, the noise analysis's own operating point fell back to a transient
  one** (59,094 iterations, 700 s), although an op just before it converged in 66. Fix: the noise
  deck takes the logic's stand-in, whose sources are noiseless, as the decoder's noise does not
  reach OUT with the switch gates at the rails.
- **ngspice-45's wrdata of a noise plot writes the frequency column twice**, and a reader keyed by
  name interleaved them (the first 10 Hz figure was wrong). Fix: each name reads its first column.

## Power-down
- **A supply switch on the bias's pmos sources did not hold DR.** With the sources floating, DR
  followed them down through the copies' gate-source capacitance, from 0.80 to 0.31 V, and VBC came
  back with DR's 1-4 us time constant. Fix: switches in the copies' drains, sources on VDD, so that
  each copy keeps its Vsg while down.
- **The PMOS drain switches at L 0.15 leaked 3.3 nA each at ff, 70 C.** DR rose by 0.46 V and VDG by
  0.34 V in 1 ms, VBC sagged at release, and the wake took 17 us. Fix: L 0.5, about 1 pA.
- **VBC's restart on XP2's current (0.95 uA at low range into about 5 pF) left the held VBN 5.6 mV
  low when the timer closed the holds**, and the loop took some 10 us to remove it. Fix: a fixed
  charge, four 10 x 10 capacitors charged to VDD while down and shared with VBC at release; VBC is
  back within about 0.1 us and XD and XP2 trim the rest.
- **With the diode's cascodes switched off while the holds were open**, its N nodes' step landed
  at one VBN level at entry and at another at the close: 0.58 mV (4 LSB) on VBN after the close.
  Fix: the diode's cascodes stay on VBC, so that the diode's step cancels on the held node with the
  array's, and the held VBN returned within 0.03 mV at tt.
- **The dummy diode and the diode sank IREF together once VBC was back**, and the pin's node fell
  by 44-50 mV in a microsecond (the dummy's current falls by e for every 35 mV); at the close the
  pin's 1 pF moved VBN by 0.3-0.5 mV. Fix: from release until the close the dummy's drains go to
  VDD, so that its units keep their state, and DUMMY holds the pin's level on its 18 pF of gates.
- **The ring's own cascodes as the dummy's switches put 0.5 pC on DUMMY at release** (32 mV).
  Fix: small drain switches (1 x 0.2 um) between DUMMY and the ring's drains, about 1 fC.
- **The trapezoidal rule rang by about +-23 nA from step to step** around a supply current of
  2 nA while down, and with 5 us steps the current even read as flowing into VDD. Fix: the pd bench
  integrates with Gear and takes the mean over its window.
- **While down, the 255 cascodes of the groups steered to OUT leaked 1.15 nA from OUT at ff,
  70 C** (0.60 nA at tt, 0.86 nA at ss_hot), over the 1 nA limit. Fix: the decoder steers every
  group to DUMP while PD is high, where each out switch sees OUT on its source with its gate at VSS.
- **The latch enable le && !pd came out of synthesis as one nor2b_1 driving all 20 latch gates.**
  Unplaced at ss_n40C_1v28 it needed 1.18 ns of hold, over the 1 ns of the constraints, and a
  6.0 ns LE pulse, over 5 ns. Fix: synthesis swaps it for nor2b_4 (0.72 ns, 3.19 ns) and stops the
  build if another gate is chosen there.
- **A yosys selection `%ci2:+[GATE,Y]` in the Tcl script was read as command substitution**
  ("invalid command name GATE,Y"). Fix: the argument is braced.
- **OpenSTA has no all_fanin, and get_fanin -startpoints_only from a latch's gate pin returned the
  pin itself.** Fix: flow/sta.tcl walks nets and their drivers back to the ports.
- **The untimed-gate check would not have seen PD as a plain input**, since every latch gate still
  carried LE's clock. Fix: each port that reaches a latch gate must be a clock that arrives there.
- **The decoder testbench's first PD case expected the code written before power-down** where the
  last value written while down differed; 1536 vectors disagreed. Fix: D and RANGE are set to the
  expected values before PD falls.
- **The switch lines' gating came out of abc as nor2b_1 cells** where a matched pair was wanted.
  Cause: the selection `o:sw o:sw_n %ci1` expanded only sw_n, since yosys's selection operators act
  on the top of the stack. Fix: `%u` before `%ci1`, and a map of each line's pair before abc.
- **A count of the gating cells stopped synthesis of the planted thermometer fault** (36 cells, one
  line constant) instead of letting the bench fail. Fix: checks of each pair's structure.
- **The map file left coarse `$not` cells**, which `check -assert` let through, and with an explicit
  inverter cell but no `opt_expr` abc put in 19 buffers. Fix: the inverter cell, then `opt_expr`.
- **CTS built a clock tree on PD**, about ten buffers and dummy loads, since the tree builder takes
  every pin on a clock's net as a sink and ignores `set_sense`; with an earlier pairing it cloned
  PD's inverter 19 times and the netlist converter met an unknown net. Fix: `set_cts_config
  -skip_nets pd` in a pre-CTS hook, and the converter accepts the dummy loads (`clkload`).
- **The whole-DAC code sweeps fell into gmin stepping** at up to eight codes a sweep, and the inl
  bench took 66.6 Newton iterations a code at tt against 30.8 before power-down was added. Cause,
  found by replacing devices one group at a time in the extracted netlist: the PMOS drain switches
  of XP1 and XP2, gate at VSS, sat at the edge of saturation with P1D and P2D floating up to their
  Vsg, and FIXED floated between two off switches. Fix: XS1 and XS2 are NMOS on BIAS_ON, in triode
  while awake, and XFP holds FIXED at VDD except from release until the holds close. Keepers of
  1 GOhm on DUMMY and the ring's drains did not help, so those nodes still float while awake.
- **The planted fault of dac_bias (XP2's copies ten times) is no longer caught** by bias_compliance
  (0.147 to 0.360 LSB against 0.5). Cause: the nmos drain switch XS2 works as a source follower
  under the fault, so P2D rises to about 1.59 V and VBC by only 30 to 150 mV, where it rose by
  0.5 V before. Kept as a listed miss in signoff/pending; the design is not weakened to show it.
- **inl at ss did not finish within signoff's 30 minutes on CI** (16.7 minutes here, 150 Newton
  iterations a code, against 4.1 minutes and 38 before power-down). Cause, found by swapping one
  part at a time in the extracted sweep at ss: the benches' reference, a B source whose current was
  shaped by min and max of the pin's own voltage, and the holds in IREF's path; with the reference
  an ideal source the high-range sweep took 24283 iterations against 31979, with the holds as
  resistors as well 14687. Fix: the reference is an ideal source with a clamp diode to half its
  supply (17941 iterations), and every deck uses the KLU solver: with KLU alone the sweep took 95 s
  against 186 s, and with the new reference as well 66 s. The holds stay MOSFETs.
- **PD's release edge was two pwl points at one time**: `format %g` wrote 1.002001 ms as 1.002 ms.
  Fix: bench::pd_wave writes twelve digits, with a tcltest case on the release edge.
