PYTHON ?= python3.11
VENV := build/venv
BIN := $(VENV)/bin
KUPOLE := $(BIN)/kupole
export PIP_NO_CACHE_DIR := 1
export TMPDIR ?= /tmp

.PHONY: all sample library test unit nets unseen check-read check-nets book-report reduction-report orders study bench report pending clean

all: sample

$(KUPOLE): pyproject.toml
	$(PYTHON) -m venv --clear $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# the CI sample: characterise on the committed index with the driver models of the cells that the drive
# check uses, play the ECSM waveforms back, gate the driver models, then sign off
DRIVEN := INVx8_ASAP7_75t_R NAND2x1p5_ASAP7_75t_R
sample: $(KUPOLE)
	$(KUPOLE) char --config signoff/ci.toml --driver $(DRIVEN)
	$(KUPOLE) check ecsm --config signoff/ci.toml --figures build/reports
	$(KUPOLE) check driver --config signoff/ci.toml --cells $(DRIVEN)
	signoff run signoff/ci.toml
	$(KUPOLE) report --signoff build/signoff/ci/report.json

# every cell of the specification: refine the index and the driver models' slews, characterise with the
# step policy checked at a quarter of its step, draw the unseen points from the refined index, play the
# ECSM waveforms back, gate the driver models, sign off, report, then the bench on the six cells in the R
# flavour
library: $(KUPOLE)
	-$(KUPOLE) char --config signoff/kupole.toml --refine --step-check --driver
	$(KUPOLE) unseen
	$(KUPOLE) check ecsm --config signoff/kupole.toml --report reports/ecsm.md --figures build/reports
	$(KUPOLE) check driver --config signoff/kupole.toml --levels-study
	signoff run signoff/kupole.toml
	$(KUPOLE) report --signoff build/signoff/kupole/report.json --output reports/library.md --figures build/reports
	$(KUPOLE) bench --report reports/bench.md

unit: $(KUPOLE)
	$(BIN)/python -m pytest -q

# the nets of tests/cases/nets.toml as SPICE and SPEF, and the drive matrix
nets: $(KUPOLE)
	$(KUPOLE) nets

# the unseen points of tests/cases/unseen.toml, drawn from the committed index; redraw after refining
unseen: $(KUPOLE)
	$(KUPOLE) unseen

# OpenSTA reads every SPEF with the sample's Liberty
check-read: $(KUPOLE)
	$(KUPOLE) check read

# the exact and reduced models of every net against ngspice and each other, and the book's T-tree report
check-nets: $(KUPOLE)
	$(KUPOLE) check nets

book-report: $(KUPOLE)
	$(KUPOLE) check nets --book-report reports/book_ttree.md

# the reduced models' orders and metrics, and the book's Chapter 1 example
reduction-report: $(KUPOLE)
	$(KUPOLE) check nets --reduction-report reports/reduction.md

# rewrite tests/cases/orders.csv with the orders chosen now; review its diff before committing
orders: $(KUPOLE)
	$(KUPOLE) check nets --write-orders

# the inversions' parameters: Gaver-Stehfest's M from 4 to 14, the Euler method's M and contour shift;
# their tables go in the manual
study: $(KUPOLE)
	$(KUPOLE) study stehfest
	$(KUPOLE) study euler

bench: $(KUPOLE)
	$(KUPOLE) bench

pending:
	@echo "signoff/pending:"; cat signoff/pending

# what CI runs, stage by stage; every stage runs, and any failure fails the whole
test: $(KUPOLE)
	@status=0; \
	bash .ci/stage "unit tests" $(MAKE) --no-print-directory unit || status=1; \
	bash .ci/stage "characterisation, ECSM playback and signoff" $(MAKE) --no-print-directory sample || status=1; \
	bash .ci/stage "OpenSTA reads the nets" $(MAKE) --no-print-directory check-read || status=1; \
	bash .ci/stage "exact models of the nets" $(MAKE) --no-print-directory check-nets || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
