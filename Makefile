PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BLOCKS = rx_amp
# Library cells: each block, and rx_amp_c0, which is rx_amp drawn from its design point without the coupling
CELLS = rx_amp rx_amp_c0
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all setup tools cells layout views studies tables signoff pytest test clean

all: setup cells layout signoff

# SET-UP
# The EDA tools, the kit and signoff come with the machine image, so they are only looked for.
setup: tools
	@command -v patch >/dev/null && command -v stdbuf >/dev/null || \
	  { apt-get update -qq && apt-get install -y -qq patch coreutils; }
	$(PYTHON) -m pip install --no-cache-dir -q -e '.[test]'

tools:
	@for tool in ngspice klayout magic netgen signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "setup: no ihp-sg13g2 under $(PDK_ROOT)"; exit 1; }

# SCHEMATICS FROM THE DESIGN POINTS
cells:
	@for cell in $(CELLS); do $(PYTHON) -m fatcasc netlist $$cell || exit 1; done

# LAYOUTS WITH THE SG13_dev PCELLS
# The kit's PCell library writes each preprocessed module to $TMPDIR/NAME_pre.py and deletes it, so two
# KLayout runs sharing a TMPDIR (signoff builds its faults side by side) break each other. Each run gets
# a temporary folder of its own.
layout:
	@mkdir -p build/gds
	@for cell in $(CELLS); do \
	  block=$${cell%_c0}; coupling=1; test $$cell = $$block || coupling=0; \
	  scratch=$$(mktemp -d) || exit 1; \
	  TMPDIR=$$scratch KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/$$block.py \
	    -rd design=designs/$$block.toml -rd coupling=$$coupling -rd output=build/gds/$$cell.gds; \
	  status=$$?; rm -rf $$scratch; test $$status -eq 0 || exit 1; \
	  test -s build/gds/$$cell.gds || { echo "layout: no build/gds/$$cell.gds"; exit 1; }; \
	done

# PICTURES FOR THE DATASHEETS
# The PSRR picture is drawn from the last signoff run in build/signoff/rx_amp.
views: layout
	@for block in $(BLOCKS); do \
	  scratch=$$(mktemp -d) || exit 1; \
	  TMPDIR=$$scratch $(KLAYOUT) -zz -r layout/png.py -rd gds=build/gds/$$block.gds -rd png=doc/$$block.png \
	    -rd lyp=$(KIT_KLAYOUT)/tech/sg13g2.lyp -rd width=1200 -rd height=800; \
	  status=$$?; rm -rf $$scratch; test $$status -eq 0 || exit 1; \
	done
	$(PYTHON) -m fatcasc view psrr

# STUDIES OUTSIDE CI
studies: cells layout
	$(PYTHON) studies/op_points_rx_amp.py
	$(PYTHON) studies/offset_rx_amp.py
	$(PYTHON) studies/self_heating_rx_amp.py
	$(PYTHON) studies/equations_rx_amp.py
	$(PYTHON) studies/noise_rx_amp.py
	$(PYTHON) studies/long_run_rx_amp.py --signs 1,-1
	$(PYTHON) -m fatcasc sweep boost

# DEVICE TABLES
# data/ is committed, so CI never runs this. Rerun it when the kit's models change.
tables:
	$(PYTHON) -m fatcasc tables

signoff: cells layout
	@for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

pytest:
	$(PYTHON) -m pytest -q

test: setup cells layout pytest signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
