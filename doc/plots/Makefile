ROOT = ../..
RUN = $(ROOT)/build/signoff/moolat
SPEC = $(RUN)/spec
LAYOUT = $(ROOT)/build/layout
TABLES = $(or $(TMPDIR),/tmp)/moolat-plots
PYTHON_EXE ?= python3
# report.json holds no time of its own: the run is named by the time it was written
DATE = $(shell date -u -r $(RUN)/report.json '+%Y-%m-%d, ended %H:%M UTC')
GNUPLOT = gnuplot -e "spec='$(SPEC)'; tables='$(TABLES)'; run='$(DATE)'"

PLOTS = transfer.png inl_dnl.png mismatch.png step.png fullscale.png compliance.png sfdr.png wake.png \
	array.png switches.png dumpdrive.png mirror.png bias.png

.PHONY: all gnuplot tables
all: $(PLOTS)

gnuplot:
	command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }

tables: $(RUN)/report.json
	tclsh tables.tcl $(SPEC) $(TABLES)

transfer.png sfdr.png: %.png: %.gp gnuplot $(RUN)/report.json
	$(GNUPLOT) $<

inl_dnl.png mismatch.png step.png fullscale.png compliance.png wake.png: %.png: %.gp gnuplot tables
	$(GNUPLOT) $<

sfdr.png: $(SPEC)/sfdr/tt_sample_1/sfdr_high.spectrum $(SPEC)/sfdr/tt_sample_1/sfdr_low.spectrum

# the drawn blocks
array.png: CELL = dac_array
array.png: WHAT = 16x16 units in a dummy ring
switches.png: CELL = dac_switches
switches.png: WHAT = 20 switch pairs
switches.png: SPAN = 60
dumpdrive.png: CELL = dac_dumpdrive
dumpdrive.png: WHAT = 19 dump-gate drivers
mirror.png: CELL = dac_mirror
mirror.png: WHAT = 32 unit-equivalents in a dummy ring
bias.png: CELL = dac_bias
bias.png: WHAT = the cascode and dump-gate bias

array.png switches.png dumpdrive.png mirror.png bias.png: %.png: layout.gp layout.py gnuplot $(RUN)/report.json
	$(PYTHON_EXE) layout.py $(LAYOUT)/$(CELL).gds $(RUN)/report.json $(TABLES) $* $(SPAN)
	$(GNUPLOT) -e "name='$*'; cell='$(CELL)'; what='$(WHAT)'" layout.gp
