CONFIG := signoff/mahogany.toml
PYTHON ?= python3

.PHONY: sim test pytest signoff blocks clean

sim:
	for bench in ac thd function; do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

blocks:
	for bench in gm_dc bias_op dac_codes; do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

.PHONY: rules
rules:
	$(PYTHON) layout/rules.py build/gm/gm.gds gm

clean:
	rm -rf build spec
