# navec

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RUN_BENCHES := pa function ctrl
RUN_FOLDER := build/run

.DELETE_ON_ERROR:

.PHONY: gds extracted layout-png run test unit signoff pending loadpull crossings gmsk record datasheet clean

# drawn core and its merged netlist, the default target
extracted: build/extracted/navec_core_merged.spice

gds: build/gds/navec_core.gds

build/gds/navec_core.gds: layout/navec_core.py
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/navec_core.py --gds $@

# resistances that the layout script computes from its geometry, for the merge
build/extracted/navec_core_resistance.txt: layout/navec_core.py
	@mkdir -p build/extracted
	$(LAYOUT_PYTHON) layout/navec_core.py --report > $@

# extract with Magic's own netlist, since the configuration names the merged one
build/extracted/navec_core_merged.spice: build/gds/navec_core.gds build/extracted/navec_core_resistance.txt \
		layout/navec_core.py layout/merge_extracted.py ip/navec_core.sp
	signoff extract signoff/navec_core.toml navec_core -D extracted=
	$(PYTHON) layout/merge_extracted.py --resistance build/extracted/navec_core_resistance.txt \
		build/extracted/navec_core.spice $@

layout-png: build/gds/navec_core.gds
	$(PYTHON) layout/plot_core.py build/gds/navec_core.gds doc/navec_core.png

# whole circuit at tt, the three benches at once on one thread each, no mismatch samples
# A missed row makes signoff sim exit 1 (gate_rise misses at tt), so wait for every bench before
# failing, and fail at once only if a bench leaves no results table.
run: extracted
	@rm -rf $(RUN_FOLDER); mkdir -p $(RUN_FOLDER)
	@start=$$(date +%s); \
	for bench in $(RUN_BENCHES); do \
		echo "== $$bench at tt started, log in $(RUN_FOLDER)/$${bench}_tt.log"; \
		( signoff sim signoff/navec.toml $$bench --corner tt --samples 0 -j 1 \
			--out $(RUN_FOLDER)/$${bench}_tt > $(RUN_FOLDER)/$${bench}_tt.log 2>&1; \
		  echo $$? > $(RUN_FOLDER)/$${bench}_tt.status; \
		  echo "== $$bench at tt finished after $$(( $$(date +%s) - start )) s" ) & \
	done; \
	wait; \
	status=0; \
	for bench in $(RUN_BENCHES); do \
		test -f $(RUN_FOLDER)/$${bench}_tt/spec/table.md || { echo "== $$bench left no results table"; exit 2; }; \
		test "$$(cat $(RUN_FOLDER)/$${bench}_tt.status)" = 0 || status=1; \
	done; \
	echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; \
	echo "|---|---|---|---|---|---|---|---|"; \
	for bench in $(RUN_BENCHES); do \
		sed -n '3,$$p' $(RUN_FOLDER)/$${bench}_tt/spec/table.md; \
	done; \
	test $$status = 0 || echo "== a row missed; the rows known to miss stand in signoff/pending"; \
	exit $$status

test: unit extracted signoff pending

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		log=build/signoff_$$(basename $$config .toml).log; \
		start=$$(date +%s); \
		signoff run $$config > $$log 2>&1 || status=1; \
		cat $$log; \
		echo "== signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

loadpull: extracted
	$(PYTHON) tb/loadpull.py
	$(PYTHON) tb/loadpull.py --drawn

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: extracted
	$(PYTHON) tb/crossings.py

# GMSK record on the model fitted at tt, outside CI
gmsk: extracted
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 \
		signoff sim signoff/navec.toml model --corner tt --samples 0 -j 1 --out build/gmsk_model
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 \
		$(PYTHON) model/gmsk.py --sweep build/gmsk_model/spec/model/tt/model_sweep.csv --out build/gmsk

# every bench of both configurations at its rows' corners, three runs at once, for the datasheet
RECORD_SKIP ?=
record: extracted
	$(PYTHON) doc/datasheet.py record-all -j 3 --skip "$(RECORD_SKIP)"

# the datasheet's generated tables and plots, from the record alone
datasheet:
	$(PYTHON) doc/datasheet.py write

clean:
	rm -rf build
