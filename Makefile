# moolat: 8-bit segmented current-steering DAC on SKY130.
#   make typical   simulate the whole DAC at the typical corner (tt, 1.8 V, 27 C) and print its
#                  transfer curve and INL/DNL, both ranges
#   make test      the tests: tcltest, the decoder bench, signoff run, the pending list
#   make array     write spice/dac_array.spice (generated, committed) from tcl/placement.tcl
#   make decoder   write spice/dac_decoder.spice (generated, committed) from rtl/dac_decoder.sv
SIGNOFF = signoff
CONFIG  = signoff/moolat.toml

.PHONY: test typical array tcltest signoff pending
test: tcltest decoder-bench signoff pending

tcltest:
	tclsh tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

typical:
	$(SIGNOFF) sim $(CONFIG) inl --corner tt
	tclsh tcl/transfer.tcl build/signoff/moolat.sim.inl/spec/inl/tt

array: spice/dac_array.spice
spice/dac_array.spice: tcl/placement.tcl
	tclsh tcl/placement.tcl write $@

# --- decoder ---
# rtl/dac_decoder.sv -> build/decoder/dac_decoder.v (gate netlist, one yosys run)
#                    -> spice/dac_decoder.spice (committed, generated)
DECODER_KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: decoder decoder-bench
decoder: spice/dac_decoder.spice

build/decoder/dac_decoder.v: rtl/dac_decoder.sv synth/dac_decoder.tcl synth/dac_decoder_latch.v
	mkdir -p build/decoder
	TMPDIR=/tmp TERM=dumb yosys -q -l build/decoder/yosys.log -c synth/dac_decoder.tcl

spice/dac_decoder.spice: build/decoder/dac_decoder.v synth/gate2spice.tcl
	tclsh synth/gate2spice.tcl $< $(DECODER_KIT_SPICE) $@

decoder-bench:
	bash benches/decoder.sh
