moolat datasheet
================

moolat is an 8-bit segmented current-steering DAC on SKY130 for the ambient-light cancellation
path of a wrist-worn photoplethysmography front end. It sinks code x I_LSB from the
transimpedance amplifier's virtual-ground input over two full-scale ranges, 8 uA and 32 uA
(I_LSB = 31.25 nA or 125 nA from a 1 uA reference), chosen by RANGE. The four MSBs drive 15 unary
segments of 16 units each; the four LSBs drive binary groups of 8, 4, 2 and 1 units cut from a
sixteenth group, whose last unit is always dumped. All 256 unit sources sit in one 16 x 16
complete Latin square, so every group holds one unit in each row and each column of the array,
and a linear or quadratic threshold gradient cancels within each group. There is no trim.

Every unit is an NMOS source (12/6 um, weak inversion in both ranges) under a cascode (2/3 um). Each
group's drains meet at a differential NMOS switch that steers the group to OUT or to DUMP. A
cascoded input mirror of 8 (high range) or 32 (low range) unit-equivalents sets VBN from the
reference; a replica of 30 unit currents sets the cascode bias VBC, so it follows the range. A
thermometer decoder in SystemVerilog, synthesised to sky130_fd_sc_hd, drives the switches through
one transparent latch a line (sky130_fd_sc_hd__dlxbp_1), so all switches move together when LE
rises. The out switches' gates swing between VSS and VDD; the dump switches' gates swing between VSS
and VDG, the gate voltage of a replica dump switch on a unit-source copy (1.12-1.37 V at the four
corners), through a row of 19 inverters supplied from VDG (dac_dumpdrive). A dumped group's drains
then sit near OUT, and a full-scale step moves them by at most 0.13 V, so little charge couples into
VBN.

PD powers the DAC down between LED phases: every unit current stops, the supply current falls to a
few nanoamperes, code and range are kept, and after 1 ms down the output is back within 11.2 us of
PD falling (dynamics run, four corners). The mirror holds VBN on the units' gates while down, and
the bias restores VBC with a fixed charge at release (Power-down).

The analog core (array, switch row, driver row, mirror and bias) is drawn in Magic Tcl on the
kit's device generators, and the decoder is placed and routed by the kit's OpenROAD flow. Every
transistor bench simulates all six blocks from their extracted netlists (capacitance only). The
top level that joins them is not drawn and carries estimated wire loads.

Figures here name the run that made them:

- *The sign-off run*: ``make signoff`` inside CI's ``make test`` on a fresh clone of commit b25295e
  with an empty HOME, 2026-12-23 from 17:02 to 17:25 UTC (CI 1367 s): ``signoff run`` of every
  configuration in signoff/ (the five drawn blocks, then moolat). moolat, dac_array,
  dac_dumpdrive, dac_mirror and dac_switches ended SIGNOFF PASS; dac_bias ended SIGNOFF OPEN on its
  planted fault, a listed miss (signoff/pending).
- *The dynamics run*: ``make dynamics`` of 2026-12-23 from 18:00 to 18:20 UTC on the files of commit 3cdfaeb
  (b25295e's circuits and benches with a tidier decoder testbench): ``signoff sim`` of
  crossings/dynamics.toml, the range, supply, power-up, wake and wake_range benches at the four
  corners of the sign-off run and the noise bench at tt and ss, on the same netlists.
- *The crossing run*: ``make crossings`` of 2026-12-23 from 18:22 to 18:40 UTC, on the files of
  commit 3cdfaeb: ``signoff sim`` of crossings/moolat.toml (ratio, compliance, step, fullscale) and
  of each drawn block's crossing configuration (its own bench) at eleven corners that the sign-off
  run leaves out, with every block, the routed decoder too, extracted.

Block diagram
-------------

::

    D7..D0 RANGE LE PD                      OUT  (TIA input, ~0.6 V)      DUMP (tie to VDD)
          |                                   ^                              ^
    +-------------+  sw[18:0]  +--------+  +--+------------------------------+--+
    | dac_decoder |----+------>| dac_   |->| dac_switches: 20 NMOS pairs         |
    | SV -> hd    |    |       | dump-  |dg| SW: out gates, DG: dump gates       |
    +------+------+    +------>| drive  |  +--^-------------------------------^--+
           | rng, rng_n        +---^----+     | T1..T15 (16 units), B3 B2 B1 B0   | BT (1 unit,
    IREF   v                       | VDG      | (8, 4, 2, 1 units)                | always dumped)
   1 uA->+------------+  VBN  -----|------>+--+-----------------------------------+--+
         | dac_mirror |  VBC  -----|------>| dac_array: 16 x 16 dac_unit (source +  |
         +-----^------+        +---|------>| cascode), complete Latin square, ring  |
               |  VBC, holds   |   |       | of 68 dummies                          |
         +-----+------+--------+   |       +----------------------------------------+
     PD->|  dac_bias  |------------+
         +------------+   VBC from a replica of 30 unit currents, VDG from a replica of a dump
                          switch on a unit-source copy; both follow the range

Pins
----

``.subckt moolat VDD VSS DUMP OUT IREF RANGE LE PD D7 D6 D5 D4 D3 D2 D1 D0``

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 52

   * - pin
     - direction
     - level or load
     - function
   * - VDD
     - supply
     - 1.6 to 1.98 V
     - decoder, bias and mirror
   * - VSS
     - ground
     - 0 V
     - the only ground; one substrate tie
   * - DUMP
     - input
     - tie to VDD
     - takes the current steered away from OUT, so the quiescent current is I(VDD) alone
   * - OUT
     - output
     - 0.35 to 1.2 V
     - sinks code x I_LSB
   * - IREF
     - input
     - 1 uA sunk into the pin, also while down
     - reference current, from outside
   * - RANGE
     - input
     - CMOS
     - 1: high range, 32 uA full scale; 0: low range, 8 uA
   * - LE
     - input
     - CMOS
     - update latch: transparent while 1, holds while 0
   * - PD
     - input
     - CMOS
     - power-down: 1 stops every unit current and keeps code and range (Power-down)
   * - D7..D0
     - input
     - CMOS, D7 the MSB
     - straight binary code

Timing against LE
~~~~~~~~~~~~~~~~~

The latches hold the value of D7..D0 and RANGE present as LE falls, or as PD rises while LE is
high. While LE is high and PD low a change of an input passes straight to the switches.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - requirement
     - value
     - margin of the routed decoder (sign-off run, flow bench)
   * - D7..D0, RANGE valid before LE falls (setup)
     - 5 ns
     - 4.67 ns left (slow Liberty ss_100C_1v60, 5 % derate)
   * - D7..D0, RANGE held after LE falls (hold)
     - 1 ns
     - 0.26 ns left (slow Liberty; 0.70 ns at ff_n40C_1v95)
   * - LE high
     - 5 ns
     - 4.41 ns left (0.57 ns needed)
   * - D7..D0, RANGE valid before PD rises (setup)
     - 5 ns
     - 4.52 ns left (slow Liberty; 4.89 ns at ff_n40C_1v95)
   * - D7..D0, RANGE held after PD rises (hold)
     - 1 ns
     - 0.43 ns left (slow Liberty; 0.83 ns at ff_n40C_1v95)
   * - update rate
     - 100 kS/s
     - one update every 10 us, as in the SFDR row

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - quantity
     - range
   * - supply VDD
     - 1.6 to 1.98 V (typical 1.8 V)
   * - temperature
     - 0 to 70 C (typical 27 C)
   * - reference IREF
     - 1 uA sunk into the pin; the wake figures are with 1 pF on it, and more lengthens the wake
       (Power-down)
   * - OUT
     - 0.35 to 1.2 V; characterised into the TIA's input, 0.6 V behind 2 kOhm with 2 pF to VSS
   * - corners of the table below
     - tt 1.8 V 27 C; ss 1.6 V 0 C and ss_hot 1.6 V 70 C (high R and C); ff 1.98 V 70 C (low R
       and C)

Electrical characteristics
--------------------------

One row for each row of the specification, and the two full-scale rows of the design's own. INL
is endpoint INL (the line through codes 0 and 255) and DNL is against that line's step; each bench
that holds the array applies the specification's threshold gradient. "Typical" is tt; "worst" is
the worst corner, with its range where the figure has one for each. Netlist: "extracted" means
every block drawn (or routed) and extracted, and "model" means the Verilog-A model with its
parameters from block runs on the same netlists. Every figure is from the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 22 16 12 16 20 14

   * - parameter
     - conditions
     - limit
     - typical
     - worst
     - netlist
   * - INL
     - both ranges, every corner
     - <= 0.8 LSB
     - 0.092 high, 0.098 low
     - 0.108 (ss, low)
     - extracted
   * - DNL
     - both ranges, every corner
     - <= 0.4 LSB
     - 0.065 high, 0.067 low
     - 0.074 (ss, low)
     - extracted
   * - mismatch yield
     - INL <= 1 and DNL <= 0.5 LSB; low range, ss, 1.6 V, 0 C; 50 samples
     - >= 45 of 50
     - -
     - 50 of 50; INL at most 0.343 LSB, DNL at most 0.242 LSB
     - extracted
   * - full-scale change over OUT
     - OUT 0.35 to 1.2 V, high range, 1.6 V, every corner
     - <= 0.5 LSB
     - 0.116
     - 0.122 (ff)
     - extracted
   * - settling, 127 to 128
     - to 0.5 LSB, high range
     - <= 2 us
     - 0.033 us
     - 0.051 us (ss)
     - extracted
   * - settling, 127 to 128
     - to 0.5 LSB, low range
     - <= 6 us
     - 0.156 us
     - 0.202 us (ff)
     - extracted
   * - settling, 0 to 255 and 255 to 0
     - to 0.5 LSB, high range, the worse of the two (a row of the design's own)
     - <= 2 us
     - 0.101 us
     - 0.108 us (ss)
     - extracted
   * - settling, 0 to 255 and 255 to 0
     - to 0.5 LSB, low range, the worse of the two (a row of the design's own)
     - <= 6 us
     - 0.190 us
     - 0.224 us (ss_hot)
     - extracted
   * - full-scale ratio
     - high range over low range, every corner
     - 4.00 +- 1.5 %
     - 4.0023
     - 4.0031 (ss)
     - extracted
   * - quiescent current
     - I(VDD), 1.8 V, 27 C, tt; output and dump currents excluded
     - <= 15 uA
     - 7.92 uA high, 1.27 uA low
     - 7.92 uA (high)
     - extracted
   * - model agreement
     - largest INL difference, model against transistors, every code, both ranges
     - <= 0.15 LSB
     - 0.00035 LSB
     - 0.00043 LSB (ss_hot)
     - model and extracted
   * - full-scale output resistance
     - seen by the model, high range, from its block run (a row of the design's own)
     - >= 13.6 MOhm
     - 42.8 MOhm
     - 39.7 MOhm (ss)
     - extracted
   * - SFDR yield (stretch)
     - SFDR >= 50 dBc, 1000.98 Hz full-scale sine at 100 kS/s, both ranges, tt, 50 samples; static (the model's output at the end of each update)
     - >= 45 of 50
     - -
     - not measured: 48 of 48 that ran, SFDR 61.9 to 67.5 dBc; in 2 samples the block run's operating point fell back to a transient one (signoff/pending)
     - model
   * - supply current while down
     - I(VDD) + I(DUMP), code 255, the worse range, 1.8 V, 27 C, tt; the reference's own current apart (a row of the design's own)
     - <= 20 nA
     - 3.6 nA (2.3 nA I(VDD), 1.3 nA I(DUMP))
     - printed at every corner (Power-down); 0.12 uA at ff
     - extracted
   * - output current while down
     - OUT at 0.6 V, code 255, the worse range, every corner (a row of the design's own)
     - <= 1 nA
     - 0.146 nA
     - 0.156 nA (ss_hot)
     - extracted
   * - wake
     - released after 1 ms down, 1 pF on IREF, to 0.5 LSB, codes 128 and 255, both ranges, tt (a row of the design's own; every corner in the dynamics run)
     - <= 20 us
     - 1.08 us high, 6.46 us low
     - 6.46 us (low range)
     - extracted
   * - decoder bench
     - every input, LE hold, power-up, PD; RTL, gate netlist and the routed netlist
     - 0 disagreeing vectors
     - 0
     - 0
     - logic
   * - decoder setup slack
     - routed, slow and fast Liberty, 5 % derate
     - >= 0 ns
     - -
     - 4.52 ns
     - routed decoder
   * - decoder hold slack
     - routed, slow and fast Liberty, 5 % derate
     - >= 0 ns
     - -
     - 0.26 ns
     - routed decoder
   * - decoder DRC errors
     - KLayout's sky130 deck on the routed GDS
     - 0
     - -
     - 0
     - routed decoder
   * - decoder LVS errors
     - Magic extraction against the flow's gate netlist (netgen)
     - 0
     - -
     - 0
     - routed decoder

Each drawn block also meets a row of its own on its extracted netlist at the four corners, with
drc and lvs clean:

.. list-table::
   :header-rows: 1
   :widths: 16 44 14 26

   * - block
     - row
     - limit
     - worst
   * - dac_array
     - INL from its group currents, each group into its own 0.6 V source, both ranges
     - <= 0.8 LSB
     - 0.109 LSB (ss, low)
   * - dac_switches
     - INL of the current that the switches alone steer into OUT, nominal group currents
     - <= 0.8 LSB
     - 3.0e-6 LSB
   * - dac_dumpdrive
     - distance of a DG output from VDG or VSS, all 19 lines, both states
     - <= 1 mV
     - 4.9e-6 mV
   * - dac_mirror
     - probe current ratio, high range over low range
     - 3.94 to 4.06
     - 3.9992 to 3.9994
   * - dac_bias
     - full-scale change of a 255-unit probe biased by the bias alone, OUT 0.35 to 1.2 V, 1.6 V
     - <= 0.5 LSB
     - 0.182 LSB (ss)

Other figures of the same run, at tt unless a corner range is given:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - quantity
     - value
   * - full scale at OUT = 0.6 V (ratio bench)
     - 31.25 uA high, 7.81 uA low
   * - step between codes 0 and 255 into the TIA load (inl bench)
     - 122.5 nA high, 30.6 nA low
   * - full-scale output resistance (model's block run)
     - 42.8 MOhm high (39.7 to 49.5 over the four corners), 96.5 MOhm low
   * - each unit's output resistance at OUT = 0.35 V, high range (compliance bench)
     - at least 4.5 GOhm over the four corners
   * - sequential placement with the same gradient (inl bench)
     - INL 0.78 to 1.00 LSB and DNL 0.44 to 0.57 LSB over the four corners
   * - VDG, the dump gates' high level (dac_bias bench, 1.6 V)
     - 1.12 V (ff) to 1.37 V (ss)
   * - the bias's own current (dac_bias bench, 1.6 V)
     - 4.78 to 4.88 uA over the four corners
   * - VDG's sag at a full-scale step (fullscale_high and fullscale_low benches)
     - 83 to 99 mV over the four corners
   * - dump-gate driver delay (dac_dumpdrive bench)
     - rise 0.59 to 0.89 ns and fall 0.20 to 0.44 ns over the four corners
   * - kick at OUT as LE falls and D moves with the latches holding (fullscale_high and _low)
     - 25 nA high, 30 nA low, under 1 ns wide (17 to 34 nA over the four corners)

Crossings
~~~~~~~~~

The crossing run takes the ratio, compliance, step and fullscale benches and each drawn block's own
bench to eleven corners that the sign-off run leaves out, with the core extracted. compliance holds
the supply at 1.6 V, as its row says, and runs both ranges. Every row holds at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 13 21 14 14 14 10 10

   * - corner
     - process, supply, temperature
     - compliance, LSB (high / low)
     - 127 to 128, us (high / low)
     - full scale, us (high / low)
     - fs_ratio
     - array_inl, LSB
   * - ff_1v6_hot
     - ff, 1.6 V, 70 C, low R and C
     - 0.122 / 0.219
     - 0.040 / 0.218
     - 0.083 / 0.231
     - 4.0014
     - 0.087
   * - ff_1v6_cold
     - ff, 1.6 V, 0 C, low R and C
     - 0.132 / 0.259
     - 0.032 / 0.149
     - 0.100 / 0.194
     - 4.0030
     - 0.109
   * - ss_1v98_cold
     - ss, 1.98 V, 0 C, high R and C
     - 0.109 / 0.218
     - 0.053 / 0.107
     - 0.108 / 0.061
     - 4.0032
     - 0.109
   * - sf_1v6_cold
     - sf, 1.6 V, 0 C
     - 0.137 / 0.269
     - 0.015 / 0.162
     - 0.096 / 0.206
     - 4.0030
     - 0.109
   * - sf_1v6_hot
     - sf, 1.6 V, 70 C
     - 0.126 / 0.227
     - 0.046 / 0.231
     - 0.076 / 0.244
     - 4.0014
     - 0.087
   * - fs_1v6_cold
     - fs, 1.6 V, 0 C
     - 0.104 / 0.208
     - 0.054 / 0.106
     - 0.108 / 0.099
     - 4.0032
     - 0.109
   * - fs_1v6_hot
     - fs, 1.6 V, 70 C
     - 0.100 / 0.181
     - 0.024 / 0.182
     - 0.101 / 0.217
     - 4.0015
     - 0.087
   * - tt_cold
     - tt, 1.8 V, 0 C
     - 0.120 / 0.239
     - 0.046 / 0.128
     - 0.105 / 0.159
     - 4.0031
     - 0.109
   * - tt_hot
     - tt, 1.8 V, 70 C
     - 0.113 / 0.204
     - 0.028 / 0.199
     - 0.093 / 0.221
     - 4.0015
     - 0.087
   * - ss_low_rc
     - ss, 1.6 V, 0 C, low R and C
     - 0.109 / 0.218
     - 0.051 / 0.122
     - 0.108 / 0.155
     - 4.0031
     - 0.109
   * - ff_high_rc
     - ff, 1.98 V, 70 C, high R and C
     - 0.122 / 0.219
     - 0.032 / 0.202
     - 0.092 / 0.218
     - 4.0014
     - 0.087

Limits: compliance 0.5 LSB (high range), settling 2 and 6 us for both the carry and the full-scale
rows, ratio 3.94 to 4.06, array_inl 0.8 LSB. The blocks' own rows held at every crossing:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - row
     - over the eleven crossings
     - beside it
   * - switches_inl
     - at most 3.1e-6 LSB
     - -
   * - mirror_ratio
     - 3.9992 to 3.9994
     - -
   * - bias_compliance
     - 0.153 to 0.187 LSB
     - VDG 1.08 V (sf_1v6_hot) to 1.44 V (fs_1v6_cold), bias current 4.78 to 4.88 uA
   * - dumpdrive_levels
     - at most 1.3e-5 mV
     - rise 0.55 to 0.99 ns, fall 0.20 to 0.44 ns

At the cold corners the low range's M1 misses vdsat + 100 mV by up to 14.4 mV (m1_margin_mv_low,
ff_1v6_cold), as at ss, and its full scale still moves at most 0.269 LSB over 0.35 to 1.2 V
(sf_1v6_cold). Over the crossings, VDG sags by 74 to 104 mV at a full-scale step, a switched
group's S node dips by 7.7 to 13.9 mV at the carry, the carry's glitch lies between -33 and
+62 fC, and VBN is kicked by at most 205 uV at a full-scale step (sf_1v6_hot). No block stopped
working.

The carry
---------

At a carry the swinging groups' drains move between OUT and the dump side by at most 0.13 V, so
little charge of their extracted tracks (about 0.8 pF each) reaches the load. The glitch is the
charge against the final current over the first 100 ns after LE rises, and the S dip is the
largest dip of a switched group's S node below both its settled levels, while a pair's two
switches are both off. Sign-off run, 127 to 128, each range settled to 0.5 LSB:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - settling, us (high / low)
     - glitch, fC (high / low)
     - S dip, mV (high / low)
     - VBN kick, uV (high / low)
   * - tt
     - 0.033 / 0.156
     - -12 / +35
     - 12.6 / 8.8
     - 9.3 / 5.6
   * - ss
     - 0.051 / 0.122
     - -26 / +23
     - 9.5 / 9.2
     - 8.8 / 7.9
   * - ss_hot
     - 0.009 / 0.194
     - -2 / +48
     - 9.7 / 8.4
     - 8.3 / 5.2
   * - ff
     - 0.032 / 0.202
     - +4 / +50
     - 11.4 / 8.4
     - 9.0 / 8.2

The limits are 2 us at high range and 6 us at low range. The step plot below shows both ranges.

Full-scale steps
----------------

A step from 0 to 255 swings every group at once. With the dump gates at VDD the group nets
swung about 0.8 V, and their coupling to VBN (45 fF in the first drawing) held the output outside
0.5 LSB for up to 6 us while VBN recovered with its 4 us time constant. The array now runs VBN
and VBC on metal 4 over a metal-3 VSS plate (11.54 fF from VBN to every group net together), and
the dump gates at VDG keep the swing within 0.13 V. Sign-off run, each range from code 0 to 255
and back, the worse of the two settling times:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - high range, us
     - low range, us
     - VBN kick, uV (high / low)
     - VBC kick, mV (high / low)
   * - tt
     - 0.101
     - 0.190
     - 104 / 95
     - 2.9 / 2.6
   * - ss
     - 0.108
     - 0.155
     - 151 / 46
     - 4.0 / 1.5
   * - ss_hot
     - 0.096
     - 0.224
     - 74 / 129
     - 2.2 / 3.5
   * - ff
     - 0.092
     - 0.218
     - 58 / 157
     - 2.5 / 4.2

255 to 0 settles within 0.032 us (high) and 0.085 us (low). Limits: 2 us high, 6 us low.
The rise is judged until LE falls for the next update: the routed decoder couples LE's fall and
D's move, while the latches hold, into OUT for under 1 ns (the kick in the table of other figures).

Switching charge
----------------

Besides the step itself, a TIA that integrates over an update sees the charge beyond the span of
the step's two levels: the current above the higher level or below the lower one, from LE's rise
to the next LE fall or the run's end, taken as a magnitude (bench::beyond). The step bench prints
it for 127 to 128 (charge_beyond_fc_high and _low, with the peak beyond the span,
peak_beyond_ua_high and _low), and each full-scale bench the larger of its two steps, 0 to 255
and 255 to 0 (charge_beyond_fc and peak_beyond_ua). No row holds these; the plan's goal is
100 fC. Sign-off run:

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - corner
     - 127 to 128, fC (high / low)
     - its peak, uA (high / low)
     - full scale, fC (high / low)
     - its peak, uA (high / low)
   * - tt
     - 6.9 / 37.2
     - 1.0 / 1.5
     - 42 / 75
     - 24.5 / 24.9
   * - ss
     - 19.6 / 24.0
     - 1.7 / 0.8
     - 38 / 52
     - 17.4 / 18.2
   * - ss_hot
     - 1.7 / 52.6
     - 0.4 / 2.2
     - 29 / 75
     - 17.8 / 18.7
   * - ff
     - 5.0 / 55.1
     - 0.9 / 2.5
     - 56 / 98
     - 31.1 / 31.3

The full-scale peaks come at 255 to 0, about 1 ns after LE rises, 1.1 to 1.4 ns wide at half
height at high range and 2.2 to 2.4 ns at low (read from the waveforms of fadf588's sign-off run,
before power-down). The
design review's own bench gave up to 173 fC at low range for 0 to 127 at ff, a step that no bench
here runs. The model carries no switching charge (R19).

Range change, supply step and power-up
--------------------------------------

These transients are too long for CI and run in the dynamics run (``make dynamics``, outside CI),
each into the TIA load on the sign-off netlists. A RANGE change moves VBN by some 57 mV through the
mirror diode's 1/gm into about 115 pF of unit gates, so it settles far more slowly than a code
step. The range bench holds code 255 and changes RANGE by an LE update, high to low and back,
each direction judged to 0.5 LSB of the range it goes to. The supply bench steps VDD and DUMP from
1.8 V to 1.6 V and back, each edge in 1 us, at code 255, with the reference on its own ideal
source, at each corner's process and temperature. The power-up bench ramps VDD and DUMP from 0 V
in 10 us at code 128, from every node at 0 V, with the reference behind a compliance that follows
its own supply.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - figure
     - tt
     - ss
     - ss_hot
     - ff
   * - range_settle, the worse direction, us
     - 26.8
     - 25.0
     - 29.8
     - 29.9
   * - RANGE high to low, us
     - 19.1
     - 17.6
     - 21.4
     - 21.4
   * - RANGE low to high, us
     - 26.8
     - 25.0
     - 29.8
     - 29.9
   * - VBN step between the ranges, mV
     - 57
     - 52
     - 65
     - 65
   * - supply step, largest departure, LSB (high / low)
     - 2.52 / 3.71
     - 2.92 / 4.25
     - 2.26 / 3.33
     - 2.17 / 3.11
   * - supply step, back within 0.5 LSB after the return edge, us (high / low)
     - 1.67 / 1.14
     - 1.88 / 1.13
     - 1.52 / 1.06
     - 1.49 / 1.16
   * - power-up, settled after the ramp, us (high / low)
     - 55.0 / 53.5
     - 59.5 / 57.4
     - 60.7 / 59.5
     - 51.7 / 51.3
   * - power-up, peak sunk current, uA (high / low)
     - 30.4 / 16.0
     - 33.8 / 19.6
     - 27.2 / 14.5
     - 23.7 / 12.5
   * - code 128 settled, uA (high / low)
     - 15.68 / 3.92
     - 15.65 / 3.91
     - 15.71 / 3.93
     - 15.71 / 3.93

range_settle is a row of the design's own, at most 40 us at every corner. The supply step's
largest departure comes during the 1 us edges, where the supply couples into OUT, and the current
at 1.6 V differs from that at 1.8 V by at most 0.10 LSB. Power-down added series switches to
the bias and the holds to the mirror, and the supply step's departure grew from 1.8-3.4 LSB to
2.2-4.3 LSB (dynamics run of f1c9d62, before power-down). At power-up VBC stays low until IREF alone
has charged VBN, and the sunk current overshoots as VBC rises. Before power-down this wait set
40 to 44 us; power-up now settles 51 to 61 us after the ramp. With PD low the holds stay open
until the release timer trips, which the restart before power-down did not have; this run does
not separate the terms.

Power-down
----------

PD = 1 stops every unit current within about 0.2 us and keeps code and range; PD = 0 restores the
output. The reference keeps sinking its 1 uA into IREF while down, and the pin stays at its awake
level, so an outside source of the datasheet's compliance never saturates.

At entry, PD opens the two holds within one gate: XH1 (IREF to VBN) and XH2 (VBN to the diode's
drains), which both carry IREF while awake. VBN then stays on its 115 pF of unit gates, and XS1 and
XS2 put the pin and the diode's drains on a dummy diode: the 28 units of the mirror's dummy ring,
8 of them at high range and all 28 at low range, at the diode's density. Four gates later the bias
opens every branch in series: the drains of XP1, XP2 and XP3 (their sources stay on VDD, so DR
keeps its level), XR1's source and VDG's stack. VBC is pulled to VSS, which turns off every
cascode, and a fixed-charge capacitor of 3.4 pF charges to VDD. The decoder's latches ignore LE
while PD is high, and its outputs steer every group to DUMP, so that each out switch sees OUT on
its source with its gate at VSS.

At release, the bias closes and the fixed charge is shared with VBC, which is back within about
0.1 us; XD and XP2 trim the rest. The units' N nodes return, and their step, which reached VBN
through each source's gate charge at entry, cancels on the held node, isolated across both edges.
From release until the holds close, the dummy's drains go to VDD, so its units keep their state and
its 18 pF of gates hold the pin's level while the diode restarts. A timer, five PMOS of L 20 um in
series charging 1.7 pF from VDD, then closes the holds and opens the dummy, about 6 us after
release at tt. The timer needs no bias current, so it also ends a cold start with PD high, when
VBN still sits at VSS.

The circuit departs from the plan of the design review (fourth round) in five ways:

- Every PMOS copy of the bias is opened at its drain, not XP3's alone. A supply switch on their
  sources let DR follow the sources down through the copies' gate capacitance (0.80 to 0.31 V).
  The drain switches are 0.5 um long, since at 0.15 um one leaked 3.3 nA at ff, 70 C and lifted DR
  by 0.46 V in 1 ms.
- VBC is restored by the fixed charge alone, shared from release until the holds close. With XP2's
  current alone VBC took 2 to 4 us to return and the timer closed the holds on a VBN still 5.6 mV
  low.
- The dummy diode is the mirror's existing ring, with small drain switches (1 x 0.2 um), and its
  drains move to VDD at release instead of opening. A dummy that turned off at release put its own
  gate charge on the pin (32 mV), and one that kept sinking beside the restarted diode let the pin
  fall by 44 to 50 mV; either moved VBN by 0.3 to 0.5 mV when the holds closed.
- The diode's cascodes follow VBC as the array's do, so that the diode's step cancels on the held
  VBN with the array's.
- The decoder dumps every group while down. With the groups left on OUT the cascodes leaked
  1.15 nA into OUT at ff, 70 C.

PD and LE
~~~~~~~~~

PD rising closes the latches as LE falling does, so D7..D0 and RANGE must be stable 5 ns before PD
rises and held 1 ns after it (constraints/dac_decoder.sdc, PD as a second clock). The routed
decoder meets this with 4.52 ns of setup slack and 0.43 ns of hold slack (flow bench,
sign-off run). While PD is high the latches ignore LE and keep code and range, and the switch lines
read every group dumped. If LE is low as PD falls, the outputs show the kept code at once, and the
next LE rising loads new data as usual; if LE is high, the latches open as PD falls and take D7..D0
and RANGE as they are then. The latches hold no defined code after power-up: load one with LE
while PD is low before OUT is used.

Two cases give a longer wake than the table below. PD within range_settle of a RANGE update holds
VBN in the middle of its range change, and the release finishes it: the wake is that of a range
change (the wake_range bench, 23.9 to 30.8 us at the four corners, dynamics run). PD within the
cold-start time after power-up holds VBN short of its level in the same way, and the release is then
a cold start (the power-up bench's second case below).

Figures
~~~~~~~

The wake figures are for 1 ms down, with 1 pF on IREF. The held VBN drifts by leakage while down,
so a longer power-down lengthens the wake. More capacitance on IREF enlarges VBN's step as the
holds close and lengthens the wake.

The supply and output currents while down are from the sign-off run (pd bench, every corner); the
wake, cold starts and wake after a RANGE update are from the dynamics run.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - figure
     - tt
     - ss
     - ss_hot
     - ff
   * - supply current while down, I(VDD), nA (high / low)
     - 2.32 / 2.43
     - 0.81 / 0.77
     - 2.47 / 2.44
     - 107 / 117
   * - supply current while down, I(DUMP), nA (high / low)
     - 1.26 / 1.21
     - 1.14 / 1.08
     - 1.48 / 1.37
     - 1.79 / 1.71
   * - OUT current while down at 0.6 V, nA (high / low)
     - 0.146 / 0.146
     - 0.145 / 0.144
     - 0.156 / 0.151
     - 0.156 / 0.155
   * - IREF awake and down, V, high range
     - 0.481 / 0.480
     - 0.523 / 0.522
     - 0.459 / 0.458
     - 0.427 / 0.426
   * - IREF awake and down, V, low range
     - 0.424 / 0.428
     - 0.470 / 0.473
     - 0.394 / 0.399
     - 0.362 / 0.367
   * - wake, code 128, us (high / low)
     - 0.79 / 6.45
     - 1.19 / 10.06
     - 0.25 / 10.87
     - 1.12 / 5.12
   * - wake, code 255, us (high / low)
     - 1.08 / 6.46
     - 10.71 / 11.17
     - 0.30 / 10.88
     - 1.35 / 5.12
   * - holds close after release, us (high / low)
     - 6.45 / 6.45
     - 9.36 / 9.36
     - 10.87 / 10.87
     - 5.11 / 5.11
   * - held VBN before the close, from its level before entry, uV (high / low)
     - -10 / 35
     - -1 / 27
     - -8 / 22
     - -17 / 81
   * - VBN step as the holds close, uV (high / low)
     - 22 / -29
     - 92 / 113
     - 62 / 19
     - -5 / -74
   * - VBC back to 1 mV, us (high / low)
     - 1.56 / 4.44
     - 2.12 / 3.57
     - 1.03 / 4.82
     - 2.05 / 5.30
   * - DR back to 1 mV, us (high / low)
     - 1.04 / 3.72
     - 0.99 / 2.84
     - 0.85 / 4.03
     - 1.40 / 4.28
   * - VDG back to 5 mV, us (high / low)
     - 1.04 / 3.16
     - 1.75 / 4.34
     - 1.37 / 3.51
     - 0.67 / 2.26
   * - cold start, PD low, settled after the ramp, us (high / low)
     - 55.0 / 53.5
     - 59.5 / 57.4
     - 60.7 / 59.5
     - 51.7 / 51.3
   * - cold start, PD high until 20 us after the ramp, us (high / low)
     - 77.6 / 76.6
     - 81.9 / 80.3
     - 82.2 / 81.7
     - 73.6 / 73.8
   * - cold start, peak sunk current, PD low, uA (high / low)
     - 30.4 / 16.0
     - 33.8 / 19.6
     - 27.2 / 14.5
     - 23.7 / 12.5
   * - cold start, peak sunk current, PD high, uA (high / low)
     - 92.7 / 92.7
     - 109.6 / 109.6
     - 109.5 / 109.5
     - 87.1 / 87.1
   * - wake after a RANGE update (high to low), us
     - 23.9
     - 25.4
     - 30.8
     - 25.0


Output noise
------------

The DAC's current noise adds to the photodiode's at the TIA's input. The noise bench takes ngspice's
.noise at the DC point of a code (the DAC is static between updates), with OUT held at 0.6 V by the
TIA load's 2 kOhm with its own noise turned off, and reads the current noise into it. The logic's
stand-in drives the switches, since the decoder's noise cannot reach OUT with the switch gates at
the rails. IREF comes from an ideal, noiseless source beside a clamp diode that carries under
0.1 pA: a real reference's noise adds to these figures,
multiplied as the mirror's diode is, by 255/8 at high range and 255/32 at low range at code 255.
Dynamics run, densities in pA/rtHz and rms from 0.1 Hz to 10 kHz in pA:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - range, code
     - 10 Hz, tt
     - 1 kHz, tt
     - rms, tt
     - 1 kHz, ss
     - rms, ss
   * - high, 255
     - 218
     - 38.6
     - 3530
     - 39.6
     - 3610
   * - high, 128
     - 111
     - 19.7
     - 1800
     - 20.1
     - 1840
   * - high, 0
     - 4.3e-05
     - 0.00059
     - 0.17
     - 0.00063
     - 0.18
   * - low, 255
     - 30.3
     - 7.2
     - 687
     - 7.25
     - 690
   * - low, 128
     - 16
     - 3.81
     - 363
     - 3.84
     - 365
   * - low, 0
     - 4.1e-05
     - 0.00057
     - 0.18
     - 0.00058
     - 0.18

At code 0 the noise is below 1e-3 pA/rtHz at 1 kHz. The mirror's diode sets the noise at full
scale, with 97 % of the noise power at 1 kHz at high range and 89 % at low range (tt). Flicker
noise is 66 % of that power at high range, and the density at 10 Hz is 5.6 times that at 1 kHz.
At 10 kHz the density is 25.0 pA/rtHz at high range, against 18 pA/rtHz for the diode's shot noise
alone (0.57 pA/rtHz of its 1 uA, times 255/8).

Area
----

.. list-table::
   :header-rows: 1
   :widths: 20 25 20 35

   * - block
     - size
     - area
     - plot
   * - dac_array
     - 168 x 465 um
     - 78,380 um2
     - plots/array.png
   * - dac_mirror
     - 81 x 162 um
     - 13,205 um2
     - plots/mirror.png
   * - dac_switches
     - 299 x 6.8 um
     - 2,036 um2
     - plots/switches.png
   * - dac_bias
     - 118 x 37.1 um
     - 4,379 um2
     - plots/bias.png
   * - dac_dumpdrive
     - 31 x 6.8 um
     - 210 um2
     - plots/dumpdrive.png
   * - dac_decoder, routed
     - 60 x 60 um
     - 3,600 um2
     - -

The blocks total 101,810 um2; the top level that joins them is not drawn. The routed decoder holds
831 um2 of cells, 35 % of its core as the flow reports it, with 286 cells that the flow added:
three clock buffers and a clock inverter, 30 taps and fill. Areas are signoff's area_um2 of each
block's configuration in the sign-off run.

Model
-----

model/moolat.va is a continuous-time Verilog-A model, compiled with OpenVAF by ``make model``
into build/model/moolat.osdi. Each logic input is a smooth step at VDD/2, and the output is

  I(OUT) = sum over the 19 switched groups of b_k (I_k + g_k (V(OUT) - vout0)),

with b_k the decoded bit of group k (a thermometer step of D7..D4, or D3..D0) and the sum of
b_k I_k through a first-order lag of time constant tau. I_k and g_k of each range come from a
block run at the same corner and mismatch sample: the extracted array, mirror and bias, every
group through its own schematic switch pair (dac_switch) into its own source at 0.6 V and at
0.7 V, the gradient applied. The drawn switch row joins every group at one OUT, so the block run
keeps one schematic pair a group. BT, the twentieth group, is always dumped and carries no term.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - port or parameter
     - default
     - meaning
   * - OUT, VSS
     - -
     - output current from OUT to VSS
   * - VDD
     - -
     - sets the logic threshold VDD/2; draws no current
   * - RANGE, D7..D0
     - -
     - logic inputs, as voltages; draw no current
   * - vout0
     - 0.6 V
     - output voltage at which I_k is taken
   * - tau
     - 100 ns
     - the lag of the group currents, near the low range's tail at the carry
   * - width
     - 10 mV
     - width of each input's step
   * - i_high_G, i_low_G
     - nominal
     - current of group G (t1..t15, b3..b0) at vout0, high and low range
   * - g_high_G, g_low_G
     - nominal
     - output conductance of group G, high and low range

The model bench sweeps the model and the whole DAC on transistors over 256 codes of both ranges
into the same load, and the largest INL difference is 0.00043 LSB (model agreement row). That row
is a superposition check, because the model's currents come from the same netlist, corner and
sample, so a slip that moves the transistors moves the model with them. The bench therefore also
prints the model's full-scale output resistance at each range (fs_rout_mohm_high and _low), and a
row of the design's own holds the high range's to the compliance limit as the model sees it,
0.85 V over 0.5 LSB of 125 nA, that is at least 13.6 MOhm; the row reads the same figure from the
model_blocks bench, which runs the model's block run alone. The sign-off run gives 39.7 to
49.5 MOhm, and the planted bias slip (280 copies in its PMOS mirror) brings it to 5.28 MOhm at ff
and leaves 46.2 to 61.9 MOhm at the other corners, where the drain switches of power-down limit
the overdriven branch.

The sfdr bench drives the model with a coherent record, 41 cycles of a full-scale sine in 4096
updates at 100 kS/s (1000.98 Hz), reads the output once an update at the end of its period, and
takes SFDR from a radix-2 FFT (tcl/spectrum.tcl) as the fundamental against the largest other bin.
The SFDR figure is therefore a static one. The model carries neither the groups' switching charge
nor VBN's dynamics, and an integrating TIA that averages each update would see the steps' charge as
well.

Plots
-----

doc/plots/Makefile makes each plot with gnuplot from a sign-off run's data (build/signoff/moolat
by default), and the blocks from their GDS (build/layout) with KLayout; each plot's title names its
run. The plots here come from the sign-off run, with RUN and LAYOUT set to the CI clone's
build/signoff/moolat and build/layout.

.. figure:: plots/transfer.png

   Transfer curve of both ranges, tt (inl bench, Latin square, extracted core).

.. figure:: plots/inl_dnl.png

   INL and DNL of the Latin square beside the sequential placement, tt, both ranges, with the
   specification's gradient (inl bench).

.. figure:: plots/mismatch.png

   INL and DNL of the 50 mismatch samples, low range, ss, 1.6 V, 0 C (inl_mc bench).

.. figure:: plots/step.png

   The 127 to 128 step of both ranges into the TIA load, tt (step bench).

.. figure:: plots/fullscale.png

   The steps from 0 to 255 and back of both ranges into the TIA load (fullscale_high and
   fullscale_low benches).

.. figure:: plots/compliance.png

   Full-scale current against V(OUT) at 1.6 V, both ranges, four corners (compliance bench).

.. figure:: plots/sfdr.png

   Output spectrum of mismatch sample 1, both ranges, on the model (sfdr bench).

.. figure:: plots/wake.png

   Power-down at code 255, tt, both ranges: the sunk current and VBN as PD rises, and the error
   and VBN after PD falls from 1 ms down (wake bench).

.. figure:: plots/array.png

   The drawn unit array (layout/dac_array.tcl, ``make layout``).

.. figure:: plots/mirror.png

   The drawn input mirror (layout/dac_mirror.tcl).

.. figure:: plots/switches.png

   The left 60 um of the drawn switch row (layout/dac_switches.tcl).

.. figure:: plots/bias.png

   The drawn bias (layout/dac_bias.tcl).

.. figure:: plots/dumpdrive.png

   The drawn dump-gate driver row (layout/dac_dumpdrive.tcl).
