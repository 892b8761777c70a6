# surebridge build, sign-off and tests

PYTHON_SYS ?= /usr/bin/python3
VENV ?= $(or $(XDG_CACHE_HOME),$(HOME)/.cache)/surebridge-venv
PY := $(VENV)/bin/python
CONFIGS ?= primitives ota

.PHONY: all venv cells netlists symbols views update-symbols signoff test clean print-configs

all: signoff

# Dependencies only; the package runs from this tree so that copies of it
# (planted faults) import their own sources.
$(VENV)/.done: pyproject.toml
	$(PYTHON_SYS) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check numpy scipy klayout jinja2 pytest
	touch $@

venv: $(VENV)/.done

cells: venv
	$(PY) -m surebridge.build --gds

netlists: venv
	$(PY) -m surebridge.build --netlist

symbols: venv
	$(PY) -m surebridge.build --symbols

views: venv tables design
	$(PY) -m surebridge.build
	$(PY) -m surebridge.blocks.ota

# gm/ID tables of the kit's fets, which CI compares with the committed ones
.PHONY: tables
tables: venv
	$(PY) -m surebridge.sizing.gmid --out build/sizing/tables

# The OTA's design point, which CI compares with design/ota.toml
.PHONY: design sizing
design: venv
	$(PY) -m surebridge.sizing.ota --out build/sizing/ota.toml

# Every row of the OTA's specification predicted at every corner, with the studies
sizing: venv
	$(PY) -m surebridge.sizing.ota

# Write the datasheet's limit tables from the generators' own tables
.PHONY: doc-limits
doc-limits: venv
	$(PY) -m surebridge.views.limits

# Copy the built symbols over the committed ones after a generator change
update-symbols: symbols
	mkdir -p xschem
	cp build/xschem/*.sym xschem/

# Write the OTA's netlist and schematic, and copy the schematic over the committed one
.PHONY: update-schematics
update-schematics: venv
	$(PY) -m surebridge.blocks.ota
	mkdir -p xschem
	cp build/xschem/sb_ota.sch xschem/

signoff: views checks
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run signoff/$$config.toml"; \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

test: venv
	$(PY) -m pytest

clean:
	rm -rf build

print-configs:
	@echo $(CONFIGS)

# Layout checks of the built cells: guard rings and matched structures
.PHONY: checks checks-rings checks-symmetry checks-pins

checks: views
	@status=0; \
	$(PY) -m surebridge.checks.rings --cells cells.toml --build build || status=1; \
	$(PY) -m surebridge.checks.symmetry --cells cells.toml --build build || status=1; \
	$(PY) -m surebridge.checks.pins --cells cells.toml --build build || status=1; \
	exit $$status

checks-rings: views
	$(PY) -m surebridge.checks.rings --cells cells.toml --build build

checks-symmetry: views
	$(PY) -m surebridge.checks.symmetry --cells cells.toml --build build

checks-pins: views
	$(PY) -m surebridge.checks.pins --cells cells.toml --build build

# The primitives' rows with wire resistance in the pairs and mirrors (outside CI)
.PHONY: rc-extraction
rc-extraction: views
	signoff run signoff/primitives_rc.toml --only lock,lvs,pex,spec

# The datasheet's plots, from the study runs on the extracted cells (outside CI)
.PHONY: study-plots
study-plots: views
	@# sim exits non-zero on a missed row; the plot script fails on a missing run
	-signoff sim signoff/primitives.toml chopper_range --corner tt,ss_cold,ff_hot
	signoff sim signoff/primitives_study.toml mirror_swing --corner tt
	$(PY) benches/study/plots.py

# The OTA's studies (outside CI): CMRR against common mode at ss_cold and
# over 40 samples at tt on the extracted block; the follower's input pairs
# over the input range at ss_cold on the extracted block and on the
# schematic; on the schematic, whose device names the offset bench alters,
# the offset's device shares against the sizing code's
.PHONY: ota-study
ota-study: views
	signoff sim signoff/ota_study.toml cmrr_cm --corner ss_cold
	signoff sim signoff/ota_study.toml cmrr_cm --corner tt --samples 40
	signoff sim signoff/ota_study.toml follower_layout --corner ss_cold
	signoff sim signoff/ota_study.toml follower --schematic --corner ss_cold
	signoff sim signoff/ota_study.toml offset --schematic --corner tt
	$(PY) -m surebridge.sizing.ota --shares build/signoff/ota-study.sim.offset/spec/offset/tt/run.log

# The OTA datasheet's plots: the open loop, the follower's loop and its
# 10 mV step at the three corners, the follower's phase margin against the
# load capacitance, and the follower at ss_cold (outside CI)
.PHONY: ota-plots
ota-plots: views
	signoff sim signoff/ota.toml ac --corner tt,ss_cold,ff_hot --samples 0
	signoff sim signoff/ota_study.toml loop_load --corner tt,ss_cold,ff_hot --at cload=1p,2p,3p,5p,7p,10p,15p,20p
	signoff sim signoff/ota_study.toml follower --schematic --corner ss_cold
	$(PY) benches/ota/study/plots.py

# Every bench at the specification's other corner crossings (outside CI)
.PHONY: crossings
crossings: views
	@status=0; for config in $(CONFIGS); do \
	  [ -f signoff/$${config}_crossings.toml ] || continue; \
	  echo "== signoff run signoff/$${config}_crossings.toml"; \
	  signoff run signoff/$${config}_crossings.toml || status=1; \
	done; exit $$status
