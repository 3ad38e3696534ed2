CONFIG := signoff/mahogany.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: sim test pending pytest gds rules signoff blocks crossings loops plots layout-plots clean

CELLS := gm bias dac
GDS := $(foreach cell,$(CELLS),build/$(cell)/$(cell).gds)

# The filter benches run on the extracted cells, so their GDS files are drawn first.
sim: $(GDS)
	signoff sim $(CONFIG) ac thd function --corner tt --samples 0 -j 3

test: pending pytest gds rules signoff

# What is not met or not built yet, printed first so that every run shows it
pending:
	cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# Always redrawn, since a planted fault rebuilds its layout through this target
gds:
	$(KLAYOUT_PYTHON) layout/gm.py
	$(KLAYOUT_PYTHON) layout/bias.py
	$(KLAYOUT_PYTHON) layout/dac.py

# bias and dac draw with the Canvas of layout/gm.py
build/gm/gm.gds: layout/gm.py design/gm.sp
	$(KLAYOUT_PYTHON) layout/gm.py

build/bias/bias.gds: layout/bias.py layout/gm.py design/bias.sp
	$(KLAYOUT_PYTHON) layout/bias.py

build/dac/dac.gds: layout/dac.py layout/gm.py design/dac.sp
	$(KLAYOUT_PYTHON) layout/dac.py

rules: $(GDS)
	$(PYTHON) layout/rules.py build/gm/gm.gds gm
	$(PYTHON) layout/rules.py build/bias/bias.gds bias
	$(PYTHON) layout/rules.py build/dac/dac.gds dac

signoff: $(GDS)
	signoff run signoff/gm.toml
	signoff run signoff/bias.toml
	signoff run signoff/dac.toml
	signoff run $(CONFIG)

blocks: $(GDS)
	signoff sim $(CONFIG) gm_dc bias_op dac_codes --corner tt --samples 0 -j 3

# Crossings of process, supply, temperature and passives, run outside CI
CROSSINGS := ss_cold_lowr,ss_cold_highv,ff_hot_lowv,ff_hot_highr,sf_hot,sf_cold,fs_hot,fs_cold_lowv,fs_cold

crossings: $(GDS)
	signoff sim crossings/crossings.toml bias_op dac_codes gm_dc ac codestep --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

# Loop gain of every loop in the blocks, extracted and schematic, run outside CI
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

loops: $(GDS)
	signoff sim loops/loops.toml loops --corner $(CORNERS) --samples 0 -j 3 --out build/loops/extracted
	signoff sim loops/loops.toml loops --corner $(CORNERS) --schematic --samples 0 -j 3 --out build/loops/schematic

# Datasheet plots, from the spec folder of the last signoff run
plots:
	$(PYTHON) doc/plots.py

# Pictures of the drawn cells, doc/CELL_layout.png
layout-plots: $(GDS)
	$(KLAYOUT_PYTHON) layout/plot.py gm
	$(KLAYOUT_PYTHON) layout/plot.py bias
	$(KLAYOUT_PYTHON) layout/plot.py dac

clean:
	rm -rf build spec
