CONFIG := signoff/channel.toml
CORNER ?= tt
BENCHES := step gain level wake threshold supply loops column_loops function local_range noise handshake handshake_trip column

.PHONY: test pytest signoff pending op-table global column-dark layout layout-png model threshold-sweep datasheet-runs datasheet logic logic-reset cosim $(BENCHES)

test: pytest pending layout model cosim signoff

pytest:
	python3 -m pytest -q tests

# BUILT INPUTS
# Every bench simulates the extracted core and every run loads the model, so each target that
# runs signoff depends on both files. They are redrawn or recompiled only when their sources change.
LAYOUT := build/layout/pixel_slice.mag
MODEL := build/model/channel_model.osdi
VVP := build/logic/column_cosim.vvp build/logic/column_cosim_dark.vvp

# A failed draw or compile leaves no target behind that would pass for up to date.
.DELETE_ON_ERROR:

layout: $(LAYOUT)
model: $(MODEL)

# chan_core, the pixel tile and the slice of four drawn from the kit's generators into
# build/layout (mag, gds and the device cells)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
$(LAYOUT): $(wildcard layout/*.tcl)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/pixel.tcl </dev/null >magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	@for cell in chan_core pixel pixel_slice; do \
	  test -s build/layout/$$cell.gds || { echo "layout: no $$cell.gds written" >&2; exit 1; }; \
	done

# the Verilog-A model, which every run loads through [spice] osdi
$(MODEL): $(wildcard model/*.va)
	mkdir -p build/model
	openvaf model/channel_model.va -o $@

# the layout pictures in doc/, from the built GDS
layout-png: $(LAYOUT)
	$(PYTHON_EXE) tools/layout_png.py build/layout/pixel.gds doc/pixel_layout.png
	$(PYTHON_EXE) tools/layout_png.py build/layout/pixel_slice.gds doc/pixel_slice_layout.png

# every configuration; a run that ends in FAIL or ERROR exits non-zero
signoff: $(LAYOUT) $(MODEL) $(VVP)
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# one bench at one corner, e.g. make step CORNER=ss_cold
$(BENCHES): $(LAYOUT) $(MODEL) $(VVP)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the column from power-up at 10 pA with the controller's own power-up count
column-dark: $(LAYOUT) $(MODEL) $(VVP)
	signoff sim $(CONFIG) column_dark --corner $(CORNER) --at iph=1e-11

# pixel and replica step together, at 10 pA and 1 nA
global: $(LAYOUT) $(MODEL)
	signoff sim $(CONFIG) global --corner $(CORNER) --at iph=1e-11,1e-9

# the model's ON and OFF thresholds against background at every corner, into doc/
threshold-sweep: $(LAYOUT) $(MODEL)
	python3 tools/threshold_sweep.py

# runs the datasheet takes beyond sign-off: supply awake and asleep, and the whole-scene step
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
datasheet-runs: $(LAYOUT) $(MODEL)
	rm -rf build/datasheet && mkdir -p build/datasheet
	printf '%s\n' $(CORNERS) | xargs -P 8 -I{} signoff sim $(CONFIG) supply --corner {} --out build/datasheet/supply_{}
	printf '%s\n' $(CORNERS) | xargs -P 8 -I{} signoff sim $(CONFIG) global --corner {} --at iph=1e-11,1e-9 --out build/datasheet/global_{}

# the datasheet's table and plots from build/signoff/channel (make test), build/datasheet and the
# threshold sweep; RUN_NAME and EXTRA_NAME say which runs those were
datasheet:
	@test -n "$(RUN_NAME)" -a -n "$(EXTRA_NAME)" || { echo "datasheet: give RUN_NAME and EXTRA_NAME" >&2; exit 1; }
	python3 tools/datasheet.py --run-name "$(RUN_NAME)" --extra-name "$(EXTRA_NAME)"

op-table: $(LAYOUT) $(MODEL)
	python3 tools/op_table.py --config $(CONFIG) --output doc/operating_point.rst

# COLUMN CONTROLLER
RTL := $(wildcard rtl/*.sv)
COSIM := iverilog -g2012 -Wno-timescale -s column_cosim

# the logic bench and the reset test; no corner bears on either, but signoff loads the model
logic: $(MODEL)
	signoff sim $(CONFIG) logic

logic-reset: $(MODEL)
	signoff sim $(CONFIG) logic_reset

# the controller for the column's d_cosim bench, with a 1000-clock power-up count for the
# scenario and with the product's count for the dark start
cosim: build/logic/column_cosim.vvp build/logic/column_cosim_dark.vvp

build/logic/column_cosim.vvp: benches/column_cosim.sv $(RTL)
	mkdir -p build/logic
	$(COSIM) -DPOWERUP_CYCLES=1000 -o $@ $^

build/logic/column_cosim_dark.vvp: benches/column_cosim.sv $(RTL)
	mkdir -p build/logic
	$(COSIM) -o $@ $^
