ROOT = ../..
RUN = $(ROOT)/build/signoff/moolat
SPEC = $(RUN)/spec
GDS = $(ROOT)/build/layout/dac_array.gds
TABLES = $(or $(TMPDIR),/tmp)/moolat-plots
PYTHON_EXE ?= python3
# report.json holds no time of its own: the run is named by the time it was written
DATE = $(shell date -u -r $(RUN)/report.json '+%Y-%m-%d, ended %H:%M UTC')
GNUPLOT = gnuplot -e "spec='$(SPEC)'; tables='$(TABLES)'; run='$(DATE)'"

PLOTS = transfer.png inl_dnl.png mismatch.png step.png compliance.png array.png sfdr.png

.PHONY: all gnuplot tables
all: $(PLOTS)

gnuplot:
	command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }

tables: $(RUN)/report.json
	tclsh tables.tcl $(SPEC) $(TABLES)

transfer.png sfdr.png: %.png: %.gp gnuplot $(RUN)/report.json
	$(GNUPLOT) $<

inl_dnl.png mismatch.png step.png compliance.png: %.png: %.gp gnuplot tables
	$(GNUPLOT) $<

sfdr.png: $(SPEC)/sfdr/tt_sample_1/sfdr_high.spectrum $(SPEC)/sfdr/tt_sample_1/sfdr_low.spectrum

array.png: array.gp array.py gnuplot $(GDS) $(RUN)/report.json
	$(PYTHON_EXE) array.py $(GDS) $(RUN)/report.json $(TABLES)
	$(GNUPLOT) $<
