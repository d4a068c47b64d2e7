# liplcsynth: sign-off, tests and plots
PYTHON ?= python3
CONFIG := signoff/pll.toml

.PHONY: all build model signoff readme test plots crossings clean

all: signoff readme

build: model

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

test:
	$(PYTHON) -m pytest -q tests

plots: doc/img/lock_tt.png

doc/img/lock_tt.png: tools/plot_lock.py
	$(PYTHON) tools/plot_lock.py --corner tt --out $@

crossings:
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
