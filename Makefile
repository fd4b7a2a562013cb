PYTHON ?= python3
EUCREST ?= eucrest
SIGNOFF ?= signoff
SPEC = specs/flash5.yaml

# every kit that has a rule file
KITS := $(sort $(basename $(notdir $(wildcard eucrest/kits/*.yaml))))
KIT ?= $(KITS)

CONFIGS = signoff/flash5_sky130.toml

.PHONY: all build test signoff check clean

all: build

build:
	@for kit in $(KIT); do \
		echo "$(EUCREST) build --kit $$kit --spec $(SPEC) --out build/$$kit"; \
		$(EUCREST) build --kit $$kit --spec $(SPEC) --out build/$$kit || exit 1; \
	done

# pytest exits 5 when it collected no test, which must fail like any other error
test:
	@$(PYTHON) -m pytest -rP tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest ran no test" >&2; fi; \
	exit $$status

signoff: build
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	exit $$status

# every stage runs even after a failure, so one run shows all that is broken
check:
	@failed=""; \
	$(MAKE) --no-print-directory test || failed="$$failed test"; \
	if $(MAKE) --no-print-directory build; then \
		for config in $(CONFIGS); do \
			$(SIGNOFF) run $$config || failed="$$failed signoff:$$config"; \
			table=build/signoff/$$(basename $$config .toml)/spec/table.md; \
			if [ -f $$table ]; then echo; echo "== $$table"; grep -v "not measured" $$table; fi; \
		done; \
	else \
		failed="$$failed build"; \
		echo "make check: sign-off not run because the build failed" >&2; \
	fi; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "make check: failed:$$failed" >&2; exit 1; fi; \
	echo "make check: test, build and sign-off passed"

clean:
	rm -rf build .pytest_cache
