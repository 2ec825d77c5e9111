# suwldosizer: gm/ID tables and the power-stage cells of the always-on LDO

PYTHON ?= python3
# The tool runs from this tree's src/, so a copy of the tree (as signoff's faults make) uses its own code.
SUWLDOSIZER = PYTHONPATH=src $(PYTHON) -m suwldosizer
DESIGN = build/aon
CELLS = pass_pmos fb_divider cap_cc cap_out cap_cp fast_path accurate_path bias ldo_aon
NETLISTS = $(CELLS)
GMID = build/gmid
DEVICES = sg13_hv_nmos,sg13_hv_pmos
# Sizes beside the always-on design, each drawn from its specification in tests/cases/sizes/
SIZES = vout_1v0 bleed_16 cc_large bias_tall load_5ma
SIZE_VIEWS = $(addprefix size-,$(SIZES))
SIZE_CHECKS = $(addprefix signoff-size-,$(SIZES))

.PHONY: setup tables test-tables bench-tables grid-study size emit spice gds lef designs signoff test clean powerup-long \
	sizes signoff-sizes print-sizes $(SIZE_VIEWS) $(SIZE_CHECKS)

setup:
	$(PYTHON) -m pip install --quiet -e '.[test]'

tables:
	$(SUWLDOSIZER) tables --kit ihp-sg13g2 --devices $(DEVICES) --out $(GMID) --plot

# The small tables that the tests read, committed under tests/cases/gmid
test-tables:
	$(SUWLDOSIZER) tables --kit ihp-sg13g2 --devices $(DEVICES) --out tests/cases/gmid \
		--corners mos_tt,mos_ss --temps 27 --lengths 1u --vsb 0,0.6 --vds 0.6,1.2

bench-tables:
	$(PYTHON) bench/tables.py

# Interpolation error of the grid, for its reason in doc/gmid_tables.rst
grid-study:
	$(PYTHON) bench/grid_study.py $(GMID)

size: $(DESIGN)/design.json

$(DESIGN)/design.json: specs/aon_1v2.toml
	$(SUWLDOSIZER) size specs/aon_1v2.toml --topology dual-ea --tables $(GMID) --out $(DESIGN)

spice: size
	$(SUWLDOSIZER) emit $(DESIGN) --spice

gds: size
	$(SUWLDOSIZER) emit $(DESIGN) --gds

lef: gds
	$(SUWLDOSIZER) emit $(DESIGN) --lef

emit: spice gds lef

# The power-up bench's long form at every corner and condition of its row; it runs outside CI
powerup-long: spice
	$(PYTHON) benches/powerup.py --long $(DESIGN)

designs: emit
	for cell in $(NETLISTS); do cp $(DESIGN)/$$cell.spice designs/; done
	for cell in $(CELLS); do cp $(DESIGN)/$$cell.lef designs/; done

signoff:
	signoff run signoff/aon.toml

# Every size sized, drawn and held clean in DRC, LVS and LEF; each run's report in build/sizes/SIZE/signoff.txt
sizes: $(SIZE_VIEWS)

$(SIZE_VIEWS): size-%:
	mkdir -p build/sizes/$*
	$(SUWLDOSIZER) size tests/cases/sizes/$*.toml --topology dual-ea --tables $(GMID) --out build/sizes/$* \
		> build/sizes/$*/size.txt
	$(SUWLDOSIZER) emit build/sizes/$* --spice --gds --lef > build/sizes/$*/emit.txt

signoff-sizes: $(SIZE_CHECKS)

print-sizes:
	@echo $(SIZES)

$(SIZE_CHECKS): signoff-size-%: size-%
	signoff run signoff/aon.toml --only drc,lvs,lef -D design=build/sizes/$* -D size=-$* > build/sizes/$*/signoff.txt

# The tests spread over the machine's cores (pytest-xdist), each worker with its own session fixtures
test:
	$(PYTHON) -m pytest -q -n auto

clean:
	rm -rf build
