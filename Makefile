# liplcsynth: sign-off, tests and plots
PYTHON ?= python3
CONFIG := signoff/pll.toml
# sign-off reports that make datasheet reads; the tree that ran them is two folders up
REPORTS ?= build/signoff

.PHONY: all build model signoff readme datasheet test plots crossings clean layout flow whole-loop retrim

all: signoff readme

build: model layout flow

model: build/model/vco.osdi build/model/pll_ctrl.vvp

build/model/vco.osdi: model/vco.va
	mkdir -p build/model
	openvaf model/vco.va -o $@

build/model/pll_ctrl.vvp: model/pll_ctrl_cosim.sv $(wildcard rtl/*.sv)
	mkdir -p build/model
	iverilog -g2012 -s pll_ctrl_cosim -o $@ model/pll_ctrl_cosim.sv $(wildcard rtl/*.sv)

signoff:
	signoff run $(CONFIG)

readme:
	$(PYTHON) tools/results_table.py build/signoff/pll/report.json README.md

datasheet:
	$(PYTHON) tools/datasheet_table.py --reports $(REPORTS) doc/datasheet.rst

test:
	$(PYTHON) -m pytest -q tests

plots: doc/img/tuning.png doc/img/lock_tt.png doc/img/phase_noise_ss.png doc/img/pfdcp_layout.png

doc/img/tuning.png: tools/plot_tuning.py liplcsynth/oscillator.py blocks/vco.sp blocks/coil.sp blocks/cmldiv2.sp blocks/outbuf.sp blocks/bias.sp
	$(PYTHON) tools/plot_tuning.py --out $@

doc/img/lock_tt.png: tools/plot_lock.py model/loop.sp model/vco.va $(wildcard rtl/*.sv)
	rm -rf build/sim/model-tt
	-signoff sim $(CONFIG) model --corner tt --samples 0 --at fref=98000000.0 --out build/sim/model-tt
	$(PYTHON) tools/plot_lock.py --run build/sim/model-tt/spec/model/tt_fref_98000000.0 --out $@

doc/img/phase_noise_ss.png: tools/plot_noise.py benches/jitter.py liplcsynth/noise.py liplcsynth/isf.py
	rm -f build/sim/jitter-ss/spec/jitter/ss/phase_noise.csv
	-signoff sim $(CONFIG) jitter --corner ss --samples 0 --out build/sim/jitter-ss
	$(PYTHON) tools/plot_noise.py --csv build/sim/jitter-ss/spec/jitter/ss/phase_noise.csv --corner ss --out $@

crossings:
	$(PYTHON) tools/crossings.py

layout:
	$(PYTHON) layout/pfdcp.py build/gds/pfdcp.gds
	signoff extract -D cell_netlist= signoff/pfdcp.toml pfdcp
	$(PYTHON) tools/merge_fingers.py build/extracted/pfdcp.spice build/extracted/pfdcp_merged.spice

flow:
	bash flow/run.sh

# The whole transistor loop at tt for 3 us after a 1 ns lead of ref, against the model.
# It takes tens of CPU minutes, so it stays out of the sign-off; doc/whole_loop.rst holds its result.
whole-loop:
	mkdir -p build/whole_loop
	SIGNOFF_CORNER=tt SIGNOFF_DIR=$(CURDIR)/build/whole_loop $(PYTHON) -m benches.loop --whole 3e-6 > build/whole_loop/result.txt; \
	status=$$?; cat build/whole_loop/result.txt; exit $$status

doc/img/pfdcp_layout.png: layout tools/plot_layout.py
	$(PYTHON) tools/plot_layout.py build/gds/pfdcp.gds $@

# The drift bench's worst cases at 1.71 V re-trimming in the model, into doc/retrim.rst.
RETRIM_CORNERS ?= ss tt ff
retrim:
	$(PYTHON) tools/vco_drift.py --retrim --process $(RETRIM_CORNERS) --dir build/retrim

clean:
	rm -rf build
