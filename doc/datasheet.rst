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

Every unit is an NMOS source (12/6 um, weak inversion in both ranges) under a cascode (2/3 um).
Each group's drains meet at a differential NMOS switch that steers the group to OUT or to DUMP.
A cascoded input mirror of 8 (high range) or 32 (low range) unit-equivalents sets VBN from the
reference; a replica of 30 unit currents sets the cascode bias VBC, so it follows the range. A
thermometer decoder in SystemVerilog, synthesised to sky130_fd_sc_hd, drives the switches through
one transparent latch a line (sky130_fd_sc_hd__dlxbp_1), so all switches move together when LE
rises.

Figures here name the run that made them:

- *The sign-off run*: ``make signoff`` (``signoff run signoff/dac_array.toml``, then
  ``signoff run signoff/moolat.toml``) of 2026-12-22, from 02:10 to 02:35 UTC, on commit e4c82ac.
  The unit array is drawn and extracted (capacitance only) in every transistor bench; the
  switches, mirror and bias run from their schematics, and the decoder from its gate netlist on
  the kit's transistor cells.
- *The crossing run*: ``make crossings`` of 2026-12-22, 00:33 UTC, on commit 6a420b0, whose
  circuits the sign-off run's commit keeps (doc/design_review.rst, "Crossings").

Block diagram
-------------

::

    D7..D0 RANGE LE                         OUT (TIA input, ~0.6 V)     DUMP (tie to VDD)
          |                                   ^                             ^
    +-------------+  sw[18:0], sw_n[18:0]  +--+-----------------------------+--+
    | dac_decoder |----------------------->| dac_switch x 20: NMOS pairs        |
    | SV -> hd    |                        +--^------------------------------^--+
    +------+------+                           | T1..T15 (16 units), B3..B0   | BT (1 unit,
           | rng, rng_n                       | (8, 4, 2, 1 units)           | always dumped)
    IREF   v                               +--+------------------------------+--+
   1 uA->+------------+  VBN  ------------>| dac_array: 16 x 16 dac_unit,        |
         | dac_mirror |  VBC  ------------>| complete Latin square, ring of 68   |
         +-----^------+        +---------->| dummies                             |
               |  VBC          |           +-------------------------------------+
         +-----+------+--------+
         |  dac_bias  |  (VBC from a replica of 30 unit currents)
         +------------+

Pins
----

``.subckt moolat VDD VSS DUMP OUT IREF RANGE LE D7 D6 D5 D4 D3 D2 D1 D0``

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
     - 1 uA sunk into the pin
     - reference current, from outside
   * - RANGE
     - input
     - CMOS
     - 1: high range, 32 uA full scale; 0: low range, 8 uA
   * - LE
     - input
     - CMOS
     - update latch: transparent while 1, holds while 0
   * - D7..D0
     - input
     - CMOS, D7 the MSB
     - straight binary code

Timing against LE
~~~~~~~~~~~~~~~~~

The latches hold the value of D7..D0 and RANGE present as LE falls. While LE is high a change of
an input passes straight to the switches.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - requirement
     - value
     - margin of the routed decoder (sign-off run, flow bench)
   * - D7..D0, RANGE valid before LE falls (setup)
     - 5 ns
     - 4.51 ns left (slow Liberty ss_100C_1v60, 5 % derate)
   * - D7..D0, RANGE held after LE falls (hold)
     - 1 ns
     - 0.49 ns left (slow Liberty; 0.79 ns at ff_n40C_1v95)
   * - LE high
     - 5 ns
     - 4.47 ns left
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
     - 1 uA sunk into the pin
   * - OUT
     - 0.35 to 1.2 V; characterised into the TIA's input, 0.6 V behind 2 kOhm with 2 pF to VSS
   * - corners of the table below
     - tt 1.8 V 27 C; ss 1.6 V 0 C and ss_hot 1.6 V 70 C (high R and C); ff 1.98 V 70 C (low R
       and C)

Electrical characteristics
--------------------------

One row for each row of the specification. INL is endpoint INL (the line through codes 0 and 255)
and DNL is against that line's step; each bench that holds the array applies the
specification's threshold gradient. "Typical" is tt; "worst" is the worst corner, with its range
where the figure has one for each. Netlist: "extracted" means the unit array is the drawn and
extracted one and the other blocks are transistors; "model" means the Verilog-A model with its
parameters from block runs on the same netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 16 16 10 10

   * - parameter
     - conditions
     - limit
     - typical
     - worst
     - netlist
     - run
   * - INL
     - both ranges, every corner
     - <= 0.8 LSB
     - 0.092 high, 0.098 low
     - 0.108 (ss, low)
     - extracted
     - sign-off
   * - DNL
     - both ranges, every corner
     - <= 0.4 LSB
     - 0.065 high, 0.067 low
     - 0.074 (ss, low)
     - extracted
     - sign-off
   * - mismatch yield
     - INL <= 1 and DNL <= 0.5 LSB; low range, ss, 1.6 V, 0 C; 50 samples
     - >= 45 of 50
     - -
     - 50 of 50; INL at most 0.392 LSB, DNL at most 0.240 LSB
     - extracted
     - sign-off
   * - full-scale change over OUT
     - OUT 0.35 to 1.2 V, high range, 1.6 V, every corner
     - <= 0.5 LSB
     - 0.108
     - 0.109 (ff)
     - extracted
     - sign-off
   * - settling, 127 to 128
     - to 0.5 LSB, high range
     - <= 2 us
     - 0.068 us
     - 0.071 us (ss_hot)
     - extracted
     - sign-off
   * - settling, 127 to 128
     - to 0.5 LSB, low range
     - <= 6 us
     - 0.174 us
     - 0.210 us (ss_hot)
     - extracted
     - sign-off
   * - full-scale ratio
     - high range over low range, every corner
     - 4.00 +- 1.5 %
     - 4.0025
     - 4.0033 (ss)
     - extracted
     - sign-off
   * - quiescent current
     - I(VDD), 1.8 V, 27 C, tt; output and dump currents excluded
     - <= 15 uA
     - 6.88 uA high, 1.00 uA low
     - 6.88 uA (high)
     - extracted
     - sign-off
   * - model agreement
     - largest INL difference, model against transistors, every code, both ranges
     - <= 0.15 LSB
     - 0.00019 LSB
     - 0.00033 LSB (ss)
     - model and extracted
     - sign-off
   * - SFDR yield (stretch)
     - SFDR >= 50 dBc, 1000.98 Hz full-scale sine at 100 kS/s, both ranges, tt, 50 samples
     - >= 45 of 50
     - -
     - 50 of 50; SFDR 60.5 to 67.5 dBc
     - model
     - sign-off
   * - decoder bench
     - every input, LE hold, power-up; RTL, gate netlist and the routed netlist
     - 0 disagreeing vectors
     - 0 of 263,681
     - 0
     - logic
     - sign-off
   * - decoder setup slack
     - routed, slow and fast Liberty, 5 % derate
     - >= 0 ns
     - -
     - 4.51 ns
     - routed decoder
     - sign-off
   * - decoder hold slack
     - routed, slow and fast Liberty, 5 % derate
     - >= 0 ns
     - -
     - 0.49 ns
     - routed decoder
     - sign-off
   * - decoder DRC errors
     - KLayout's sky130 deck on the routed GDS
     - 0
     - -
     - 0
     - routed decoder
     - sign-off
   * - decoder LVS errors
     - Magic extraction against the flow's gate netlist (netgen)
     - 0
     - -
     - 0
     - routed decoder
     - sign-off
   * - array INL (dac_array alone)
     - each group into its own 0.6 V source, both ranges, every corner
     - <= 0.8 LSB
     - 0.095 high, 0.099 low
     - 0.109 (ss, low)
     - extracted
     - sign-off

Other figures of the same run, at tt: full scale 31.25 uA (high) and 7.81 uA (low) at
OUT = 0.6 V, and 122.5 nA and 30.6 nA a step between codes 0 and 255 into the TIA load (inl
bench); full-scale output resistance 43 MOhm (high) and 97 MOhm (low), from the model's block run; each unit's output
resistance at OUT = 0.35 V at least 4.6 GOhm (high range); the sequential placement, printed
beside the Latin square with the same gradient, gives INL 0.78 to 1.00 LSB and DNL 0.44 to
0.57 LSB.

Crossings
~~~~~~~~~

The crossing run takes the ratio, compliance, step and array benches to eleven corners that the
table above leaves out. Every figure holds its limit at every one.

.. list-table::
   :header-rows: 1
   :widths: 14 24 16 16 10 10

   * - corner
     - process, supply, temperature
     - full-scale change, LSB (high / low)
     - settling, us (high / low)
     - ratio
     - array INL, LSB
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

The carry
---------

At a carry the swinging groups' drains move between OUT and the dump side, and the charge of
their extracted tracks (about 0.8 pF each) reaches the load. From 127 to 128 at tt the sunk
current swings to -6.0 uA at high range and -17.3 uA at low range about 2 ns after LE rises, and
is back within a few of the load's 4 ns time constants; the charge against the final current over
the first 100 ns (glitch_fc) is -137 to -380 fC over the four corners. At low range a tail
follows while VBC recovers (vbc_tau_us at most 0.113 us); settling to 0.5 LSB takes 0.17 to
0.21 us, against a limit of 6 us. The step plot below shows both ranges.

Area
----

The unit array with its dummy ring and tap ring is 168 x 465 um, 78,380 um2 (budget 0.12 mm2).
The routed decoder takes a 60 x 60 um die (3,600 um2; 473 um2 of cells placed at a density of
0.45), with 292 cells that the flow added: three clock buffers on LE, 30 taps and fill. The
switches, mirror and bias are not drawn.

Model
-----

model/moolat.va is a continuous-time Verilog-A model, compiled with OpenVAF by ``make model``
into build/model/moolat.osdi. Each logic input is a smooth step at VDD/2, and the output is

  I(OUT) = sum over the 19 switched groups of b_k (I_k + g_k (V(OUT) - vout0)),

with b_k the decoded bit of group k (a thermometer step of D7..D4, or D3..D0) and the sum of
b_k I_k through a first-order lag of time constant tau. I_k and g_k of each range come from a
block run at the same corner and mismatch sample: the extracted array, the mirror, the bias and
the switches on transistors, every group steered to its own source at 0.6 V and at 0.7 V, the
gradient applied. BT, the twentieth group, is always dumped and carries no term.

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
into the same load; the largest INL difference is 0.00033 LSB (model agreement row). The sfdr
bench drives the model with a coherent record, 41 cycles of a full-scale sine in 4096 updates at
100 kS/s (1000.98 Hz), reads the output once an update at the end of its period, and takes SFDR
from a radix-2 FFT (tcl/spectrum.tcl) as the fundamental against the largest other bin.

Plots
-----

doc/plots/Makefile makes each plot with gnuplot from the sign-off run's data under
build/signoff/moolat/spec, and the array from build/layout/dac_array.gds with KLayout; each plot's
title names its run.

.. figure:: plots/transfer.png

   Transfer curve of both ranges, tt (inl bench, Latin square, extracted array).

.. figure:: plots/inl_dnl.png

   INL and DNL of the Latin square beside the sequential placement, tt, both ranges, with the
   specification's gradient (inl bench).

.. figure:: plots/mismatch.png

   INL and DNL of the 50 mismatch samples, low range, ss, 1.6 V, 0 C (inl_mc bench).

.. figure:: plots/step.png

   The 127 to 128 step of both ranges into the TIA load, tt (step bench).

.. figure:: plots/compliance.png

   Full-scale current against V(OUT) at 1.6 V, both ranges, four corners (compliance bench).

.. figure:: plots/sfdr.png

   Output spectrum of mismatch sample 1, both ranges, on the model (sfdr bench).

.. figure:: plots/array.png

   The drawn unit array (layout/dac_array.tcl, ``make layout``).
