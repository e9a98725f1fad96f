# lialna
PYTHON ?= python3
# the kit's tools' Python, which has the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BENCHES = sparam gain noise startup startup_modes whole package
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps sim check test model model-params layout picture plots signoff sizing blocks parasitics half diff-crossings diff-plan ground-sweep clean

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

# ground wire limits of both versions with 1 nH of supply wire, outside CI
# signoff sim exits 1 when a row misses, which the sweep sets out to find, so make carries on
# past it. Each sweep keeps a run folder of its own, emptied first, and the limit script fails
# when a corner or a wire of the sweep left no records. The lialna_diff sweeps set every
# parameter that its rows' at lists name, so that the sweep alone sets the cases.
GROUND_WIRES = 0,0.1n,0.2n,0.25n,0.3n,0.35n,0.4n,0.45n,0.5n,0.6n,0.7n,0.75n,1n,1.5n,2n,3n
GROUND_CORNERS = tt,ss_cold,ff_cold
DIFF_GROUND_CORNERS = tt,ss_hot,ss_cold,ff_cold
GROUND_SIM = signoff sim -j 3 --samples 0 --at lsupply=1n
GROUND_LIMITS = $(PYTHON) benches/ground_sweep.py --wires $(GROUND_WIRES)
GROUND_RUNS = build/signoff/lialna.sim.ground
DIFF_GROUND_RUNS = build/signoff/lialna_diff.sim.ground
DIFF_GROUND_ROWS = --mu package_stability --mu package_cm_stability --gain package_gain

ground-sweep: deps layout model
	rm -rf $(GROUND_RUNS)_vss
	-$(GROUND_SIM) signoff/lialna.toml package --corner $(GROUND_CORNERS) --out $(GROUND_RUNS)_vss --at lvss=$(GROUND_WIRES)
	$(GROUND_LIMITS) $(GROUND_RUNS)_vss/spec/values.csv --corners $(GROUND_CORNERS) --pin vss --sweep lvss
	rm -rf $(GROUND_RUNS)_vss_deg
	-$(GROUND_SIM) signoff/lialna.toml package --corner $(GROUND_CORNERS) --out $(GROUND_RUNS)_vss_deg --at lvss_deg=$(GROUND_WIRES)
	$(GROUND_LIMITS) $(GROUND_RUNS)_vss_deg/spec/values.csv --corners $(GROUND_CORNERS) --pin vss_deg --sweep lvss_deg
	rm -rf $(GROUND_RUNS)_both
	-$(GROUND_SIM) signoff/lialna.toml package --corner $(GROUND_CORNERS) --out $(GROUND_RUNS)_both --at lground=$(GROUND_WIRES)
	$(GROUND_LIMITS) $(GROUND_RUNS)_both/spec/values.csv --corners $(GROUND_CORNERS) --pin "vss and vss_deg" --sweep lground
	rm -rf $(DIFF_GROUND_RUNS)_vss
	-$(GROUND_SIM) signoff/lialna_diff.toml package --corner $(DIFF_GROUND_CORNERS) --out $(DIFF_GROUND_RUNS)_vss --at tied=0 --at lcm=0.25n --at lvss=$(GROUND_WIRES)
	$(GROUND_LIMITS) $(DIFF_GROUND_RUNS)_vss/spec/values.csv --corners $(DIFF_GROUND_CORNERS) --pin "lialna_diff vss" --sweep lvss $(DIFF_GROUND_ROWS)
	rm -rf $(DIFF_GROUND_RUNS)_cm
	-$(GROUND_SIM) signoff/lialna_diff.toml package --corner $(DIFF_GROUND_CORNERS) --out $(DIFF_GROUND_RUNS)_cm --at tied=0 --at lvss=0.25n --at lcm=$(GROUND_WIRES)
	$(GROUND_LIMITS) $(DIFF_GROUND_RUNS)_cm/spec/values.csv --corners $(DIFF_GROUND_CORNERS) --pin "lialna_diff vss_cm" --sweep lcm $(DIFF_GROUND_ROWS)
	rm -rf $(DIFF_GROUND_RUNS)_tied
	-$(GROUND_SIM) signoff/lialna_diff.toml package --corner $(DIFF_GROUND_CORNERS) --out $(DIFF_GROUND_RUNS)_tied --at tied=1 --at lcm=0.25n --at lvss=$(GROUND_WIRES)
	$(GROUND_LIMITS) $(DIFF_GROUND_RUNS)_tied/spec/values.csv --corners $(DIFF_GROUND_CORNERS) --pin "lialna_diff vss_cm tied to vss" --sweep lvss $(DIFF_GROUND_ROWS)

# planned finger rows of lna_core_diff with their diffusion lengths
diff-plan:
	$(KLAYOUT_PYTHON) layout/diff_plan.py

clean:
	rm -rf build
