# moolat: design review table

Each finding of the plan's design review ("Design review of the plan", table R1 to R12) with the
test or run that answers it here, and that run's result. Figures name their run; "the sign-off run"
is `signoff run signoff/moolat.toml` of RUN_DATE on this tree (schematic netlists: the array is not
drawn yet), whose figures are in build/signoff/moolat/report.json and in the README's table.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | headroom stack left the cascode at its knee, checked at ss 0 C only | compliance bench at the four corners, 1.6 V: fs_shift_lsb, unit_rout_gohm at OUT = 0.35 V, and the margins m1_margin_mv (V(N) - vdsat1 - 100 mV), m2_margin_mv (V(S) - V(N) - vdsat2 - 60 mV) | R1_RESULT |
| R2 | gradient missing, doubled or misplaced | every bench that holds the array alters each unit's delvto to the kit's value read once plus dVt, reads it back and checks exactly 256 units, one per (r, c), else exits non-zero (tcl/bench.tcl); inl prints gradient_units; tcltest reads xu_08_09 as (8, 9) (tests/placement.test) | gradient_units = 256 in every bench run of the sign-off run; the 08/09 case passes in tcltest. The extracted half (schematic against extracted within 0.05 LSB, devices found by their labelled N nodes) is owed by the issue that draws the array |
| R3 | solver tolerance as large as the limits | reltol 1e-6, abstol 1e-15, vntol 1e-9 in the DC decks, 1e-5/1e-14/1e-8 in transients (bench::options); settling read on the load source's current against a DC point at code 128; rerun of inl and step at a tenth of the tolerances (MOOLAT_TOL_SCALE = 10) | R3_RESULT |
| R4 | a failed operating point becomes a transient one; a range change is slow | every command bench fails on "Transient op started" or any ngspice error line (bench::ngspice); inl prints vbn_shift_uv; step runs each range's transient from its own operating point | R4_RESULT |
| R5 | Tcl input checks let bad data through | tcltest: sizes 15, 0, 1, 66, 100000, 08, 016, " 016 ", 0x10, "", 1e1, 16.0, words, -16, +16 rejected with the value and the rule in the message; the extraction rejects NaN, Inf, a wrong count (255, 257), a falling and a flat ramp, and reports max magnitudes (tests/linearity.test, ramps in tests/cases) | R5_RESULT |
| R6 | range-ratio budget left out the gradient | ratio bench with the Latin-square gradient at the four corners; units in weak inversion in both ranges, so gm/Id is alike | R6_RESULT |
| R7 | settling budget by time constant can't hold for VBN; VBC from 31 nA is slow | VBC from a replica of 30 unit currents (3.8 uA high, 0.95 uA low), step bench prints vbn_kick_uv and vbc_kick_mv (schematic) | R7_RESULT; on extracted nets owed by the issue that draws the array |
| R8 | iq bench fixed neither range nor code | iq bench: both ranges, codes 0 and 255, DUMP, IREF and the load on their own sources, four iq_ua values | R8_RESULT |
| R9 | dac_unit unreachable from the benches | dac_array.spice `.include`s dac_unit.spice; every bench ran | every bench of the sign-off run ran at tt |
| R10 | switch budget "in triode" can't hold at OUT 1.2 V | compliance prints s_margin_mv = V(S) - (vdsat1 + 100 mV) - (vdsat2 + 60 mV) - 50 mV at OUT = 1.2 V, 1.6 V | R10_RESULT |
| R11 | cross term handled by pairing, not by the row order | switching order = the first row's order, group 9 binary (tcl/placement.tcl); tcltest of the running x y residual; inl prints the Latin square and the sequential placement side by side | tcltest: largest running residual 367 pitch^2 for the order used, 1329 for symbol order (both as the running sum less the straight line through steps 0 and 15; the raw running sums peak at 384 and 1376); R11_RESULT |
| R12 | run time with a fresh operating point at every code | one .dc sweep a range, the code decoded onto D7..D0 by B sources, each point from the last | R12_RESULT |

## Second review (cases found by reading the plan and the specification)

| case | finding | answer | state |
|---|---|---|---|
| 1 | No D-to-LE timing is defined, so the flow's setup and hold rows would time nothing: every path to a latch starts at an input pin, and a host that moves D from 127 to 128 as LE falls can leave the latches holding the old upper nibble with the new lower one (112) | The pin table (README) now states D7..D0 and RANGE setup 5 ns before LE falls, hold 1 ns after, LE high at least 5 ns; constraints/dac_decoder.sdc holds the same figures. They come from OpenSTA on the unplaced gate netlist (setup 3.72 ns at ss_n40C_1v28, hold at most 0 ns, LE pulse 1.87 ns), with margin. The flow that times them and fails on an untimed latch input is not built yet | not built yet: signoff/pending d_le_timing |
