# Tremmet build and test

SPEC ?= specs/dac8.spec
BUILD := build
TREMMET := target/release/tremmet
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
COUNTS := $(BUILD)/counts/cdac_half.txt
OSDI := $(BUILD)/va/dac8.osdi
FULL := $(BUILD)/gds/full/.merged
HALF_CHARGE := $(BUILD)/memory/cdac_half_charge.spice

# shell step that sets cells to the signed cells the compiler lists, and fails on none
SIGNED_CELLS = cells=$$(grep -v '^\#' $(BUILD)/signed.txt); \
	[ -n "$$cells" ] || { echo "no signed cell in $(BUILD)/signed.txt"; exit 1; }

.PHONY: all tremmet venv views size-check gds-invariants test cargo-test pytest signoff gmid sizing clean

all: $(FULL) $(COUNTS) $(OSDI)

tremmet:
	cargo build --release --locked

# build every view under build/
$(BUILD)/.views: tremmet $(SPEC)
	$(TREMMET) build $(SPEC) --out $(BUILD)
	touch $@

# merge each signed cell with its subcells; the compiler lists them in signed.txt
$(FULL): $(BUILD)/.views
	$(SIGNED_CELLS); \
	for cell in $$cells; do \
		$(TREMMET) merge --top $$cell --out $(BUILD)/gds/full/$$cell.gds $(BUILD)/gds/cells/*.gds || exit 1; \
	done
	touch $@

# unit counts of each group, which the GDS check compares with the layout
$(COUNTS): $(BUILD)/.views
	$(TREMMET) counts $(SPEC) --out $@

# compile the behavioural model for ngspice
$(BUILD)/va/%.osdi: $(BUILD)/.views
	mkdir -p $(@D)
	openvaf $(BUILD)/cells/$*/$*.va -o $@

# the capacitor half as the capacitances of its extraction, for the memory bench
$(HALF_CHARGE): $(FULL) $(VENV)/.installed
	signoff extract signoff/dac8.toml cdac_half
	$(PYTHON) benches/half_charge.py $(BUILD)/extracted/cdac_half.spice --out $@

# Python packages of the checks, in a virtual environment of the build
$(VENV)/.installed: checks/requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r checks/requirements.txt
	touch $@

venv: $(VENV)/.installed

# copy the small views for commit; CI never runs this
views: all
	rm -rf cells
	cp -r $(BUILD)/cells cells

size-check: all $(VENV)/.installed
	$(PYTHON) checks/view_size.py $(wildcard cells/*/*) $(wildcard $(BUILD)/cells/*/*) $(wildcard $(BUILD)/gds/cells/*.gds) $(wildcard gmid/tables/*)

# rings and end dummies of every signed cell against its schematic, and the half's unit invariants
gds-invariants: all $(VENV)/.installed
	$(SIGNED_CELLS); \
	for cell in $$cells; do \
		counts=; if [ $$cell = cdac_half ]; then counts="--counts $(COUNTS)"; fi; \
		$(PYTHON) checks/gds_invariants.py $(BUILD)/gds/full/$$cell.gds \
			--schematic $(BUILD)/cells/$$cell/$$cell.spice $$counts || exit 1; \
	done

cargo-test:
	cargo test --locked

pytest: $(VENV)/.installed $(OSDI) $(FULL) $(COUNTS)
	$(PYTHON) -m pytest -v checks benches gmid

# gm/ID tables of the HV devices, committed under gmid/tables; neither make nor make test runs this
gmid: $(VENV)/.installed
	$(PYTHON) gmid/sweep.py --tables gmid/tables --runs $(BUILD)/gmid
	$(PYTHON) gmid/check_theory.py gmid/tables

# buffer sizes from their needs and the gm/ID tables, committed as specs/buf_ab.sizing; neither make
# nor make test runs this
sizing: $(VENV)/.installed
	$(PYTHON) gmid/size_buf.py specs/buf_ab.needs --tables gmid/tables --out specs/buf_ab.sizing

# print each bench's own time at each corner and sample after the run
signoff: all $(HALF_CHARGE)
	signoff run signoff/dac8.toml
	@grep -h "bench took" $(BUILD)/signoff/dac8/spec/*/*/command.log | sort
	@for run in $(BUILD)/signoff/dac8/spec/*/*/run.log; do \
		echo "$$run: $$(grep -h 'Total elapsed time' $$run)"; done

# run a make target and print its wall time
timed = @start=$$(date +%s); echo "== stage $(1)"; $(MAKE) --no-print-directory $(1); status=$$?; \
	echo "== stage $(1) took $$(( $$(date +%s) - start )) s"; exit $$status

test:
	$(call timed,venv)
	$(call timed,cargo-test)
	$(call timed,pytest)
	$(call timed,all)
	$(call timed,size-check)
	$(call timed,gds-invariants)
	$(call timed,signoff)
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending

clean:
	rm -rf $(BUILD)
