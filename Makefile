# liplcsynth: sign-off, tests and plots
PYTHON ?= python3
CONFIG := signoff/pll.toml

.PHONY: all build signoff readme test plots clean

all: signoff readme

build:
	@echo "nothing to compile: every block is SPICE"

signoff:
	signoff run $(CONFIG)

readme:
	$(PYTHON) tools/results_table.py build/signoff/pll/report.json README.md

test:
	$(PYTHON) -m pytest -q tests

plots: doc/img/lock_tt.png

doc/img/lock_tt.png: tools/plot_lock.py
	$(PYTHON) tools/plot_lock.py --corner tt --out $@

clean:
	rm -rf build
