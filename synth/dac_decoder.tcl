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

# ordinary cells only; abc hangs where TMPDIR is long or TERM is unset, so run it with TMPDIR=/tmp
yosys abc -liberty $lib -dont_use *lpflow* -dont_use *probe* -dont_use *dlclkp* \
          -dont_use *clkbuf* -dont_use *clkinv* -dont_use *dly*
yosys opt_clean -purge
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
