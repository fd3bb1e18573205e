# dobgain build

# an EN low from time zero must reset the logic: Verilator sees no edge otherwise
COSIM_FLAGS = --x-initial-edge --top-module sar_cosim

CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim layout merged top design flow model-record datasheet pytest signoff test clean

all: cosim

cosim: build/cosim/sar_cosim.so

# ngspice's vlnggen exits 0 on failure, and names its library after a .v
# source: from .sv sources it writes ".so", renamed here
build/cosim/sar_cosim.so: rtl/sar.sv rtl/sar_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- $(COSIM_FLAGS) \
		$(abspath rtl/sar_cosim.sv) $(abspath rtl/sar.sv) > vlnggen.log 2>&1
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# the drawn core: one Magic cell and its GDS a block, with Magic's own DRC count
LAYOUT_CELLS = quad ladder ssf mixin opamp vtoi
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/.done

build/layout/.done: layout/core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && CELLS="$(LAYOUT_CELLS)" magic -dnull -noconsole \
		-rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	grep -h "Magic DRC" build/layout/magic.log
	for cell in $(LAYOUT_CELLS); do test -s build/layout/$$cell.gds || exit 1; done
	touch $@

# the signed-off cells extracted, their parallel fingers merged into one
# device each (m=N mult=N) under the schematic's name, for the main benches
MERGED_CELLS = vtoi quad

merged: build/merged/.done

build/merged/.done: build/layout/.done layout/merge_fingers.py ip/*.sp
	rm -rf build/merged
	mkdir -p build/merged
	signoff extract signoff/dobgain_core.toml $(MERGED_CELLS)
	for cell in $(MERGED_CELLS); do \
		python3 layout/merge_fingers.py build/extracted/$$cell.spice \
			build/merged/$$cell.spice ip/*.sp || exit 1; \
	done
	touch $@

# the whole circuit at tt: gain, LO feedthrough and supply power
top: cosim merged
	signoff sim signoff/dobgain.toml top --corner tt --samples 0

# one block design bench, e.g. make design BENCH=sense CORNER=ss_cold
BENCH ?= trimdac
CORNER ?= tt
design: cosim
	signoff sim benches/design/design.toml $(BENCH) --corner $(CORNER)

# the calibration logic through the kit's OpenROAD flow, into build/flow
flow:
	python3 flow/run.py --out build/flow --cores 2

# the model's leakage yield over 100,000 draws at ss_cold (1.62 V), too long for CI;
# its block benches run first, then the population is drawn again from their parameters
RECORD = build/model-record
model-record: cosim merged
	rm -rf $(RECORD)
	signoff sim signoff/dobgain.toml model --corner ss_cold --samples 0 --out $(RECORD)
	python3 -m model $(RECORD)/spec/model/ss_cold/model_params.txt \
		--population 100000 --seed 1 --csv $(RECORD)/population.csv | tee $(RECORD)/record.txt

# the datasheet's plots from the last whole run of the main configuration
datasheet:
	python3 doc/plot_datasheet.py build/signoff/dobgain/spec
	$(PYTHON_EXE) doc/plot_layout.py build/layout doc/layout.png

pytest:
	python3 -m pytest -q tests

# every configuration whole; only SIGNOFF PASS is signed off, OPEN lists signoff/pending
signoff: cosim merged
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff

clean:
	rm -rf build
