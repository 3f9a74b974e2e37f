# Dual-gain SiPM input channel
CONFIG := signoff/frontend.toml
BENCHES := zin bw lin shift loops noise power startup cable
PYTHON ?= python3

.PHONY: test unit typ corners pending layout lvs pex model linearity-long datasheet clean

# unit tests, whole sign-off, open items
test: unit pending corners

unit:
	$(PYTHON) -m pytest -v tests

# every bench once at the typical corner
typ:
	@for bench in $(BENCHES); do \
	    echo "== $$bench at tt"; \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# every configuration at every corner, with the mismatch runs
corners:
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# parts that are not built yet
layout lvs pex model linearity-long datasheet:
	@echo "make $@: not built yet; the open items are:"; grep -v '^#' signoff/pending; exit 1

clean:
	rm -rf build
