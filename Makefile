# lialna
PYTHON ?= python3
# the kit's tools' Python, which has the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BENCHES = sparam gain noise startup startup_modes whole package
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps sim check test model model-params layout picture plots signoff sizing blocks parasitics half diff-crossings diff-plan clean

# install the Python packages that the post scripts and tests import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# every bench at typical, no mismatch samples
sim: deps model
	@for bench in $(BENCHES); do \
		signoff sim signoff/lialna.toml $$bench --corner tt --samples 0 || exit 1; \
	done

test: deps
	$(PYTHON) -m pytest -q tests

# compile the Verilog-A model, which every simulation of signoff/lialna.toml loads
model:
	mkdir -p build/model
	openvaf model/lialna.va -o build/model/lialna.osdi

# per-corner parameter files of the model, from the model bench at each corner, outside CI
MODEL_CORNERS = tt ss_hot ss_cold ff_cold
comma = ,
space = $(empty) $(empty)
MODEL_RUNS = build/signoff/lialna.sim.model/spec/model

model-params: deps layout model
	signoff sim signoff/lialna.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) --samples 0
	@for corner in $(MODEL_CORNERS); do \
		cp $(MODEL_RUNS)/$$corner/lialna_$$corner.inc model/ || exit 1; \
	done

# draw the core and the tank from their scripts
layout:
	$(KLAYOUT_PYTHON) layout/lna_core.py build/gds/lna_core.gds
	$(KLAYOUT_PYTHON) layout/tank.py build/gds/lna_tank.gds

# render the layout picture of the README, outside CI
picture: layout
	$(KLAYOUT_PYTHON) doc/layout_png.py

# datasheet plots from signoff sim runs on the extracted core, outside CI
plots: deps layout model
	$(PYTHON) doc/plots.py

signoff: deps layout model
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

# input-device sizing sweep, outside CI
sizing:
	cd benches/sizing && SPICE_USERINIT_DIR=. ngspice -b sizing.spice

# block decks at the four corners, and the bias against supply at three temperatures, outside CI
BLOCKS = benches/blocks/blocks.toml
BLOCK_CORNERS = tt ss_hot ss_cold ff_cold

blocks:
	@for bench in mixer_load tank; do \
		for corner in $(BLOCK_CORNERS); do \
			signoff sim $(BLOCKS) $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done
	@for temp in -40 27 125; do \
		signoff sim $(BLOCKS) bias_vdd --corner tt --samples 0 --schematic --at temp=$$temp || exit 1; \
	done

# gain, noise and sparam at the four corners with the estimated gate and source resistance of M1
# in series at lg and deg, outside CI
PARASITICS = benches/parasitics/parasitics.toml

parasitics: deps layout
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) benches/parasitics/series.py build/extracted/lna_core.spice build/parasitics/lna_core.spice
	@for bench in gain noise sparam; do \
		for corner in $(BLOCK_CORNERS); do \
			signoff sim $(PARASITICS) $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done

# half stage of lialna_diff in differential mode at the four corners, outside CI
DIFF_BLOCKS = benches/blocks/diff.toml

half:
	@for corner in $(BLOCK_CORNERS); do \
		signoff sim $(DIFF_BLOCKS) half --corner $$corner --samples 0 || exit 1; \
	done

# crossings of the half stage and the differential gain and start-up decks, run once by hand
# The passives corners run again at -40 C and 1.62 V, where the bias has its least headroom.
DIFF_CROSSINGS = ss_cold ff_hot_low ss_passives_low ff_passives_high

diff-crossings: deps
	@for corner in $(DIFF_CROSSINGS); do \
		for bench in half gain startup; do \
			signoff sim $(DIFF_BLOCKS) $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done
	@for corner in ss_passives_low ff_passives_high; do \
		for bench in half gain startup; do \
			signoff sim $(DIFF_BLOCKS) $$bench --corner $$corner --samples 0 --at temp=-40 --at vdd=1.62 || exit 1; \
		done; \
	done

# planned finger rows of lna_core_diff with their diffusion lengths
diff-plan:
	$(KLAYOUT_PYTHON) layout/diff_plan.py

clean:
	rm -rf build
