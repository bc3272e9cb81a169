moolat design review
====================

This is the project's review table. It names each finding of the plan's design review (R1 to R12
of the first round, R13 to R16 of the second, R17 to R27 of the third, R28 to R33 of the fourth)
and case 1 of the second
review, the findings V1 to V10 of the review of the dump-gate level, with the test or run that
answers each and that run's result, the planted faults, and the runs behind the figures with
their run time.

Runs named here:

- *The sign-off run*: ``make signoff`` inside the CI run, 2026-12-23 from 17:02 to 17:25 UTC:
  ``signoff run`` of every configuration in signoff/ (the five drawn blocks, then moolat) on commit
  b25295e. moolat, dac_array, dac_dumpdrive, dac_mirror and dac_switches ended SIGNOFF PASS;
  dac_bias ended SIGNOFF OPEN on its planted fault, a listed miss. Every block, the routed decoder
  too, is extracted in every transistor bench.
- *The power-down run*: the same on commit 2992311, 2026-12-23 from 10:57 to 11:34 UTC, with the
  same verdicts, before the benches' reference and solver were changed (Runs and run time).
- *The sign-off run of fadf588*: the same, 2026-12-23 from 06:32 to 06:50 UTC, before power-down,
  each configuration SIGNOFF PASS.
- *The drawn core's first sign-off run*: ``make signoff`` of 2026-12-22 from 17:03 to 17:26 UTC,
  each configuration SIGNOFF PASS, on the files of commit e3d4b3e, with the decoder from its gate
  netlist.
- *The dynamics run*: ``make dynamics`` of 2026-12-23 from 18:00 to 18:20 UTC on the files of commit
  3cdfaeb (b25295e's circuits and benches with a tidier decoder testbench): range, supply, power-up, wake and wake_range at the four corners, noise at tt and ss.
  Before power-down, the run of f1c9d62 (04:59 to 05:13 UTC) gave the figures quoted as such.
- *The release's sign-off run*: ``make signoff`` of 2026-12-22, started 02:10 UTC, on commit
  e4c82ac, with only the array drawn, the switches, mirror and bias from their schematics.
- *The tenth run*: ``signoff sim`` of inl and step at tt with ``MOOLAT_TOL_SCALE=10`` (every
  tolerance a tenth), 2026-12-21 23:48 UTC, extracted array.
- *The schematic run*: ``signoff sim signoff/moolat.toml inl --corner tt --schematic`` of 2026-12-21
  23:48 UTC.
- *The CI run*: ``bash .ci/run`` with CI=true and an empty HOME on a fresh clone of commit b25295e,
  2026-12-23 from 17:02 UTC: exit 0 after 1367 s on 8 cores. The run of 2992311 took 2209 s, and
  CI on landing stopped inl at ss after 30 minutes (Runs and run time); fadf588's took 1172 s.
- *The crossing run*: ``make crossings`` of 2026-12-23 from 18:22 to 18:40 UTC, on the files of
  commit 3cdfaeb: ``signoff sim`` of crossings/moolat.toml (ratio, compliance, step, fullscale) and
  of each drawn block's crossing configuration (its own bench) at eleven corners that the sign-off
  run leaves out, with every block, the routed decoder too, extracted. Every row held at every
  crossing.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - id
     - finding
     - test or run
     - result
   * - R1
     - The headroom stack left the cascode at its knee, and was checked at ss 0 C only.
     - compliance at the four corners, 1.6 V: fs_shift_lsb, unit_rout_gohm_high and _low at
       OUT = 0.35 V, and the margins m1_margin_mv_high and _low (V(N) - vdsat1 - 100 mV) and
       m2_margin_mv_high and _low (V(S) - V(N) - vdsat2 - 60 mV), each range.
     - The release's sign-off run, high range: fs_shift_lsb 0.101-0.109 LSB (limit 0.5),
       unit_rout_gohm_high 4.64-5.79 GOhm (budget 3.5), m1_margin_mv_high 24.5-40.7 mV,
       m2_margin_mv_high 28.2-67.7 mV. Low range (printed beside): fs_shift_low_lsb 0.171-0.202 LSB,
       unit_rout_gohm_low 16.4-18.6 GOhm, m1_margin_mv_low -13.6 to +0.3 mV: at low range M1 has
       about 50 mV less Vds and misses vdsat + 100 mV by up to 14 mV (ss); the rule is stated for
       high range, and the low range's full scale still moves 0.2 LSB at most.
   * - R2
     - The gradient could be missing, doubled or put on the wrong unit in the extracted array.
     - Every bench that holds the array alters each unit's M1 delvto to the kit's value, read once,
       plus dVt, reads it back and needs exactly 256 units, one per (r, c) (tcl/bench.tcl); on the
       extracted array each M1 is the device with a diffusion on the labelled net xu_RR_CC_n and its
       gate on VBN. tcltest reads xu_08_09 as (8, 9). Schematic run against release's sign-off run at tt.
     - gradient_units = 256 in every bench run of the release's sign-off, array and crossing runs.
       Extracted
       and schematic INL at tt agree within 1.3e-6 LSB at every code (Latin square, both ranges, and
       the sequential placement at high range; the schematic run's low-range sequential sweep did
       not finish, below). A scratch layout with one unit's M1 drawn at w = 13 um extracted that
       device, and no other, on that unit's labelled net.
   * - R3
     - Solver tolerance as large as the limits.
     - reltol 1e-6, abstol 1e-15 A, vntol 1e-9 V in DC decks, 1e-5, 1e-14 A and 1e-8 V in
       transients (bench::options); settling on the load source's current
       against a DC point at code 128. Tenth run of inl and step.
     - Tenth run: inl sweeps within 6e-7 LSB at every code (Latin and sequential, both ranges);
       step settle_high 0.0687 us against 0.0676 (1.5 %), settle_low 0.1744 against 0.1740 us
       (0.2 %), within 5 %. The transistor decoder's operating points do not converge at a tenth
       (they fall back to a transient operating point, also with itl1 = 2000 and with abstol kept),
       so the tenth run of inl stops at decoder_delta_lsb after its sweeps, and step takes its DC
       point at code 128 from the decoder's stand-in (notes/failures.md).
   * - R4
     - A failed operating point silently becomes a transient one; a range change is slow.
     - Every command bench fails on "Transient op started", an error line or a nodeset on a node
       that does not exist (bench::ngspice); inl prints vbn_shift_uv_high and _low; step runs each
       range from its own operating point.
     - No bench of the release's sign-off run fell back; vbn_shift_uv_high and _low at most
       0.0003 uV (limit 10 uV).
   * - R5
     - Tcl input checks let bad data through.
     - tcltest: sizes 15, 0, 1, 66, 100000, 08, 016, " 016 ", 0x10, "", 1e1, 16.0, words, -16, +16
       rejected; the extraction rejects NaN, Inf, a wrong count, a falling and a flat ramp, and
       reports magnitudes (tests/linearity.test, ramps in tests/cases).
     - tclsh tests/all.tcl: 119 passed, 0 failed (27 of them the SFDR measurement's).
   * - R6
     - The range-ratio budget left out the gradient.
     - ratio bench with the gradient at the four corners, transistor decoder.
     - fs_ratio 4.0016-4.0033 (limit 4.00 +- 1.5 %).
   * - R7
     - A settling budget by time constant can't hold for VBN, and VBC from 31 nA is slow.
     - VBC from a replica of 30 unit currents; step prints vbn_kick_uv_high and _low,
       vbc_kick_mv_high and _low and vbc_tau_us_high and _low (VBC's recovery from the carry's
       largest kick to 1/e of it), on the extracted array.
     - The release's sign-off run: vbn_kick_uv_high and _low 17-103 uV, vbc_kick_mv_high and _low
       0.43-3.2 mV, vbc_tau_us_high 0.015-0.029 us and vbc_tau_us_low 0.063-0.113 us (budget 0.3);
       settle_high 0.066-0.071 us, settle_low 0.174-0.210 us. The extracted group tracks (0.8 pF
       each) make the kicks three to ten times those of the first cut's schematic; settling is still
       about 28 times inside both rows.
   * - R8
     - The iq bench fixed neither range nor code.
     - iq: both ranges, codes 0 and 255, DUMP, IREF and the load on their own sources.
     - iq_ua 6.88 uA high range and 1.00 uA low range, codes 0 and 255 alike (tt; limit 15 uA).
   * - R9
     - dac_unit unreachable from the benches.
     - dac_array.spice includes dac_unit.spice.
     - Every bench of the release's sign-off run ran.
   * - R10
     - The switch's "in triode" budget can't hold at OUT = 1.2 V.
     - compliance prints s_margin_mv_high and _low = V(S) - (vdsat1 + 100 mV) - (vdsat2 + 60 mV) -
       50 mV at OUT = 1.2 V, 1.6 V.
     - s_margin_mv_high 489-566 mV, s_margin_mv_low 552-637 mV, four corners.
   * - R11
     - The cross term was handled by pairing, not by the row order.
     - Switching order is the first row's; tcltest of the running x y residual; inl prints the Latin
       square and the sequential placement side by side.
     - Residual 367 pitch^2 (1329 in symbol order). The release's sign-off run: inl_seq_lsb_high
       and _low 0.78-1.00 LSB against inl_lsb 0.081-0.108 LSB; dnl_seq_lsb_high and _low 0.44-0.57
       against 0.057-0.074 LSB.
   * - R12
     - Run time with a fresh operating point at every code.
     - One .dc sweep a range, each point from the last; inl and inl_mc print newton_per_code.
     - Sign-off run: newton_per_code 37.6-74.7 (inl) and 25.2-53.0 in all 50 inl_mc samples,
       within the budget of 80 (150.1 at ss in the power-down run, Runs and run time). The release's 76.7-100.7 and the 437.5 of its mismatch sample 44
       had one cause: under the HSPICE compatibility of signoff's start-up file ngspice solves
       every point of a .dc sweep as a new operating point from a cold start. The sweeps now read
       that file with Spectre compatibility in its place (bench::sweep_init, tests/units.test),
       which starts each point from the last and, as HSPICE's does, drops the kit's unused binning
       models; with no compatibility mode each device kept every bin and drew its mismatch in
       another order, so a seed gave another sample (notes/failures.md, run time).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - id
     - finding
     - test or run
     - result
   * - R13
     - Benches can't find the units once the array is drawn.
     - The layout writes a top-cell label xu_RR_CC_n on each unit's N metal; bench::find_units
       takes each M1 as the device with a diffusion on that net and its gate on VBN, and M2 with
       its gate on VBC; tcltest on tests/cases/extracted-array.spice (an extracted-style netlist):
       256 found, a missing and a doubled unit and a unit outside the array rejected.
     - tcltest passes (tests/units.test); gradient_units = 256 in every run on the extracted array.
   * - R14
     - The transistor decoder in the 256-code sweeps can't meet the iteration budget.
     - The sweeps keep the stand-in; inl compares it with the transistor decoder by operating points
       at codes 0, 127, 128 and 255 of both ranges.
     - decoder_delta_lsb 0.00029-0.00039 LSB at the four corners (plan: 0.01) on the decoder's gate
       netlist, where a .nodeset of every decoder node took a point from about 5000 Newton
       iterations to 115-180. With the routed decoder extracted and gmin 1e-12 S the points
       converge without nodesets (R25).
   * - R15
     - The routed decoder is neither the simulated nor the verified one.
     - flow/run.sh synthesises with synth/dac_decoder.tcl, fails unless gate2spice of that netlist
       equals the committed spice/dac_decoder.spice, and gives it to ORFS through
       SYNTH_NETLIST_FILES with every cell don't-touch, so the flow does not synthesise again. The
       flow bench lists the cells the flow added, fails if a gate cell lost its name or type, and
       runs tests/dac_decoder_tb.sv on the flow's final netlist.
     - The release's sign-off run: the decoder bench passes on the RTL and the gate netlist (0 of
       263,681
       vectors each) and the flow bench on the final netlist (decoder_failures 0). The flow added
       292 cells: 3 clkbuf_8 on LE, 30 taps and 259 fill; all 40 gate cells kept their names and
       types (dlxbp_1 latches included).
   * - R16
     - The VBC replica carries less than 1 uA at low range.
     - The plan states 30 unit currents (>= 0.9 uA) and a time constant <= 0.3 us; settle_low at
       every corner and at the crossings; vbc_tau_us_low in step.
     - vbc_tau_us_low 0.063-0.113 us at low range (release's sign-off run); settle_low
       0.174-0.210 us.
   * - case 1
     - No D-to-LE timing was defined, so the flow's setup and hold rows would time nothing.
     - The pin table states setup 5 ns before LE falls, hold 1 ns, LE high 5 ns;
       constraints/dac_decoder.sdc holds them. The flow must time them and fail on an untimed latch
       input.
     - The release's sign-off run, flow bench (OpenSTA on the routed decoder with its extracted
       parasitics,
       slow ss_100C_1v60 and fast ff_n40C_1v95 Liberty, 5 % derate): all 20 latches timed,
       untimed_latch_inputs 0 (the bench exits non-zero on any); setup slack 4.51 ns, hold slack
       0.49 ns, LE pulse slack 4.47 ns. A copy with one input's delays removed gave 1 untimed
       input.

Third round
-----------

The third round reviewed the release and the plan for the drawn core. R18, R23, R24 and R26 are
answered by the drawn core and its runs, and R17, R20, R21, R25 and R27 by the routed decoder, the
model's row and ``make dynamics``. R19 is answered in part and stands in signoff/pending under its
id; R22 is answered by the power-down mode (fourth round).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 31 31

   * - id
     - finding
     - severity
     - test or run
     - result
   * - R17
     - A RANGE change at code 255 is neither run nor stated (17.6-29.5 us on the release).
     - medium
     - ``make dynamics`` runs benches/range.tcl at the four corners outside CI
       (crossings/dynamics.toml):
       one transient with RANGE high to low and back by LE at code 255, each direction judged to
       0.5 LSB of the range it goes to, against a row of the project's own, range_settle <= 40 us.
     - Dynamics run: range_settle 25.0 to 29.9 us at the four corners (limit 40, met), high to low
       17.6 to 21.4 us. VBN moves by 52 to 65 mV. The release gave 17.6-29.5 us.
   * - R18
     - The carry is not the slowest step: 0 to 255 at high range settled in 2.63-6.10 us on the
       release, against 2 us.
     - high
     - Rows of the project's own, settle_fs_high <= 2 us and settle_fs_low <= 6 us, the worse of
       0 to 255 and 255 to 0, one transient a range at every corner on the extracted core, the
       carry row's band and load (benches/fullscale.tcl). The windows run past the limits and the
       bench fails if a step has not settled inside its window.
     - Sign-off run: settle_fs_high 0.092-0.108 us, settle_fs_low 0.155-0.224 us (255 to 0 within
       0.032 and 0.085 us). error_at_limit_lsb -0.068 to +0.013 LSB at the limit's time (a bench a
       range since f1c9d62, fullscale_high and fullscale_low).
   * - R19
     - The SFDR figure is static: the model samples the end of each update and carries no
       switching charge.
     - low
     - The datasheet names the figure static and says what the model leaves out.
     - Answered in the datasheet. The update-averaged figure and the model's switching charge are
       owed to the model's bias dynamics (signoff/pending, R19).
   * - R20
     - The model's agreement is a superposition check, so a slip that moves the transistors moves
       the model with them.
     - medium
     - The model bench prints fs_rout_mohm_high and _low from its block run, and a row of the
       project's own holds fs_rout_mohm_high to the compliance limit seen by the model, 0.85 V over
       0.5 LSB of 125 nA (fs_rout_high >= 13.6 MOhm). The row reads model_blocks, which runs the
       same block run alone (bench::model_full_scale), so that its fault does not rerun the model
       bench's sweeps. The fault bias_mirror_ten_times names that row too (signoff/moolat.toml).
     - Sign-off run: fs_rout_mohm_high 39.7-49.5 MOhm, fs_rout_mohm_low 86-114 MOhm. Under the
       fault, fs_rout_mohm_high 5.28 MOhm at ff: caught there, and 46.2-61.9 MOhm at the other
       corners, where the drain switches of power-down limit the overdriven branch (0.58-5.56 MOhm
       at all four before power-down).
   * - R21
     - Supply steps are not run.
     - medium
     - benches/supply.tcl in ``make dynamics``: VDD and DUMP from 1.8 to 1.6 V and back, each edge
       in 1 us, code 255, both ranges, at each corner's process and temperature.
     - Dynamics run: supply_step_lsb_high and _low 2.17 to 4.25 LSB, during the 1 us edges (1.84 to
       3.37 before power-down). The output is back within 0.5 LSB 1.06 to 1.88 us after the return
       edge, and at 1.6 V it differs by at most 0.10 LSB from its value at 1.8 V.
   * - R22
     - The plan has no power-down, and a wrist-worn front end sleeps between LED phases.
     - high
     - The power-down mode, built after the fourth round's review of its plan (R29-R33): pin PD,
       rows pd_iq, pd_out and wake.
     - Terms of its budget measured so far: VDG starts in 8.7-9.8 us at low range (V8), and a
       power-up settles 39.7 to 44.1 us after its ramp (R27).
   * - R23
     - The full-scale tail is VBN's: 45 fF from VBN to the group nets, swung 0.7-0.9 V, 31.5 fC;
       decoupling VBN is no remedy.
     - high
     - Both remedies. VBN and VBC run on metal 4 over metal-3 VSS plates, with 0.4 um holes round
       their via stacks (layout/dac_array.tcl); the array bench prints vbn_group_ff from the
       extracted netlist. The dump switches' gates swing to VDG, a replica of a dump switch on a
       unit-source copy (dac_bias), through a driver row (dac_dumpdrive), so a group's S node sits
       near OUT in both states; the switch bench prints s_swing_mv_high and _low.
     - vbn_group_ff 11.54 fF (release 44.8 fF; budget 18 fF, aim 10 fF). s_swing_mv_high and _low
       21-132 mV against about 0.8 V before: 11.54 fF x 0.13 V is under 2 fC into VBN (budget
       15.5 fC). vbn_kick_uv_high and _low on the full-scale steps 50-163 uV (release 660-1730 uV).
   * - R24
     - Planted faults stop testing once the blocks are drawn.
     - medium
     - The mirror and bias faults patch the drawing script and the netlist alike and are built by
       ``make build/layout/NAME.gds``, in the block's own configuration, aimed at its own row.
     - Sign-off run: mirror slip caught by mirror_ratio (4.571 at every corner), bias slip by
       fs_rout_high (5.28 MOhm at ff) but no longer by bias_compliance (0.147-0.360 LSB; a listed
       miss in signoff/pending), array slip by lvs, decoder slip by the decoder bench.
   * - R25
     - The decoder runs from its gate netlist, so signoff's table reads "met on the schematic".
     - medium
     - signoff/dac_decoder.view.toml gives dac_decoder the routed GDS (pins copied onto metal,
       labels as the netlist's ports, flow/pins.py) and the flow's final netlist converted by
       synth/gate2spice.tcl (taps and fill dropped, the clock buffers kept) as its schematic, with
       parasitics "c"; ``make signoff`` builds it first (``make routed``). The stale checks of
       benches/decoder.sh and flow/run.sh stay against the yosys netlist. The nodesets first
       mapped from the routed gates onto the extracted nets (four tcltest cases) were dropped in
       f1c9d62: each cost a walk of every node at every Newton load, and at gmin 1e-12 S every
       point converges without them (notes/failures.md, run time).
     - Sign-off run: signoff's table reads "met" on every row. decoder_delta_lsb, now between
       operating points of the stand-in and the extracted decoder at the same gmin, 2.0e-8 to 4.2e-8
       LSB. The extracted decoder's junctions needed gmin 1e-12 S in its decks (notes/failures.md). That gmin, in compliance's decks too, adds
       its conductance to the output: fs_shift_lsb 0.104-0.121 and fs_shift_low_lsb 0.189-0.223 LSB
       against 0.099-0.116 and 0.168-0.202 in the drawn core's first sign-off run. The routed
       decoder couples LE's fall and D's move into OUT for under 1 ns (feedthrough_na of
       fullscale_high and fullscale_low, 17.4-33.5 nA), so the full-scale rise is judged until LE
       falls for the next update.
   * - R26
     - The run-time budget does not close.
     - medium
     - A table of CPU-minutes by bench and corner (below, doc/cpu_minutes.tcl); CI's wall time on a
       fresh clone.
     - Sign-off run: moolat 122.2 CPU-minutes against the release's 178, with the routed decoder
       extracted and the pd and wake benches (235.9 in the power-down run); the full-scale benches
       22.4, over the 15 that new runs may add (signoff/pending, runtime_fullscale). CI run: 1367 s
       on 8 cores, within 30 minutes.
   * - R27
     - Power-up is not run: its peak sunk current (28-33 uA on the release) and settling.
     - medium
     - benches/powerup.tcl in ``make dynamics``: VDD and DUMP ramped from 0 in 10 us at code 128,
       both ranges, from every node at 0 V, the reference behind a compliance that follows its own
       supply.
     - Dynamics run: settled 51.3 to 60.7 us after the ramp, both ranges (39.7 to 44.1 before
       power-down). Peak sunk current 23.7 to 33.8 uA at high range against 15.7 uA settled (low
       range 12.5 to 19.6 against 3.9). VBC waits low until IREF has charged VBN.

Fourth round
------------

The fourth round reviewed the drawn core and the plan for power-down. R28 is answered by the step
and full-scale benches, R29 to R33 by the power-down mode as built (datasheet, Power-down), with the
pd and wake rows in CI and the corners' wake, cold starts and a wake after a RANGE update in the
dynamics run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - id
     - finding
     - test or run
     - result
   * - R28
     - Switching charge at low range is large and printed nowhere (the review's bench: 0 to 127 at
       low range 91 fC at tt and 173 fC at ff).
     - step prints charge_beyond_fc_high and _low and peak_beyond_ua_high and _low for 127 to 128;
       fullscale_high and fullscale_low print charge_beyond_fc and peak_beyond_ua, the larger of
       their two steps (bench::beyond, four tcltest cases).
     - Sign-off run at tt: 127 to 128 6.9 fC high and 37.2 fC low; full scale 41.6 fC high and 74.8 fC low, peaks 24.5-24.9 uA. The datasheet states them; no row.
   * - R29
     - The held VBN keeps dac_bias running in power-down.
     - Every branch of the bias opens in series (drain switches on XP1, XP2 and XP3, XR1's source,
       VDG's stack). The pd bench prints I(VDD) and I(DUMP) apart at every corner; row pd_iq at tt,
       and the planted fault restart_while_down, named by pd_iq.
     - Sign-off run: pd_iq 3.6 nA at tt (I(VDD) 2.3, I(DUMP) 1.2 nA), 0.12 uA at ff, 70 C (not a row); the fault gives 124 uA and is caught.
   * - R30
     - IREF and the diode's own current do not switch together, and an ideal reference into a pin
       that opens runs away.
     - Two holds that both carry IREF awake (XH1, XH2); the mirror's ring as the dummy diode, with
       its drains on VDD from release until the holds close; every bench's reference has a
       compliance and 1 pF (bench::reference). The wake bench prints VBN's step as the holds close.
     - Sign-off run, tt: VBN steps by 21 uV (high) and -29 uV (low) as the holds close; IREF moves by 1.5 mV (high) and 3.7 mV (low) between awake and down.
   * - R31
     - The wake budget leaves out the bias's restart.
     - DR and VDG hold on their own capacitance; VBC is restored by a fixed charge. The wake bench
       prints the restart times of VBC, DR and VDG.
     - Sign-off run, tt: VBC back to 1 mV in 1.56 us (high) and about 4.5 us (low), DR and VDG in 1.04 us (high); the holds close 6.45 us after release.
   * - R32
     - The wake charge counts M1's overlap only.
     - VBN isolated across both edges of the N nodes, the diode's with the array's; the wake bench
       prints the held VBN's error just before the holds close; wake row at tt, every corner in the
       dynamics run.
     - Sign-off run, tt: the held VBN is -10 uV (high) and +35 uV (low) from its level before entry
       just before the close, after -42 mV at entry; wake 1.08 us high and 6.46 us low against
       20 us. Dynamics run: wake 5.1 to 11.2 us at the four corners, the held VBN within -17 to
       +81 uV.
   * - R33
     - VBN can be held at the wrong level.
     - The latches open while LE and not PD; D7..D0 and RANGE timed against PD's rise
       (constraints/dac_decoder.sdc); the decoder bench's PD cases; the wake_range bench enters
       power-down 0.5 us after a RANGE update.
     - Decoder bench 0 disagreeing vectors; PD setup and hold slack 4.52 ns and 0.43 ns (flow
       bench). Dynamics run: the wake after a RANGE update takes 23.9 to 30.8 us at the four
       corners, that of a range change, and the datasheet states it.

The dump-gate level
-------------------

The level VDG and the driver row change the architecture, so the change was reviewed in the same
way: by reading its netlists and benches and by short runs at tt on the schematic core, whose logs
are not kept; the figures below are those runs' printouts as the review reported them.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - V1
     - VDG sags 0.19-0.23 V at a 255 to 0 step with 1.7 pF on it.
     - medium
     - VDG's MOS decoupling raised to about 5 pF.
     - Sign-off run: vdg_sag_mv_high and _low 83-99 mV at the four corners; both full-scale rows
       met.
   * - V2
     - The sag leaves a carry tail of -0.598 LSB at ss, low range, settling in 0.49 us.
     - medium
     - The same decoupling.
     - Sign-off run: settle_low 0.123-0.203 us at the four corners.
   * - V3
     - The full-scale bench's window after 255 to 0 ended before the limit, so a slow step could
       not be told from a settled one.
     - high
     - Windows of 2.5 us (high) and 6.5 us (low) each way; the bench fails on a step that has not
       settled inside its window.
     - benches/fullscale.tcl; sign-off run.
   * - V4
     - The bias draws more than its IQ share of 4 uA.
     - low
     - None: the VDG replica costs 0.8 uA; iq stays at half its limit.
     - dac_bias bench: 4.78-4.88 uA; iq 7.92 uA at tt (limit 15). signoff/pending,
       iq_budget_bias.
   * - V5
     - A pair's two switches stand off for 0.66-1.43 ns at a transition against the budget of
       0.2 ns, the driver row's delay.
     - low
     - None yet: the S dip it makes is small and both settling rows are met.
     - Sign-off run: s_dip_mv_high and _low 8.4-12.6 mV. signoff/pending, both_off_time.
   * - V6
     - BT's dump gate is at VDD, not VDG, which the netlist's comment did not say.
     - low
     - The comment in spice/dac_switches.spice says so: BT's S sits higher, and BT never reaches
       OUT.
     - Reading.
   * - V7
     - step's settling figures can be a few nanoseconds, which signoff read as a missing prefix.
     - low
     - as_printed for settle_high_us and settle_low_us in signoff/moolat.benches.toml.
     - Sign-off run.
   * - V8
     - VDG starts up in 8.7-9.8 us at low range, a term of a wake from power-down.
     - low
     - VDG holds on its own capacitance while down, its stack opened in series (R31).
     - Sign-off run, tt: VDG back to 5 mV 1.04 us (high) and 3.16 us (low) after release; dynamics
       run 0.67 to 4.34 us at the four corners.
   * - V9
     - The switch bench held the dump gates at VDD and left out the wire loads of OUT and VDG.
     - medium
     - The switch bench drives the dump gates from the driver row's stand-in at VDG; moolat.spice
       carries 30 fF on OUT and 20 fF on VDG.
     - Sign-off run, switches bench: switches_inl at most 3.0e-6 LSB.
   * - V10
     - The documents quoted VBN's coupling from the release.
     - low
     - The array bench's figure is quoted.
     - vbn_group_ff 11.54 fF.

Crossings
---------

The crossing run takes the ratio, compliance, step and fullscale benches and each drawn block's own
bench to eleven corners that the sign-off run leaves out, with the core extracted; the datasheet
(Crossings) gives its table. Every row held at every crossing: compliance 0.100-0.137 LSB,
settle_high 0.015-0.054 us, settle_low 0.106-0.231 us, settle_fs_high 0.076-0.108 us,
settle_fs_low 0.061-0.244 us, range_ratio 4.0014-4.0032, array_inl at most 0.109 LSB,
switches_inl at most 3.1e-6 LSB, mirror_ratio 3.9992 to 3.9994, bias_compliance 0.153 to 0.187 LSB
(VDG 1.08 V at sf_1v6_hot to 1.44 V at fs_1v6_cold, 4.78-4.88 uA), dumpdrive_levels at most
1.3e-5 mV (rise 0.55-0.99 ns, fall 0.20-0.44 ns). At the cold corners the low range's M1 misses
vdsat + 100 mV by up to 14.4 mV (m1_margin_mv_low, ff_1v6_cold), as at ss; its full scale still
moves at most 0.269 LSB over 0.35-1.2 V (sf_1v6_cold). vdg_sag_mv_high and _low 74-104 mV,
s_dip_mv_high and _low 7.7-13.9 mV, glitch_fc_high and _low -33 to +62 fC, and the full-scale
steps' vbn_kick_uv_high and _low at most 205 uV (sf_1v6_hot). No block stopped working, so no case
is listed.

The model
---------

The model bench runs, at each corner, a block run (the extracted array, mirror and bias, each
group through its own schematic dac_switch pair into its own source at 0.6 V and at 0.7 V, since
the drawn switch row has one OUT; BT dumped, as in the DAC; gradient applied), the model with the
currents and conductances of that block run, and the whole DAC on transistors, 256 codes of both
ranges into the TIA load. Sign-off run: inl_error_lsb 0.00025 to 0.00043 LSB (limit 0.15); the
model's own INL 0.081 to 0.108 LSB against the transistors' 0.081 to 0.108 LSB; fs_rout_mohm 39.7
to 49.5 MOhm at high range. The sfdr bench runs the block run of each of 50 mismatch samples at tt
and the model on a full-scale sine of 41 cycles in 4096 updates at 100 kS/s: SFDR 61.9 to 67.5 dBc
over both ranges in the 48 samples that ran, all at 50 dBc or more; in two, the block run's
operating point fell back to a transient one, so the stretch row is not measured
(signoff/pending, sfdr_stretch). tests/spectrum.test checks the measurement:
a spur at -60 dBc read within 0.5 dB, two spurs in either order, an ideal 8-bit sine inside the
bounds of its quantisation, and a record of the wrong length, a cycle count out of range or a NaN
rejected.

Planted faults
--------------

Each is a patch under tests/faults that signoff applies to a copy; its first lines say that it is a
deliberate test bug. A patch of a drawn block changes its drawing script and its netlist alike, so
lvs still matches, and is built by ``make build/layout/NAME.gds``. Sign-off run: five of six
caught; bias_mirror_ten_times no longer fails bias_compliance and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - patch
     - slip
     - caught by
   * - mirror_unit_on_range_drain
     - one of the mirror's eight fixed unit-equivalents wired to the range drain
     - mirror_ratio (dac_mirror): 4.571 at every corner, limit 3.94-4.06
   * - bias_mirror_ten_times
     - 280 copies in dac_bias's PMOS mirror where it has 28, so the VBC diode carries ten times its
       current
     - not caught by bias_compliance (dac_bias): 0.147-0.360 LSB, limit 0.5 (5.8-7.1 before
       power-down); a listed miss
   * - bias_mirror_ten_times, as bias_mirror_fs_rout
     - the same patch, named by the model's row in signoff/moolat.toml
     - fs_rout_high (moolat, model_blocks bench): 5.28 MOhm at ff, limit 13.6
   * - drain_on_neighbour_track
     - one unit's drain drawn onto its neighbour's group track
     - lvs (dac_array)
   * - thermometer_one_late
     - the thermometer's step k turns on at msb > k
     - decoder bench (moolat): 499,203 disagreeing vectors
   * - restart_while_down
     - RESTART made from PD_N in place of BIAS_OFF, so it is high while down and VDD reaches the
       dummy diode's drains through XV3
     - pd_iq (moolat, pd bench): 124 uA at tt, limit 20 nA

Budgets revised
---------------

The architecture's budgets were revised from what the first cut measured; the sign-off run's
figures:

- VBC time constant <= 0.3 us: vbc_tau_us_low at most 0.150 us (ss, low range).
- IQ share of the mirror 3 uA: the 24 range unit-equivalents carry 24 x 125 nA to VDD at high
  range; iq 7.92 uA high against 1.27 uA low. The bias's share of 4 uA is missed by 0.8 uA, the
  VDG replica (V4).
- Both switches of a pair off for at most 0.2 ns: missed with the driver row, 0.66-1.43 ns (V5);
  s_dip_mv_high and _low, the largest dip of a switched group's S node below both its settled
  levels, is 8.4-12.6 mV at the four corners.
- The carry glitch, printed by step as glitch_fc_high and _low (the integral of the load current's
  departure from its final value over the first 100 ns): -26 to +50 fC, against -137 to -380 fC in
  the release, whose group nets swung between OUT and the dump side.

Runs and run time
-----------------

Figures that the sign-off run prints beside its rows, over the four corners:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - figure
     - sign-off run
   * - sequential placement, INL (inl_seq_lsb_high and _low)
     - 0.78 to 1.00 LSB
   * - sequential placement, DNL (dnl_seq_lsb_high and _low)
     - 0.44 to 0.57 LSB
   * - decoder_delta_lsb, stand-in against the extracted decoder
     - 2.0e-08 to 4.2e-08 LSB
   * - newton_per_code (inl)
     - 37.6 to 74.7
   * - VBN over the sweep (vbn_shift_uv_high and _low)
     - at most 0.00002 uV
   * - unit output resistance at OUT = 0.35 V (unit_rout_gohm_high, _low)
     - 4.56 to 5.65 GOhm, 15.3 to 17.3 GOhm
   * - M1 margin (m1_margin_mv_high, _low)
     - 24.1 to 40.2 mV, -13.7 to 0.2 mV
   * - M2 margin (m2_margin_mv_high, _low)
     - 28.5 to 67.9 mV, 89.2 to 122.8 mV
   * - switch margin at 1.2 V (s_margin_mv_high, _low)
     - 489 to 612 mV, 554 to 684 mV
   * - low range full-scale change over OUT (fs_shift_low_lsb)
     - 0.189 to 0.223 LSB
   * - 127 to 128: VBN kick (vbn_kick_uv_high and _low)
     - 5.2 to 9.3 uV
   * - 127 to 128: VBC kick (vbc_kick_mv_high and _low)
     - 0.14 to 0.30 mV
   * - 127 to 128: VBC recovery (vbc_tau_us_high and _low)
     - 0.021 to 0.150 us
   * - 127 to 128: S dip (s_dip_mv_high and _low)
     - 8.4 to 12.6 mV
   * - 127 to 128: glitch (glitch_fc_high and _low)
     - -26 to +50 fC
   * - full scale: VBN kick (vbn_kick_uv of fullscale_high and fullscale_low)
     - 46 to 157 uV
   * - full scale: VBC kick (vbc_kick_mv)
     - 1.5 to 4.2 mV
   * - full scale: VDG sag (vdg_sag_mv)
     - 83 to 99 mV
   * - full scale: kick as LE falls and D moves (feedthrough_na)
     - 17.4 to 33.5 nA
   * - full scale: error at the limit (error_at_limit_lsb)
     - -0.068 to +0.013 LSB
   * - full-scale output resistance (fs_rout_mohm_high, _low)
     - 39.7 to 49.5 MOhm, 86 to 114 MOhm

gradient_units is 256 in every run. The values of each corner are in build/signoff/NAME/spec
(table.md, values.csv and each run's command.log) after a run.

CPU-minutes by bench and corner in the sign-off run, from the span of each run folder (``tclsh
doc/cpu_minutes.tcl build/signoff/moolat``; every ngspice run holds one thread), beside the totals
of the power-down run (2992311; the benches left blank there were not kept), of fadf588's run
before power-down and of the release. Compliance runs at 1.6 V at each corner.

.. list-table::
   :header-rows: 1
   :widths: 18 7 7 7 7 8 10 10 16

   * - bench
     - tt
     - ss
     - ss_hot
     - ff
     - total
     - 2992311
     - fadf588
     - release
   * - fullscale_high
     - 3.2
     - 2.5
     - 3.0
     - 2.8
     - 11.4
     - 20.2
     - 16.0
     - 23.3 (one bench)
   * - fullscale_low
     - 2.7
     - 2.7
     - 2.9
     - 2.8
     - 11.0
     - 21.2
     - 15.5
     -
   * - inl
     - 4.5
     - 5.1
     - 4.2
     - 3.8
     - 17.6
     - 36.6
     - 18.6
     - 42
   * - inl_mc (50 samples)
     - -
     - 30.8
     - -
     - -
     - 30.8
     - 66.1
     - 39.4
     - 59
   * - step
     - 2.6
     - 2.5
     - 2.6
     - 2.5
     - 10.3
     - 18.6
     - 14.6
     - 25
   * - pd
     - 2.6
     - 2.4
     - 2.1
     - 2.4
     - 9.4
     - 17.9
     - -
     - -
   * - wake
     - 7.8
     - -
     - -
     - -
     - 7.8
     - 11.7
     - -
     - -
   * - model
     - 1.3
     - 2.0
     - 1.5
     - 1.0
     - 5.8
     - 11.7
     - 6.4
     - 19
   * - model_blocks
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - 0.4
     -
     - 0.3
     - -
   * - sfdr (50 samples)
     - 11.1
     - -
     - -
     - -
     - 11.1
     - 20.5
     - 8.9
     - 18
   * - compliance (1.6 V)
     - 0.6
     - 0.6
     - 0.5
     - 0.6
     - 2.2
     -
     - 1.3
     - 15 with ratio, iq and flow
   * - ratio
     - 0.4
     - 0.4
     - 0.5
     - 0.4
     - 1.6
     -
     - 0.9
     -
   * - iq
     - 1.4
     - -
     - -
     - -
     - 1.4
     -
     - 1.1
     -
   * - decoder and flow
     - 1.2
     - -
     - -
     - -
     - 1.2
     -
     - 1.5
     -
   * - moolat, all
     -
     -
     -
     -
     - 122.2
     - 235.9
     - 124.4
     - 178

Power-down doubled the CPU time: the pd and wake benches added 29.6 CPU-minutes, and the code
sweeps took up to 150.1 Newton iterations a code at ss against 38 before, so that inl at ss took
16.7 minutes on this machine and CI on landing stopped it after signoff's 30 minutes. Two changes
took the run back to about fadf588's total, with every figure of inl equal to its last digit
(notes/failures.md):

- The benches' reference. A B source whose current was shaped by min and max of the pin's own
  voltage, though flat at every operating point, tripled the sweeps' iterations at ss together with
  the holds in IREF's path; found by replacing one part at a time in the extracted sweep. It is now
  an ideal 1 uA beside a clamp diode to half its supply (bench::reference): 17941 iterations for
  the high-range sweep at ss against 31979, and 24283 with an ideal source alone.
- The KLU solver in every deck (bench::options): the same sweep in 95 s against 186 s with the old
  reference, and in 66 s with both changes.

Earlier, four changes had taken the rows' CPU time down by 29 % (143.5 to 102.5 CPU-minutes, in
the runs of deb5775 and f1c9d62): no nodesets in the whole-DAC benches, the sweeps under Spectre
compatibility (bench::sweep_init), the full-scale bench a range a run, and the fs_rout_high row on
model_blocks (notes/failures.md, run time).

The full-scale benches still take 22.4 CPU-minutes, over the 15 that the drawn core's new runs may
add (R26, signoff/pending runtime_fullscale).

The release is commit 2d64f81, before the core was drawn: ``signoff run --release`` on
signoff/dac_array.toml and signoff/moolat.toml, 2026-12-22 from 02:37 to 03:02 UTC, each SIGNOFF
PASS, with only the array drawn. No release has been run on the drawn core. signoff/pending holds
no row of the specification. Its rows of the project's own are budgets of the architecture and the
findings owed to later work.

The CI run took 1367 s on 8 cores, within the 30 minutes allowed: the moolat rows took 1087 s
and its faults 147 s. Before it, the power-down run took 2209 s, and CI on landing 3612 s, where
it failed on inl at ss; fadf588's run took 1172 s, f1c9d62's 1370 s, deb5775's 1774 s and the
landing of d712de6 1872 s. Hosts differ, so the wall time is recorded and not gated.
