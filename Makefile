CONFIG := signoff/mahogany.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: sim test pending pytest gds rules signoff blocks crossings plots clean

GDS := build/gm/gm.gds

# The filter benches run on the extracted gm, so its GDS is drawn first.
sim: $(GDS)
	signoff sim $(CONFIG) ac thd function --corner tt --samples 0 -j 3

test: pending pytest gds rules signoff

# What is not met or not built yet, printed first so that every run shows it
pending:
	cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# Always redrawn, since a planted layout fault rebuilds through this target
gds:
	$(KLAYOUT_PYTHON) layout/gm.py

$(GDS): layout/gm.py
	$(KLAYOUT_PYTHON) layout/gm.py

rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS) gm

signoff: $(GDS)
	signoff run signoff/gm.toml
	signoff run $(CONFIG)

blocks: $(GDS)
	signoff sim $(CONFIG) gm_dc bias_op dac_codes --corner tt --samples 0 -j 3

# Crossings of process, supply, temperature and passives, run outside CI
CROSSINGS := ss_cold_lowr,ss_cold_highv,ff_hot_lowv,ff_hot_highr,sf_hot,sf_cold,fs_hot,fs_cold_lowv,fs_cold

crossings: $(GDS)
	signoff sim crossings/crossings.toml bias_op dac_codes gm_dc ac codestep --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

# Datasheet plots, from the spec folder of the last signoff run
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build spec
