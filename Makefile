PYTHON ?= python3
EUCREST ?= eucrest
SIGNOFF ?= signoff
SPEC = specs/flash5.yaml

# every kit that has a rule file
KITS := $(sort $(basename $(notdir $(wildcard eucrest/kits/*.yaml))))
KIT ?= $(KITS)

CONFIGS = signoff/flash5_sky130.toml signoff/flash5_sg13g2.toml
# cores of each configuration's run: sky130A holds the block benches and their fault runs
JOBS_flash5_sky130 ?= 6
JOBS_flash5_sg13g2 ?= 2

# our own RC extraction: Magic's network of each cell, reduced against signoff's RC netlist
PDK_ROOT ?= /opt/pdk
RC_KIT = sky130A
RC_CELLS = comparator ladder flash5
RC_DIR = build/$(RC_KIT)/rc
RC_REFERENCE = signoff/rc_reference_sky130.toml
MAGICRC = $(PDK_ROOT)/$(RC_KIT)/libs.tech/magic/$(RC_KIT).magicrc

# the kit's own KLayout LVS deck on every ihp-sg13g2 cell, with the Python that has klayout
PYTHON_EXE ?= /opt/eda/bin/python3
KLVS_CONFIG = signoff/flash5_sg13g2.toml
KLVS_KIT = ihp-sg13g2
KLVS_DECK = $(PDK_ROOT)/$(KLVS_KIT)/libs.tech/klayout/tech/lvs/run_lvs.py
KLVS_JOBS ?= 4

# the comparator study at schematic level, outside CI
STUDY_JOBS ?= 6

.PHONY: all build rc rc-only test structure klvs signoff signoff-only check check-estimator check-paper study clean

all: build rc

build:
	@for kit in $(KIT); do \
		echo "$(EUCREST) build --kit $$kit --spec $(SPEC) --out build/$$kit"; \
		$(EUCREST) build --kit $$kit --spec $(SPEC) --out build/$$kit || exit 1; \
	done

rc: build
	@$(MAKE) --no-print-directory rc-only

# signoff's reference extraction runs beside Magic; each cell's check prints one line a net
rc-only:
	@rm -rf $(RC_DIR) build/extracted; mkdir -p $(RC_DIR); \
	( $(SIGNOFF) extract $(RC_REFERENCE) $(RC_CELLS) > $(RC_DIR)/reference.log 2>&1; echo $$? > $(RC_DIR)/reference.rc ) & \
	reference=$$!; status=0; \
	for cell in $(RC_CELLS); do \
		dir=$(RC_DIR)/$$cell; mkdir -p $$dir; \
		$(PYTHON) -m eucrest.rcx.flatten --kit $(RC_KIT) build/$(RC_KIT)/gds/$$cell.gds $$cell $$dir/flat.gds || status=1; \
		( cd $$dir && RCX_GDS=flat.gds RCX_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) \
			$(CURDIR)/eucrest/rcx/rc.tcl > magic.log 2>&1 ); \
		if ! grep -q "^rc.tcl: done" $$dir/magic.log; then \
			tail -20 $$dir/magic.log >&2; echo "make rc: Magic failed on $$cell, see $$dir/magic.log" >&2; status=1; \
		fi; \
	done; \
	wait $$reference; \
	if [ "$$(cat $(RC_DIR)/reference.rc)" != 0 ]; then \
		tail -20 $(RC_DIR)/reference.log >&2; echo "make rc: signoff extract failed, see $(RC_DIR)/reference.log" >&2; exit 1; \
	fi; \
	[ $$status -eq 0 ] || exit 1; \
	for cell in $(RC_CELLS); do \
		dir=$(RC_DIR)/$$cell; cp build/extracted/$$cell.spice $$dir/reference.spice || exit 1; \
		$(PYTHON) -m eucrest.rcx.reduce --kit $(RC_KIT) --cell $$cell --folder $$dir \
			--reference $$dir/reference.spice --out $(RC_DIR)/$$cell.spice || exit 1; \
	done; \
	for cell in $(RC_CELLS); do \
		echo "== RC extraction of $$cell against signoff's RC netlist"; \
		$(PYTHON) -m eucrest.rcx.check --kit $(RC_KIT) --cell $$cell --folder $(RC_DIR)/$$cell \
			--netlist $(RC_DIR)/$$cell.spice --reference $(RC_DIR)/$$cell/reference.spice \
			--limits specs/extraction.yaml || status=1; \
	done; \
	exit $$status

# pytest exits 5 when it collected no test, which must fail like any other error
test:
	@$(PYTHON) -m pytest -rP tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest ran no test" >&2; fi; \
	exit $$status

# rings, dummies and centroids of the built cells; its listed misses are rows of signoff/pending
structure:
	@status=0; \
	for kit in $(KIT); do \
		echo "== structure check, $$kit"; \
		$(PYTHON) -m eucrest.checks.structure --kit $$kit --build build/$$kit --pending signoff/pending || status=1; \
	done; \
	exit $$status

# one run folder a cell under build/klvs; reads the build, so run make build first
klvs:
	@$(PYTHON) -m eucrest.checks.klvs --config $(KLVS_CONFIG) --build build/$(KLVS_KIT) --out build/klvs \
		--deck $(KLVS_DECK) --python $(PYTHON_EXE) --jobs $(KLVS_JOBS)

# the configurations run side by side, JOBS_NAME cores each; each one's log is printed whole
signoff: build
	@$(MAKE) --no-print-directory signoff-only

signoff-only:
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		case $$name in flash5_sky130) jobs=$(JOBS_flash5_sky130);; flash5_sg13g2) jobs=$(JOBS_flash5_sg13g2);; \
			*) echo "make signoff: no JOBS_$$name for $$config" >&2; exit 1;; esac; \
		( start=$$(date +%s); $(SIGNOFF) run -j $$jobs $$config > build/logs/$$name.out 2>&1; \
		  rc=$$?; echo "$$rc $$(( $$(date +%s) - start ))" > build/logs/$$name.rc ) & pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo; echo "== signoff run $$config"; cat build/logs/$$name.out; \
		table=build/signoff/$$name/spec/table.md; \
		if [ -f $$table ]; then echo; echo "== $$table"; grep -v "not measured" $$table; fi; \
		read rc seconds < build/logs/$$name.rc; \
		echo "== $$name: $$(tail -1 build/logs/$$name.out | cut -d' ' -f1-2), exit $$rc, $$seconds s"; \
		[ $$rc -eq 0 ] || status=1; \
	done; \
	exit $$status

# both estimator solutions on the saved 5-bit case, against the known shift and the ramp INL
check-estimator:
	@$(PYTHON) -m eucrest.bist.check tests/cases/flash5_transitions.txt

# the paper rows, judged here because signoff runs no command bench that reads no netlist
check-paper:
	@OPENBLAS_NUM_THREADS=1 $(PYTHON) -m eucrest.bist.paper --limits signoff/flash5_sky130.limits.toml

# every stage runs even after a failure, so one run shows all that is broken; each prints its time
check:
	@failed=""; \
	stage() { start=$$(date +%s); $(MAKE) --no-print-directory $$1; status=$$?; \
		echo "== make $$1 took $$(( $$(date +%s) - start )) s, exit $$status"; return $$status; }; \
	stage test || failed="$$failed test"; \
	stage check-estimator || failed="$$failed check-estimator"; \
	stage check-paper || failed="$$failed check-paper"; \
	if stage build; then \
		stage klvs || failed="$$failed klvs"; \
		stage rc-only || failed="$$failed rc"; \
		stage structure || failed="$$failed structure"; \
		stage signoff-only || failed="$$failed signoff"; \
	else \
		failed="$$failed build"; \
		echo "make check: KLayout LVS, RC extraction, structure check and sign-off not run because the build failed" >&2; \
	fi; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "make check: failed:$$failed" >&2; exit 1; fi; \
	echo "make check: test, estimator and paper checks, build, KLayout LVS, RC extraction, structure check and sign-off passed"

# reads the build and our RC extraction of the ladder (make rc); signoff's C netlist of the
# ihp-sg13g2 ladder is extracted here for the kickback deck
study:
	@mkdir -p build/study; $(SIGNOFF) extract benches/study/ladder_c_sg13g2.toml ladder --out build/study/ladder_extract \
		--to build/study/ladder > build/study/ladder_extract.log 2>&1 || \
		{ tail -20 build/study/ladder_extract.log >&2; echo "make study: signoff extract failed" >&2; exit 1; }
	@status=0; $(PYTHON) -m eucrest.study.run -j $(STUDY_JOBS) || status=1; \
	$(PYTHON) -m eucrest.study.table build/study/sky130A/records.csv build/study/ihp-sg13g2/records.csv \
		--csv build/study/table.csv || status=1; \
	for kit in $(KITS); do $(PYTHON) -m eucrest.study.floorplan --kit $$kit || status=1; done; \
	exit $$status

clean:
	rm -rf build .pytest_cache
