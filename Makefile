PYTHON ?= python3

# one thread a process: numpy's own threads cost more CPU than they save here
export OMP_NUM_THREADS = 1
export OPENBLAS_NUM_THREADS = 1

CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps run test pytest signoff pending clean loop crossings layout layout-png extract plots montecarlo dcsweep modes

all: run

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e ".[test]"

# first-integrator core, drawn from the kit's device generators
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integ1_core.tcl

# Magic's extraction through signoff, then parallel fingers merged into one
# instance each (phasedchop/merge.py): the netlist that every bench simulates
extract: deps layout
	signoff extract layout/integ1_core.extract.toml integ1_core
	$(PYTHON) -m phasedchop.merge build/extracted/integ1_core.spice build/extracted/integ1_core.merged.spice

layout-png: layout
	klayout -zz -r layout/integ1_core_png.py -rd gds=build/layout/integ1_core.gds -rd png=doc/integ1_core.png

# whole modulator at typical, +0.3 full scale, prints its reading
run: deps extract
	signoff sim signoff/phasedchop.toml main --corner tt

pytest: deps
	$(PYTHON) -m pytest -q

signoff: deps extract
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
crossings: deps extract
	$(PYTHON) -m phasedchop.crossings

# datasheet curves from a finished sign-off run of signoff/phasedchop.toml, outside CI
VALUES ?= build/signoff/phasedchop/spec/values.csv
plots: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e ".[plots]"
	@test -n "$(RUN)" || { echo "name the run that made $(VALUES): make plots RUN='...'" >&2; exit 1; }
	$(PYTHON) -m phasedchop.plots --values $(VALUES) --run "$(RUN)"

# whole circuit in zero mode over mismatch samples at tt, outside CI
SAMPLES ?= 20
JOBS ?= 4
montecarlo: deps extract
	signoff sim signoff/phasedchop.toml zero --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/montecarlo

# whole circuit in normal mode at 0, -30, +30, +100, -100 and +300 uV and +0.5 full scale, outside CI
# Each run settles 256 cycles after the supply ramp and reads the next 1024 (a step
# of 6.9 uV), with the charge balance of integrator 1 over the same window.
# A run takes about 30 CPU-min; a short check is CYCLES=512 INPUTS=0 CORNERS=tt SWEEP_JOBS=1.
INPUTS ?= 0,-3.3333e-5,3.3333e-5,1.1111e-4,-1.1111e-4,3.3333e-4,0.5
CORNERS ?= tt,ss_cold,ff_hot
CYCLES ?= 1280
SWEEP_JOBS ?= 2
dcsweep: deps extract
	signoff sim benches/dcsweep.toml dcsweep --corner $(CORNERS) --at uin=$(INPUTS) --at cycles=$(CYCLES) -j $(SWEEP_JOBS) --out build/dcsweep
	$(PYTHON) -m phasedchop.sweep build/dcsweep/spec/dcsweep build/dcsweep/results.csv

# whole circuit at +0.1 full scale through normal, zero, half scale, normal,
# chopper bypass and normal again, 768 clocks each, at tt, outside CI
modes: deps extract
	signoff sim benches/modes.toml modes --corner tt --out build/modes
