PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/src
CONFIGS = signoff/prims.toml signoff/scref.toml

.PHONY: layout check test signoff clean

layout:
	$(PYTHON) -m sukprim build --out build/gds

# the own layout checks (guard rings, LU.b, wide-metal spacing, centroids) are not written yet
check:
	@echo "make check: the own layout checks are not written yet (signoff/pending, sukprim:check:*)" >&2
	@exit 1

test:
	$(PYTHON) -m pytest -q

signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
