CONFIG := signoff/channel.toml
CORNER ?= tt
BENCHES := step gain level wake threshold supply loops function local_range noise

.PHONY: test pytest signoff pending op-table global $(BENCHES)

test: pytest pending signoff

pytest:
	python3 -m pytest -q tests

# every configuration; a run that ends in FAIL or ERROR exits non-zero
signoff:
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# one bench at one corner, e.g. make step CORNER=ss_cold
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# pixel and replica step together, at 10 pA and 1 nA
global:
	signoff sim $(CONFIG) global --corner $(CORNER) --at iph=1e-11,1e-9

op-table:
	python3 tools/op_table.py --config $(CONFIG) --output doc/operating_point.rst
