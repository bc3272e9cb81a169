moolat design review
====================

This is the project's review table. It names each finding of the plan's design review (R1 to R12
of the first round, R13 to R16 of the second) and case 1 of the second review, with the test or
run that answers it and that run's result, and the planted faults.

Runs named here:

- *The sign-off run*: ``make signoff`` of 2026-12-22, started 02:10 UTC, on commit e4c82ac:
  ``signoff run signoff/dac_array.toml`` (*the array run*, SIGNOFF PASS), then ``signoff run
  signoff/moolat.toml``. The unit array is drawn and extracted (capacitance only); the switches,
  mirror and bias run from their schematics and the decoder from its gate netlist. Every figure of
  the first sign-off run (2026-12-22, 00:11 UTC, commit 024c8a1) that this page quoted came out
  the same.
- *The tenth run*: ``signoff sim`` of inl and step at tt with ``MOOLAT_TOL_SCALE=10`` (every
  tolerance a tenth), 2026-12-21 23:48 UTC, extracted array.
- *The schematic run*: ``signoff sim signoff/moolat.toml inl --corner tt --schematic`` of
  2026-12-21 23:48 UTC.
- *The CI run*: ``bash .ci/run`` on a fresh clone of commit dcb6c85, 2026-12-22 from 03:35 UTC:
  both sign-off runs again, SIGNOFF PASS, with every value of the specification's table equal to
  the sign-off run's; 1671 s on 8 cores.
- *The crossing run*: ``make crossings`` of 2026-12-22, 00:33 UTC (section "Crossings").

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
     - compliance at the four corners, 1.6 V: fs_shift_lsb, unit_rout_gohm at OUT = 0.35 V, and
       the margins m1_margin_mv (V(N) - vdsat1 - 100 mV) and m2_margin_mv (V(S) - V(N) - vdsat2 -
       60 mV), each range.
     - Sign-off run, high range: fs_shift_lsb 0.101-0.109 LSB (limit 0.5), unit_rout_gohm
       4.64-5.79 GOhm (budget 3.5), m1_margin_mv 24.5-40.7 mV, m2_margin_mv 28.2-67.7 mV. Low range
       (printed beside): fs_shift_low_lsb 0.171-0.202 LSB, unit_rout 16.4-18.6 GOhm, m1_margin_mv
       -13.6 to +0.3 mV: at low range M1 has about 50 mV less Vds and misses vdsat + 100 mV by up to
       14 mV (ss); the rule is stated for high range, and the low range's full scale still moves
       0.2 LSB at most.
   * - R2
     - The gradient could be missing, doubled or put on the wrong unit in the extracted array.
     - Every bench that holds the array alters each unit's M1 delvto to the kit's value, read once,
       plus dVt, reads it back and needs exactly 256 units, one per (r, c) (tcl/bench.tcl); on the
       extracted array each M1 is the device with a diffusion on the labelled net xu_RR_CC_n and its
       gate on VBN. tcltest reads xu_08_09 as (8, 9). Schematic run against sign-off run at tt.
     - gradient_units = 256 in every bench run of the sign-off, array and crossing runs. Extracted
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
       that does not exist (bench::ngspice); inl prints vbn_shift_uv; step runs each range from its
       own operating point.
     - No bench of the sign-off run fell back; vbn_shift_uv at most 0.0003 uV (limit 10 uV).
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
     - VBC from a replica of 30 unit currents; step prints vbn_kick_uv, vbc_kick_mv and
       vbc_tau_us (VBC's recovery from the carry's largest kick to 1/e of it), on the extracted
       array.
     - Sign-off run: vbn_kick_uv 17-103 uV, vbc_kick_mv 0.43-3.2 mV, vbc_tau_us 0.015-0.029 us high
       and 0.063-0.113 us low (budget 0.3); settle_high 0.066-0.071 us, settle_low 0.174-0.210 us.
       The extracted group tracks (0.8 pF each) make the kicks three to ten times those of the
       first cut's schematic; settling is still about 28 times inside both rows.
   * - R8
     - The iq bench fixed neither range nor code.
     - iq: both ranges, codes 0 and 255, DUMP, IREF and the load on their own sources.
     - iq_ua 6.88 uA high range and 1.00 uA low range, codes 0 and 255 alike (tt; limit 15 uA).
   * - R9
     - dac_unit unreachable from the benches.
     - dac_array.spice includes dac_unit.spice.
     - Every bench of the sign-off run ran.
   * - R10
     - The switch's "in triode" budget can't hold at OUT = 1.2 V.
     - compliance prints s_margin_mv = V(S) - (vdsat1 + 100 mV) - (vdsat2 + 60 mV) - 50 mV at
       OUT = 1.2 V, 1.6 V.
     - s_margin_mv 489-566 mV high range, 552-637 mV low range, four corners.
   * - R11
     - The cross term was handled by pairing, not by the row order.
     - Switching order is the first row's; tcltest of the running x y residual; inl prints the Latin
       square and the sequential placement side by side.
     - Residual 367 pitch^2 (1329 in symbol order). Sign-off run: inl_seq_lsb 0.78-1.00 LSB against
       inl_lsb 0.081-0.108 LSB; dnl_seq_lsb 0.44-0.57 against 0.057-0.074 LSB.
   * - R12
     - Run time with a fresh operating point at every code.
     - One .dc sweep a range, each point from the last; inl and inl_mc print newton_per_code.
     - newton_per_code: inl 76.7-77.1 at tt and ss, 93.5 at ss_hot, 100.7 at ff; inl_mc 25.6-29.8
       in 49 samples and 437.5 in sample 44 (gmin stepping at every code). The budget of 80 is
       missed: signoff/pending newton_per_code. The sign-off run took 25 minutes on 8 cores,
       with the model, sfdr and flow benches.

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
       at codes 0, 127, 128 and 255 of both ranges, each with a .nodeset of every decoder node from
       its code.
     - decoder_delta_lsb 0.00029-0.00039 LSB at the four corners (plan: 0.01). The nodeset took an
       operating point from about 5000 Newton iterations to 115-180.
   * - R15
     - The routed decoder is neither the simulated nor the verified one.
     - flow/run.sh synthesises with synth/dac_decoder.tcl, fails unless gate2spice of that netlist
       equals the committed spice/dac_decoder.spice, and gives it to ORFS through
       SYNTH_NETLIST_FILES with every cell don't-touch, so the flow does not synthesise again. The
       flow bench lists the cells the flow added, fails if a gate cell lost its name or type, and
       runs tests/dac_decoder_tb.sv on the flow's final netlist.
     - Sign-off run: the decoder bench passes on the RTL and the gate netlist (0 of 263,681
       vectors each) and the flow bench on the final netlist (decoder_failures 0). The flow added
       292 cells: 3 clkbuf_8 on LE, 30 taps and 259 fill; all 40 gate cells kept their names and
       types (dlxbp_1 latches included).
   * - R16
     - The VBC replica carries less than 1 uA at low range.
     - The plan states 30 unit currents (>= 0.9 uA) and a time constant <= 0.3 us; settle_low at
       every corner and at the crossings; vbc_tau_us in step.
     - vbc_tau_us 0.063-0.113 us at low range (sign-off run); settle_low 0.174-0.210 us.
   * - case 1
     - No D-to-LE timing was defined, so the flow's setup and hold rows would time nothing.
     - The pin table states setup 5 ns before LE falls, hold 1 ns, LE high 5 ns;
       constraints/dac_decoder.sdc holds them. The flow must time them and fail on an untimed latch
       input.
     - Sign-off run, flow bench (OpenSTA on the routed decoder with its extracted parasitics,
       slow ss_100C_1v60 and fast ff_n40C_1v95 Liberty, 5 % derate): all 20 latches timed,
       untimed_latch_inputs 0 (the bench exits non-zero on any); setup slack 4.51 ns, hold slack
       0.49 ns, LE pulse slack 4.47 ns. A copy with one input's delays removed gave 1 untimed
       input.

Crossings
---------

The crossing run: the command of ``make crossings`` with ``-j 6``, 2026-12-22, 00:33 UTC, on the
files of commit 6a420b0 (``signoff sim signoff/crossings.toml ratio compliance step array`` at
eleven corners that the sign-off run leaves out: fast at low supply, slow at high supply, the
skewed corners, typical cold and hot, and passives against transistors). The extracted array is in
every bench. compliance holds the supply at 1.6 V, as its row says, and runs both ranges. Every
row holds at every crossing and no block stopped working; so no case is listed as pending.

.. list-table::
   :header-rows: 1
   :widths: 14 24 14 14 10 10

   * - corner
     - process, supply, temperature
     - compliance, LSB (high / low)
     - settling, us (high / low)
     - fs_ratio
     - array_inl, LSB
   * - ff_1v6_hot
     - ff, 1.6 V, 70 C, low R and C
     - 0.109 / 0.184
     - 0.072 / 0.202
     - 4.0016
     - 0.087
   * - ff_1v6_cold
     - ff, 1.6 V, 0 C, low R and C
     - 0.118 / 0.220
     - 0.065 / 0.172
     - 4.0032
     - 0.109
   * - ss_1v98_cold
     - ss, 1.98 V, 0 C, high R and C
     - 0.107 / 0.202
     - 0.064 / 0.171
     - 4.0034
     - 0.109
   * - sf_1v6_cold
     - sf, 1.6 V, 0 C
     - 0.119 / 0.223
     - 0.065 / 0.170
     - 4.0032
     - 0.109
   * - sf_1v6_hot
     - sf, 1.6 V, 70 C
     - 0.110 / 0.186
     - 0.072 / 0.200
     - 4.0016
     - 0.087
   * - fs_1v6_cold
     - fs, 1.6 V, 0 C
     - 0.105 / 0.199
     - 0.066 / 0.176
     - 4.0034
     - 0.109
   * - fs_1v6_hot
     - fs, 1.6 V, 70 C
     - 0.100 / 0.168
     - 0.071 / 0.211
     - 4.0017
     - 0.087
   * - tt_cold
     - tt, 1.8 V, 0 C
     - 0.112 / 0.211
     - 0.067 / 0.161
     - 4.0033
     - 0.109
   * - tt_hot
     - tt, 1.8 V, 70 C
     - 0.105 / 0.177
     - 0.071 / 0.194
     - 4.0017
     - 0.087
   * - ss_low_rc
     - ss, 1.6 V, 0 C, low R and C
     - 0.107 / 0.202
     - 0.066 / 0.176
     - 4.0033
     - 0.109
   * - ff_high_rc
     - ff, 1.98 V, 70 C, high R and C
     - 0.109 / 0.184
     - 0.067 / 0.205
     - 4.0016
     - 0.087

Limits: compliance 0.5 LSB (high range), settling 2 and 6 us, ratio 3.94 to 4.06, array_inl
0.8 LSB (printed by the array bench, judged here by reading). At the cold corners the low range's
M1 misses vdsat + 100 mV by up to 14.4 mV (m1_margin_mv, ff_1v6_cold), as at ss; its full scale
still moves at most 0.223 LSB over 0.35-1.2 V (sf_1v6_cold). The largest kicks are at ff_high_rc:
vbn_kick_uv 103 uV, vbc_kick_mv 3.2 mV, glitch_fc -380 fC.

The model
---------

The model bench runs, at each corner, a block run (the extracted array, the mirror, the bias and
the switches, every group steered to its own source at 0.6 V and at 0.7 V, gradient applied), the
model with the currents and conductances of that block run, and the whole DAC on transistors,
256 codes of both ranges into the TIA load. Sign-off run: inl_error_lsb 0.00019 to 0.00033 LSB
(limit 0.15); the model's own INL 0.081 to 0.108 LSB against the transistors' 0.081 to 0.108 LSB.
The sfdr bench runs the block run of each of 50 mismatch samples at tt and the model on a
full-scale sine of 41 cycles in 4096 updates at 100 kS/s: SFDR 60.5 to 67.5 dBc over both ranges,
50 of 50 samples at 50 dBc or more. tests/spectrum.test checks the measurement: a spur at -60 dBc
read within 0.5 dB, two spurs in either order, an ideal 8-bit sine inside the bounds of its
quantisation, and a record of the wrong length, a cycle count out of range or a NaN rejected.

Planted faults
--------------

Each is a patch under tests/faults that signoff applies to a copy; its first lines say that it is a
deliberate test bug. Sign-off run: all four caught.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - patch
     - slip
     - caught by
   * - mirror_unit_on_range_drain
     - one of the mirror's eight fixed unit-equivalents wired to the range drain
     - range_ratio (moolat)
   * - thermometer_one_late
     - the thermometer's step k turns on at msb > k
     - decoder bench (moolat)
   * - drain_on_neighbour_track
     - one unit's drain drawn onto its neighbour's group track
     - lvs (dac_array)
   * - bias_mirror_ten_times
     - 280 copies in dac_bias's PMOS mirror where it has 28, so the VBC diode carries ten times its
       current
     - iq (moolat): 39.0 uA at high range in a run at tt, limit 15 uA. The model's block run under
       the same patch gave a full-scale output resistance of 1.5 MOhm at high range against
       43 MOhm, and a full scale of 31.56 uA against 31.25 uA: the cascodes leave saturation and
       the model takes that from the faulted block.

Budgets revised
---------------

The architecture's budgets were revised from what the first cut measured. Each holds now:

- VBC time constant <= 0.3 us: vbc_tau_us at most 0.113 us (ff, low range).
- IQ share of the mirror 3 uA: the 24 range unit-equivalents carry 24 x 125 nA to VDD at high
  range; iq 6.88 uA high against 1.00 uA low.
- Both switches of a pair off for at most 0.2 ns: 0.04-0.11 ns at tt (first cut, kit netlist,
  20 fF a line); s_dip_mv, the largest dip of a switched group's S node below both its settled
  levels, is 6.1-10.8 mV at the four corners.
- The carry glitch, printed by step as glitch_fc (the integral of the load current's departure
  from its final value over the first 100 ns): -137 to -380 fC, the charge of the group tracks
  swinging between OUT and the dump side; the low-range tail is inside settle_low.
