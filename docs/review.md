# moolat: design review table

Each finding of the plan's design review ("Design review of the plan", table R1 to R12) with the
test or run that answers it here, and that run's result. Figures name their run; "the sign-off run"
is `signoff run signoff/moolat.toml` of 2026-12-21, started 20:17 UTC, on commit dbb2c53 on this tree (schematic netlists: the array is not
drawn yet), whose figures are in build/signoff/moolat/report.json and in the README's table.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | headroom stack left the cascode at its knee, checked at ss 0 C only | compliance bench at the four corners, 1.6 V: fs_shift_lsb, unit_rout_gohm at OUT = 0.35 V, and the margins m1_margin_mv (V(N) - vdsat1 - 100 mV), m2_margin_mv (V(S) - V(N) - vdsat2 - 60 mV) | fs_shift_lsb 0.101-0.109 LSB (limit 0.5), unit_rout_gohm 4.64-5.78 GOhm (budget 3.5), m1_margin_mv 24.8-41.0 mV and m2_margin_mv 28.7-68.2 mV, all four corners at 1.6 V, high range. At low range V(N) is 44-54 mV lower and M1 misses vdsat + 100 mV by up to 14 mV (tt, ss; block deck); the rule is stated for high range |
| R2 | gradient missing, doubled or misplaced | every bench that holds the array alters each unit's delvto to the kit's value read once plus dVt, reads it back and checks exactly 256 units, one per (r, c), else exits non-zero (tcl/bench.tcl); inl prints gradient_units; tcltest reads xu_08_09 as (8, 9) (tests/placement.test) | gradient_units = 256 in every bench run of the sign-off run; the 08/09 case passes in tcltest. The extracted half (schematic against extracted within 0.05 LSB, devices found by their labelled N nodes) is owed by the issue that draws the array |
| R3 | solver tolerance as large as the limits | reltol 1e-6, abstol 1e-15, vntol 1e-9 in the DC decks, 1e-5/1e-14/1e-8 in transients (bench::options); settling read on the load source's current against a DC point at code 128; rerun of inl and step at a tenth of the tolerances (MOOLAT_TOL_SCALE = 10) | inl at tt rerun at a tenth: every code's INL within 6e-7 LSB, max |INL| and |DNL| equal to five digits (Latin high and low, sequential high). step at a tenth: its DC point at code 128 fell back to a transient operating point, so no figure: open, signoff/pending r3_step |
| R4 | a failed operating point becomes a transient one; a range change is slow | every command bench fails on "Transient op started" or any ngspice error line (bench::ngspice); inl prints vbn_shift_uv; step runs each range's transient from its own operating point | no bench of the sign-off run fell back; vbn_shift_uv at most 0.0004 uV (limit 10 uV: in a DC point VBN carries only gates); step runs each range from its own operating point |
| R5 | Tcl input checks let bad data through | tcltest: sizes 15, 0, 1, 66, 100000, 08, 016, " 016 ", 0x10, "", 1e1, 16.0, words, -16, +16 rejected with the value and the rule in the message; the extraction rejects NaN, Inf, a wrong count (255, 257), a falling and a flat ramp, and reports max magnitudes (tests/linearity.test, ramps in tests/cases) | all pass in tcltest (83 passed, 0 failed) |
| R6 | range-ratio budget left out the gradient | ratio bench with the Latin-square gradient at the four corners; units in weak inversion in both ranges, so gm/Id is alike | fs_ratio 4.0016-4.0033 at the four corners (limit 4.00 +- 1.5 %) |
| R7 | settling budget by time constant can't hold for VBN; VBC from 31 nA is slow | VBC from a replica of 30 unit currents (3.8 uA high, 0.95 uA low), step bench prints vbn_kick_uv and vbc_kick_mv (schematic) | vbn_kick_uv 2.6-9.8 uV, vbc_kick_mv 0.16-0.60 mV, settling 0.02-0.06 us, schematic at the four corners; the VBC time constant misses its 0.2 us budget at low range (0.21-0.24 us, block deck): signoff/pending vbc_tau; on extracted nets owed by the issue that draws the array |
| R8 | iq bench fixed neither range nor code | iq bench: both ranges, codes 0 and 255, DUMP, IREF and the load on their own sources, four iq_ua values | iq_ua 6.88 uA high range, 1.00 uA low range, codes 0 and 255 alike (tt; limit 15 uA) |
| R9 | dac_unit unreachable from the benches | dac_array.spice `.include`s dac_unit.spice; every bench ran | every bench of the sign-off run ran at tt |
| R10 | switch budget "in triode" can't hold at OUT 1.2 V | compliance prints s_margin_mv = V(S) - (vdsat1 + 100 mV) - (vdsat2 + 60 mV) - 50 mV at OUT = 1.2 V, 1.6 V | s_margin_mv 489-566 mV at the four corners, 1.6 V |
| R11 | cross term handled by pairing, not by the row order | switching order = the first row's order, group 9 binary (tcl/placement.tcl); tcltest of the running x y residual; inl prints the Latin square and the sequential placement side by side | tcltest: largest running residual 367 pitch^2 for the order used, 1329 for symbol order (both as the running sum less the straight line through steps 0 and 15; the raw running sums peak at 384 and 1376); inl_seq_lsb 0.78-1.00 LSB against inl_lsb 0.08-0.11 LSB, dnl_seq_lsb 0.44-0.57 against 0.06-0.07 LSB, the four corners |
| R12 | run time with a fresh operating point at every code | one .dc sweep a range, the code decoded onto D7..D0 by B sources, each point from the last | one sweep a range; but the code sweeps drive the switch lines from a stand-in with the decoder's logic (signoff/pending inl_decoder), and inl took about 11-25 min a corner and inl_mc about 3 min a sample against 4 and 2 (signoff/pending runtime_inl); the sign-off run took 31 min on 8 cores |

## Second review (cases found by reading the plan and the specification)

| case | finding | answer | state |
|---|---|---|---|
| 1 | No D-to-LE timing is defined, so the flow's setup and hold rows would time nothing: every path to a latch starts at an input pin, and a host that moves D from 127 to 128 as LE falls can leave the latches holding the old upper nibble with the new lower one (112) | The pin table (README) now states D7..D0 and RANGE setup 5 ns before LE falls, hold 1 ns after, LE high at least 5 ns; constraints/dac_decoder.sdc holds the same figures. They come from OpenSTA on the unplaced gate netlist (setup 3.72 ns at ss_n40C_1v28, hold at most 0 ns, LE pulse 1.87 ns), with margin. The flow that times them and fails on an untimed latch input is not built yet | not built yet: signoff/pending d_le_timing |
