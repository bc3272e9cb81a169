SIGNOFF = signoff
CROSSINGS = ff_1v6_hot,ff_1v6_cold,ss_1v98_cold,sf_1v6_cold,sf_1v6_hot,fs_1v6_cold,fs_1v6_hot,tt_cold,tt_hot,ss_low_rc,ff_high_rc

.PHONY: test typical array layout model flow routed plots tcltest signoff pending crossings dynamics decoder decoder-bench
test: tcltest decoder-bench signoff pending

tcltest:
	tclsh tests/all.tcl

# every configuration in signoff/, not the files they include
CONFIGS = $(filter-out %.limits.toml %.view.toml %.benches.toml,$(wildcard signoff/*.toml))

signoff: layout model routed
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

typical: layout model routed
	$(SIGNOFF) sim signoff/moolat.toml inl --corner tt
	tclsh tcl/transfer.tcl build/signoff/moolat.sim.inl/spec/inl/tt

# not in CI: once, and after a change that moves a corner
crossings: layout model routed
	$(SIGNOFF) sim crossings/moolat.toml ratio compliance step fullscale_high fullscale_low --corner $(CROSSINGS)
	$(SIGNOFF) sim crossings/dac_array.toml array --corner $(CROSSINGS)
	$(SIGNOFF) sim crossings/dac_switches.toml switches --corner $(CROSSINGS)
	$(SIGNOFF) sim crossings/dac_mirror.toml mirror --corner $(CROSSINGS)
	$(SIGNOFF) sim crossings/dac_bias.toml bias --corner $(CROSSINGS)
	$(SIGNOFF) sim crossings/dac_dumpdrive.toml dumpdrive --corner $(CROSSINGS)

# not in CI: a range change, supply steps, power-up from cold, the wake and the wake after a range
# change at the sign-off corners, and the output noise
dynamics: layout model routed
	$(SIGNOFF) sim crossings/dynamics.toml range supply powerup wake wake_range --corner tt,ss,ss_hot,ff
	$(SIGNOFF) sim crossings/dynamics.toml noise --corner tt,ss

model: build/model/moolat.osdi
build/model/moolat.osdi: model/moolat.va
	mkdir -p build/model
	openvaf $< -o $@

array: spice/dac_array.spice
spice/dac_array.spice: tcl/placement.tcl
	tclsh tcl/placement.tcl write $@

# magic goes on after a script error: remove each GDS first and require it after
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

build/decoder/dac_decoder.v: rtl/dac_decoder.sv synth/dac_decoder.tcl synth/dac_decoder_latch.v synth/dac_decoder_gate.v
	mkdir -p build/decoder
	TMPDIR=/tmp TERM=dumb yosys -q -l build/decoder/yosys.log -c synth/dac_decoder.tcl

spice/dac_decoder.spice: build/decoder/dac_decoder.v synth/gate2spice.tcl
	tclsh synth/gate2spice.tcl $< $(DECODER_KIT_SPICE) $@

# routed decoder, signoff's view of it
# pins on metal and labelled as the netlist's ports; the flow bench routes again in its own folder
PYTHON = $(or $(PYTHON_EXE),python3)
ROUTED = build/flow/results/sky130hd/dac_decoder/base
flow routed: build/decoder/dac_decoder_routed.gds
build/decoder/dac_decoder_routed.gds: rtl/dac_decoder.sv synth/dac_decoder.tcl synth/dac_decoder_latch.v synth/dac_decoder_gate.v \
		synth/gate2spice.tcl spice/dac_decoder.spice constraints/dac_decoder.sdc $(wildcard flow/*)
	rm -f $@
	bash flow/run.sh build/flow
	tclsh synth/gate2spice.tcl $(ROUTED)/6_final_pwr.v $(DECODER_KIT_SPICE) build/decoder/dac_decoder_routed.spice
	$(PYTHON) flow/pins.py $(ROUTED)/6_final.gds $@

# datasheet plots, from the last sign-off run (build/signoff/moolat)
plots: layout
	$(MAKE) -C doc/plots

decoder-bench:
	bash benches/decoder.sh
