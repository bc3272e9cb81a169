set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/decoder
file mkdir $out

yosys read_slang rtl/dac_decoder.sv
yosys hierarchy -check -top dac_decoder
yosys proc
yosys flatten
yosys opt -full
yosys techmap
yosys opt -full

# a latch and its complement onto one sky130_fd_sc_hd__dlxbp_1 (Q, Q_N), so that sw and sw_n, rng
# and rng_n come from one storage node rather than a latch and an inverter cell
yosys extract -map synth/dac_decoder_latch.v
yosys read_liberty -lib $lib

# no other latch or flip-flop may remain
yosys select -assert-none t:\$_DLATCH_* t:\$_DFF_* t:\$_SR_* t:\$_ALDFF_*

# each switch pair onto an and2b_1 (sw, from Q and pd) and an or2_1 (sw_n, from Q_N and pd), mapped
# here because abc would take a nor2b_1 for sw. The two cells end in the same output inverter, so
# both lines of a pair are driven alike, and of the seven pairings simulated (latch and pair in the
# kit netlist, 20 fF a line) this one, with the latch on pin B of both, kept the two lines below
# 0.9 V together for the shortest time.
yosys select -set gating o:sw o:sw_n %u %ci1 c:* %i
yosys techmap -map synth/dac_decoder_gate.v @gating
yosys opt_expr
yosys opt_clean
yosys select -set on_q t:sky130_fd_sc_hd__dlxbp_1 {%co1:+[Q]} w:* %i {%co1:+[B]} t:sky130_fd_sc_hd__and2b_1 %i
yosys select -set on_q_n t:sky130_fd_sc_hd__dlxbp_1 {%co1:+[Q_N]} w:* %i {%co1:+[B]} t:sky130_fd_sc_hd__or2_1 %i
yosys select -set on_pd w:pd {%co1:+[A,A_N]} c:* %i
yosys select -assert-min 1 @on_q
yosys select -assert-none @gating @on_q %d @on_q_n %d
yosys select -assert-none @gating @on_pd %d

# ordinary cells only; abc hangs where TMPDIR is long or TERM is unset, so run it with TMPDIR=/tmp
yosys abc -liberty $lib -dont_use *lpflow* -dont_use *probe* -dont_use *dlclkp* \
          -dont_use *clkbuf* -dont_use *clkinv* -dont_use *dly*
yosys opt_clean -purge

# the latch enable (le and not pd) drives all 20 gates, so its cell is taken at the _4 size: at
# _1 the unplaced netlist needed 1.18 ns of hold at ss_n40C_1v28, beyond the SDC's 1 ns
yosys select -set enable t:sky130_fd_sc_hd__dlxbp_1 {%ci2:+[GATE,Y]} t:sky130_fd_sc_hd__dlxbp_1 %d c:* %i
yosys select -assert-count 1 @enable
yosys chtype -map sky130_fd_sc_hd__nor2b_1 sky130_fd_sc_hd__nor2b_4 @enable
yosys select -assert-count 1 @enable t:sky130_fd_sc_hd__nor2b_4 %i

yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
# internal nets lose their names and aliases, so no assign is left: a SPICE subcircuit cannot
# express one
yosys splitnets
yosys rename -hide w:* x:* %d
yosys opt_clean -purge
yosys rename -enumerate
yosys check -assert
yosys tee -o $out/dac_decoder.stat stat -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $out/dac_decoder.v
