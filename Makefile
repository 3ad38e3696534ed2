CONFIG := signoff/mahogany.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: sim test pytest gds rules signoff blocks crossings clean

sim:
	signoff sim $(CONFIG) ac thd function --corner tt --samples 0 -j 3

test: pytest gds rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

gds:
	$(KLAYOUT_PYTHON) layout/gm.py

rules:
	$(PYTHON) layout/rules.py build/gm/gm.gds gm

signoff:
	signoff run signoff/gm.toml
	signoff run $(CONFIG)

blocks:
	signoff sim $(CONFIG) gm_dc bias_op dac_codes --corner tt --samples 0 -j 3

# Crossings of process, supply, temperature and passives, run outside CI
CROSSINGS := ss_cold_lowr,ss_cold_highv,ff_hot_lowv,ff_hot_highr,sf_hot,sf_cold,fs_hot,fs_cold_lowv,fs_cold

crossings:
	signoff sim crossings/crossings.toml bias_op dac_codes gm_dc ac --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

clean:
	rm -rf build spec
