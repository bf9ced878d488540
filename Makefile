PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps run test pytest signoff pending clean loop crossings

all: run

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e ".[test]"

# whole modulator at typical, +0.3 full scale, prints its reading
run: deps
	signoff sim signoff/phasedchop.toml main --corner tt

pytest: deps
	$(PYTHON) -m pytest -q

signoff: deps
	@mkdir -p build
	@status=0; for config in $(RUNS); do \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: $$last"; status=1 ;; \
	  esac; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build

# ideal loop at slow, typical and fast RC
loop: deps
	$(PYTHON) -m phasedchop.loop

# each leaf block's shortest bench at the supply and temperature crossings, outside CI
crossings: deps
	$(PYTHON) -m phasedchop.crossings
