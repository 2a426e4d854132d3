# ---------------------------------------------------------------------------
# Makefile  laceye build, benches and tests
# ---------------------------------------------------------------------------

PYTHON  := build/venv/bin/python
CORNER  ?= tt_0p70v_25c
CONFIG  := signoff/lane.toml
SIM     := signoff sim $(CONFIG)

export MPLCONFIGDIR := $(CURDIR)/build/mpl

.PHONY: all venv lock channel mon_dac plots lane test pytest signoff pending \
        lane-codes level-read trim-case bench-% clean logic synth-logic trim-tables

all: lane

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

venv: build/venv/.done

build/venv/.done:
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check 'numpy>=2' scipy pytest matplotlib 'cocotb>=2.1'
	touch $@

# The locked limits are copied, never edited.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# ---------------------------------------------------------------------------
# Generated views
# ---------------------------------------------------------------------------

channel: venv
	$(PYTHON) channel/gen_channel.py --output circuits/pkg_channel.sp

mon_dac:
	python3 circuits/generate/mon_dac.py circuits/mon_dac.sp

plots: venv
	$(PYTHON) channel/gen_channel.py --plot doc/plots/channel_loss.png
	$(PYTHON) laceye/plots.py tests/cases/lane_codes_tt.txt doc/plots/deskew_sweep_tt.png

# ---------------------------------------------------------------------------
# Lane and block benches, one corner each
# ---------------------------------------------------------------------------

# The typical lane alone. --at holds cwire at the corner's own value, which
# folds the doubled-wire point of the eye_*_wire2x rows into the plain run.
# signoff sim prints the figures and each row's verdict, and exits non-zero on
# a failed run or an unmet row; the eye is kept whenever the run drew one.
LANE_AT  := cwire=0.15e-15
LANE_DIR := build/signoff/lane.sim.lane/spec/lane/tt_0p70v_25c_cwire_1.5e-16

lane: venv
	@$(SIM) lane --corner tt_0p70v_25c --at $(LANE_AT); status=$$?; \
	if [ -f $(LANE_DIR)/eye.png ]; then \
	  cp $(LANE_DIR)/eye.png doc/plots/eye_tt.png; \
	  echo "eye: doc/plots/eye_tt.png, every figure: $(LANE_DIR)/command.log"; \
	fi; \
	exit $$status

bench-%: venv
	$(SIM) $* --corner $(CORNER)

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

# cocotb cases, the reset test and the cell count of phy_top on the model
logic: venv
	$(PYTHON) benches/logic.py

# Generic cell count of phy_top after Yosys synthesis (read_slang is built
# in), with the kit's buffer cell read from $FLOW_HOME as a black box.
synth-logic: venv
	$(PYTHON) benches/logic.py --synth

# Trim tables of every corner for the logic bench, from the block runs of
# laceye/characterise.py (about 2 CPU minutes a corner, one ngspice at a
# time), written into tests/cases/.
trim-tables: venv
	$(PYTHON) benches/logic/trim_tables.py

# Trim codes of the nominal slicers at tt, written into tests/cases/.
trim-case: venv
	$(PYTHON) benches/slicer.py --write-case

# Deskew codes swept on the transistor lane at tt, written into tests/cases/.
# The sweep prints no lane rows, so signoff sim ends non-zero and is judged by
# the case file that only a finished sweep writes.
lane-codes: venv
	touch build/lane_codes.start
	-LACEYE_SWEEP=0:64:8 $(SIM) lane --corner tt_0p70v_25c --at $(LANE_AT)
	test tests/cases/lane_codes_tt.txt -nt build/lane_codes.start

# Monitor level reads at the pad on transistors at tt (design review R7, H3),
# about 38 CPU minutes, outside CI; the figures are kept in build/level_read_tt.txt.
level-read: venv
	$(SIM) level_read --corner tt_0p70v_25c > build/level_read_tt.txt; status=$$?; \
	cat build/level_read_tt.txt; exit $$status

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: pytest signoff pending

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
