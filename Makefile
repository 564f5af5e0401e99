PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/src
CONFIGS = signoff/prims.toml signoff/bandgap.toml signoff/scref.toml

# test cells that each own layout check judges
RINGED = build/gds/guard_ring_*.gds build/gds/mirror_cc_*.gds build/gds/pair_cc_*.gds build/gds/npn_array_*.gds \
         build/gds/res_array_*.gds build/gds/bandgap.gds
ARRAYS = build/gds/mirror_cc_*.gds build/gds/pair_cc_*.gds build/gds/cap_array_*.gds build/gds/npn_array_*.gds

.PHONY: layout check check-guard-ring check-centroid test signoff clean

layout:
	$(PYTHON) -m sukprim build --out build/gds

# the own layout checks on the built layouts; all four run, and any failure fails the target
check:
	status=0; \
	$(PYTHON) -m sukprim.checks.guard_ring $(RINGED) || status=1; \
	$(PYTHON) -m sukprim.checks.latchup $(RINGED) || status=1; \
	$(PYTHON) -m sukprim.checks.wide_metal build/gds/*.gds || status=1; \
	$(PYTHON) -m sukprim.checks.centroid $(ARRAYS) || status=1; \
	exit $$status

check-guard-ring:
	$(PYTHON) -m sukprim.checks.guard_ring $(RINGED)

check-centroid:
	$(PYTHON) -m sukprim.checks.centroid $(ARRAYS)

test:
	$(PYTHON) -m pytest -q

signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
