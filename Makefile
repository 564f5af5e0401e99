PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/src
CONFIGS = signoff/prims.toml signoff/bandgap.toml signoff/scref.toml

# test cells that each own layout check judges
RINGED = build/gds/guard_ring_*.gds build/gds/mirror_cc_*.gds build/gds/pair_cc_*.gds build/gds/npn_array_*.gds \
         build/gds/res_array_*.gds build/gds/bandgap.gds
ARRAYS = build/gds/mirror_cc_*.gds build/gds/pair_cc_*.gds build/gds/cap_array_*.gds build/gds/npn_array_*.gds
ROWS = build/gds/mirror_cc_*.gds build/gds/pair_cc_*.gds build/gds/res_array_*.gds
# the bandgap's arrays, judged as sub-cells of the block
BANDGAP_ROWS = bandgap_mirror bandgap_pair bandgap_res

.PHONY: layout check check-guard-ring check-centroid check-dummies test signoff clean

layout:
	$(PYTHON) -m sukprim build --out build/gds

# the own layout checks on the built layouts; all five run, and any failure fails the target
check:
	status=0; \
	$(PYTHON) -m sukprim.checks.guard_ring $(RINGED) || status=1; \
	$(PYTHON) -m sukprim.checks.latchup $(RINGED) || status=1; \
	$(PYTHON) -m sukprim.checks.wide_metal build/gds/*.gds || status=1; \
	$(PYTHON) -m sukprim.checks.centroid $(ARRAYS) || status=1; \
	$(PYTHON) -m sukprim.checks.dummies $(ROWS) || status=1; \
	for cell in $(BANDGAP_ROWS); do $(PYTHON) -m sukprim.checks.dummies build/gds/bandgap.gds --cell $$cell || status=1; done; \
	exit $$status

check-guard-ring:
	$(PYTHON) -m sukprim.checks.guard_ring $(RINGED)

check-centroid:
	$(PYTHON) -m sukprim.checks.centroid $(ARRAYS)

check-dummies:
	status=0; \
	$(PYTHON) -m sukprim.checks.dummies $(ROWS) || status=1; \
	for cell in $(BANDGAP_ROWS); do $(PYTHON) -m sukprim.checks.dummies build/gds/bandgap.gds --cell $$cell || status=1; done; \
	exit $$status

test:
	$(PYTHON) -m pytest -q

signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
