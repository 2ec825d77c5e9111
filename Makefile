# suwldosizer: power-stage cells of the always-on LDO

PYTHON ?= python3
# The tool runs from this tree's src/, so a copy of the tree (as signoff's faults make) uses its own code.
SUWLDOSIZER = PYTHONPATH=src $(PYTHON) -m suwldosizer
DESIGN = build/aon
CELLS = pass_pmos fb_divider cap_cc cap_out

.PHONY: setup size emit spice gds lef designs signoff test clean

setup:
	$(PYTHON) -m pip install --quiet -e '.[test]'

size: $(DESIGN)/design.json

$(DESIGN)/design.json:
	$(SUWLDOSIZER) size --stage power --vin 1.8 3.6 --vout 1.2 --iload 2m --vref 0.6 --out $(DESIGN)

spice: size
	$(SUWLDOSIZER) emit $(DESIGN) --spice

gds: size
	$(SUWLDOSIZER) emit $(DESIGN) --gds

lef: gds
	$(SUWLDOSIZER) emit $(DESIGN) --lef

emit: spice gds lef

designs: emit
	for cell in $(CELLS); do cp $(DESIGN)/$$cell.spice $(DESIGN)/$$cell.lef designs/; done

signoff:
	signoff run signoff/aon.toml

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
