CONFIG := signoff/channel.toml
CORNER ?= tt
BENCHES := step gain level wake threshold supply loops function local_range noise

.PHONY: test pytest signoff pending op-table global layout layout-png model threshold-sweep datasheet-runs datasheet $(BENCHES)

test: pytest pending layout model signoff

pytest:
	python3 -m pytest -q tests

# chan_core drawn from the kit's generators into build/layout (mag, gds and the device cells)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/chan_core.tcl </dev/null >magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	@test -s build/layout/chan_core.gds || { echo "layout: no chan_core.gds written" >&2; exit 1; }

# the Verilog-A model, which every run loads through [spice] osdi
model:
	mkdir -p build/model
	openvaf model/channel_model.va -o build/model/channel_model.osdi

# the layout picture in doc/, from the built GDS
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/chan_core.gds doc/chan_core_layout.png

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

# the model's ON and OFF thresholds against background at every corner, into doc/
threshold-sweep: model layout
	python3 tools/threshold_sweep.py

# runs the datasheet takes beyond sign-off: supply awake and asleep, and the whole-scene step
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
datasheet-runs: model layout
	rm -rf build/datasheet && mkdir -p build/datasheet
	printf '%s\n' $(CORNERS) | xargs -P 8 -I{} signoff sim $(CONFIG) supply --corner {} --out build/datasheet/supply_{}
	printf '%s\n' $(CORNERS) | xargs -P 8 -I{} signoff sim $(CONFIG) global --corner {} --at iph=1e-11,1e-9 --out build/datasheet/global_{}

# the datasheet's table and plots from build/signoff/channel (make test), build/datasheet and the
# threshold sweep; RUN_NAME and EXTRA_NAME say which runs those were
datasheet:
	@test -n "$(RUN_NAME)" -a -n "$(EXTRA_NAME)" || { echo "datasheet: give RUN_NAME and EXTRA_NAME" >&2; exit 1; }
	python3 tools/datasheet.py --run-name "$(RUN_NAME)" --extra-name "$(EXTRA_NAME)"

op-table:
	python3 tools/op_table.py --config $(CONFIG) --output doc/operating_point.rst
