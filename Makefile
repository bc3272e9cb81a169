SIGNOFF = signoff
CROSSINGS = ff_1v6_hot,ff_1v6_cold,ss_1v98_cold,sf_1v6_cold,sf_1v6_hot,fs_1v6_cold,fs_1v6_hot,tt_cold,tt_hot,ss_low_rc,ff_high_rc

.PHONY: test typical array layout model flow plots tcltest signoff pending crossings decoder decoder-bench
test: tcltest decoder-bench signoff pending

tcltest:
	tclsh tests/all.tcl

# every configuration in signoff/; the files they include are not configurations
CONFIGS = $(filter-out %.limits.toml %.view.toml %.benches.toml,$(wildcard signoff/*.toml))

signoff: layout model
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

typical: layout model
	$(SIGNOFF) sim signoff/moolat.toml inl --corner tt
	tclsh tcl/transfer.tcl build/signoff/moolat.sim.inl/spec/inl/tt

# not in CI: once, and after a change that moves a corner
crossings: layout model
	$(SIGNOFF) sim crossings/moolat.toml ratio compliance step fullscale --corner $(CROSSINGS)
	$(SIGNOFF) sim crossings/dac_array.toml array --corner $(CROSSINGS)
	$(SIGNOFF) sim crossings/dac_switches.toml switches --corner $(CROSSINGS)
	$(SIGNOFF) sim crossings/dac_mirror.toml mirror --corner $(CROSSINGS)
	$(SIGNOFF) sim crossings/dac_bias.toml bias --corner $(CROSSINGS)
	$(SIGNOFF) sim crossings/dac_dumpdrive.toml dumpdrive --corner $(CROSSINGS)

model: build/model/moolat.osdi
build/model/moolat.osdi: model/moolat.va
	mkdir -p build/model
	openvaf $< -o $@

array: spice/dac_array.spice
spice/dac_array.spice: tcl/placement.tcl
	tclsh tcl/placement.tcl write $@

# Magic goes on after an error in its script, so each GDS is removed first and must be there after.
LAYOUTS = dac_array dac_switches dac_dumpdrive dac_mirror dac_bias
layout: $(LAYOUTS:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl layout/dac_unit.tcl tcl/placement.tcl
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl \
		</dev/null >build/layout/$*.log 2>&1
	test -s $@ || (tail -3 build/layout/$*.log; false)

DECODER_KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

decoder: spice/dac_decoder.spice

build/decoder/dac_decoder.v: rtl/dac_decoder.sv synth/dac_decoder.tcl synth/dac_decoder_latch.v
	mkdir -p build/decoder
	TMPDIR=/tmp TERM=dumb yosys -q -l build/decoder/yosys.log -c synth/dac_decoder.tcl

spice/dac_decoder.spice: build/decoder/dac_decoder.v synth/gate2spice.tcl
	tclsh synth/gate2spice.tcl $< $(DECODER_KIT_SPICE) $@

# the decoder placed and routed; the flow bench runs it again in its own folder
flow:
	bash flow/run.sh build/flow

# the datasheet's plots, from the last sign-off run's data under build/signoff/moolat
plots: layout
	$(MAKE) -C doc/plots

decoder-bench:
	bash benches/decoder.sh
