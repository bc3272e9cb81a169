# Synthesis of dac_decoder to sky130_fd_sc_hd at the tt_025C_1v80 Liberty.
# Run from the project root: `make decoder`, or
#   TMPDIR=/tmp yosys -q -c synth/dac_decoder.tcl
# (abc hangs where TMPDIR is long or TERM unset). Writes build/decoder/dac_decoder.v,
# the gate netlist; synth/gate2spice.tcl turns it into spice/dac_decoder.spice.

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

# One latch and its complement -> one sky130_fd_sc_hd__dlxbp_1 (Q, Q_N).
yosys extract -map synth/dac_decoder_latch.v
yosys read_liberty -lib $lib

# Anything left must be combinational: no other latch or flip-flop may remain.
yosys select -assert-none t:\$_DLATCH_* t:\$_DFF_* t:\$_SR_* t:\$_ALDFF_*

# Combinational logic onto ordinary cells of the kit (no low-power, probe or
# clock-gating cells).
yosys abc -liberty $lib -dont_use *lpflow* -dont_use *probe* -dont_use *dlclkp* \
          -dont_use *clkbuf* -dont_use *clkinv* -dont_use *dly*
yosys opt_clean -purge
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
# Internal nets lose their RTL names and aliases, so the netlist has no assign
# (which a SPICE subcircuit could not express); ports keep theirs.
yosys splitnets
yosys rename -hide w:* x:* %d
yosys opt_clean -purge
yosys rename -enumerate
yosys check -assert
yosys tee -o $out/dac_decoder.stat stat -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $out/dac_decoder.v
