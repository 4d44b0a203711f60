# siloop: `make` installs and builds the library; `make test` runs the tests (CI calls it).
SHELL   := /bin/bash
PY      ?= python3.11
VENV    := .venv
SILOOP  := $(VENV)/bin/siloop
PYTEST  := $(VENV)/bin/pytest
export PDK := ihp-sg13g2

.PHONY: all install build lib kitcompare libcheck publish release test check quick ring rules bench speed strike damage hardening shuttle datasheet clean

all: build

$(VENV)/.installed: pyproject.toml
	$(PY) -m venv $(VENV) || python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

install: $(VENV)/.installed

# JOBS=n caps the parallel simulations of `siloop lib` and of the tests (default: all cores).
JOBS    ?=
JOBS_ARG := $(if $(JOBS),--jobs $(JOBS),)
ifneq ($(JOBS),)
export SILOOP_JOBS := $(JOBS)
endif

build: install
	$(SILOOP) ring --n 2..16,3/4,4/5,5/6,6/7,10/11 --out build/ring.json
	$(SILOOP) build all
	$(SILOOP) lib --corner typ,slow,fast $(JOBS_ARG)

# Liberty of every cell at the three corners (cached under build/lib; build/lib/siloop_<corner>.lib).
lib: install
	$(SILOOP) lib --corner typ,slow,fast $(JOBS_ARG)

# The engine on the kit's cells beside the kit Liberty: docs/reports/lib_vs_kit.{json,md}, whose
# input key CI recomputes (CI does not run the engine on the kit's cells).
kitcompare: install
	$(SILOOP) kitcompare $(JOBS_ARG)

# The committed Liberty beside the independent bench (and the bench on two kit cells beside the
# kit Liberty): build/reports/libcheck.md; non-zero exit if an entry of ours is outside its limit.
libcheck: build
	$(SILOOP) libcheck --corner typ,slow $(JOBS_ARG)

# The only target that writes the committed views: build/lib/*.lib and build/views/* -> lib/,
# build/reports/*.md (written by the tests) -> docs/reports/.
publish: install
	$(SILOOP) publish

# A versioned bundle under build/release/; refused while docs/unmet.md holds a row.
release: install
	$(SILOOP) release

# The CI test command: the quick tests plus the slow ones that run the kit tools on every cell.
# Tests write only under build/; they compare it with lib/ and docs/ (git status stays clean).
test: install
	$(PYTEST) -q --durations=25

quick: install
	$(PYTEST) -q -m "not slow"

check: install hardening
	$(PYTEST) -q -m slow

# Our hardening deck (tech/klayout/siloop_hardening.drc) on every cell and the abutment array.
hardening: build
	$(SILOOP) hardening all
	$(SILOOP) hardening array

# Damage tests: every damaged copy must fail a check; writes docs/reports/damage.md.
damage: build
	$(SILOOP) damage

# Datasheets: each cell beside its kit cell (same engine), docs/datasheets/CELL.md and README.md.
datasheet: build
	$(SILOOP) datasheet all $(JOBS_ARG)

ring: install
	$(SILOOP) ring --n 2..16,3/4,4/5,5/6,6/7,10/11

rules: install
	$(SILOOP) rules --kit $$PDK_ROOT/ihp-sg13g2

# The engine before issue 17 beside HEAD: build, lib (cold, three corners) and the CI test set,
# CPU-seconds and wall seconds with ratios (the old revision is measured once and kept).
speed: install
	$(VENV)/bin/python bench/speed.py $(JOBS_ARG)

bench: install
	$(VENV)/bin/python bench/ring_enum.py
	$(VENV)/bin/python bench/build_check.py
	$(VENV)/bin/python bench/strike_cell.py
	$(VENV)/bin/python bench/charge_runs.py
	$(VENV)/bin/python bench/lib_char.py $(JOBS_ARG)

# The committed strike reports (docs/reports/strike), each by the command src/siloop/strike/committed.py names for it.
strike: install
	$(SILOOP) strike sl_dff_1 --corner typ,slow,fast
	$(SILOOP) strike sl_dff_2 --corner typ,slow,fast
	$(SILOOP) strike sl_inv_1 --corner typ,slow,fast
	$(SILOOP) strike sl_nor2_1 --corner typ
	$(SILOOP) strike sg13g2_dfrbpq_1 --corner typ
	$(SILOOP) strike div7 --corner typ
	$(SILOOP) strike hardening --corner typ

# The demo block: ORFS with our platform, kit fill/DRC (density, antenna)/LVS, Icarus, OpenSTA
# -> docs/reports/shuttle.md.  SHUTTLE_LIB_DIR: where siloop_<corner>.lib are (default lib/).
SHUTTLE_LIB_DIR ?= lib
NUM_CORES ?= 3
shuttle: build
	$(SILOOP) shuttle --lib-dir $(SHUTTLE_LIB_DIR) --cores $(NUM_CORES)

clean:
	rm -rf build
