# Hoglet: `make` sets up the Python environment and builds every layout and netlist from source;
# `make test` runs the project's own tests. Sign-off is the machine's `signoff` command (see README).

PYTHON_SYS ?= /usr/bin/python3
VENV       := .venv
PY         := $(abspath $(VENV))/bin/python
SOURCES    := $(wildcard hoglet/*.py hoglet/*/*.py)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all setup layout plot tables size model model-cards check-model study test check-prediction check-rings check-wiring prelayout proof pump walk check-own-pump datasheet check-datasheet clean

all: tables size layout model

# The environment: Debian's python3-venv where it is missing, then a venv with the project.
$(VENV)/.done: pyproject.toml
	@$(PYTHON_SYS) -c 'import venv, ensurepip' 2>/dev/null || \
	  (apt-get update -qq && apt-get install -y -qq python3-venv)
	$(PYTHON_SYS) -m venv $(VENV)
	$(PY) -m pip install -q -e '.[test]'
	touch $@

setup: $(VENV)/.done

# The SKY130 block and its two source arrays, drawn from the sizing record: chargepump.gds,
# cp_psrc and cp_nsrc (GDS and schematic) and layout.txt, the floorplan's cells and areas.
layout: build/sky130/.layout

build/sky130/.layout: build/sky130/.sized $(SOURCES)
	$(PY) -m hoglet layout --kit sky130 --sizing build/sky130/sizing.json --out build/sky130
	touch $@

# The block's picture in doc/ (KLayout's view of the GDS, committed; not part of `make`).
plot: build/sky130/.layout
	$(PY) -m hoglet.layout.plot build/sky130/chargepump.gds doc/chargepump_sky130.png --width 1200

# A pump of your own, from its specification to a sign-off verdict (README, "Size your own pump"):
# make pump SPEC=my.toml KIT=sky130 [OUT=folder] [CORNERS=tt,ss_cold,ff_cold] [REPLACE=1] [ONLY=checks]
KIT ?= sky130
OUT ?= build/$(basename $(notdir $(SPEC)))_$(KIT)
pump: build/tables/$(KIT)/.done
	@test -n "$(SPEC)" || { echo "make pump: give SPEC=your.toml" >&2; exit 2; }
	$(PY) -m hoglet size $(SPEC) --kit $(KIT) --out $(OUT) $(if $(REPLACE),--replace)
	$(if $(filter sky130,$(KIT)),$(PY) -m hoglet layout --kit $(KIT) --sizing $(OUT)/sizing.json --out $(OUT))
	$(if $(filter sky130,$(KIT)),$(PY) -m hoglet.layout.plot $(OUT)/chargepump.gds $(OUT)/chargepump.png --width 1200)
	$(PY) -m hoglet configure $(SPEC) --kit $(KIT) --design $(OUT) $(if $(CORNERS),--corners $(CORNERS))
	signoff run $(OUT)/signoff.toml $(if $(ONLY),--only $(ONLY))

# CI's walk at tt: make pump on a test specification with its sign-off narrowed to the drawing,
# then signoff's iout run at tt on the extraction; check-own-pump reads both, where signoff cannot
# end OPEN (signoff/pending, hoglet:miss:own_pump/verdict).
WALK_SPEC ?= tests/cases/own_15u.toml
WALK_OUT  := build/$(basename $(notdir $(WALK_SPEC)))_sky130
walk: build/tables/sky130/.done
	$(MAKE) pump SPEC=$(WALK_SPEC) KIT=sky130 OUT=$(WALK_OUT) CORNERS=tt,ss_cold,ff_cold REPLACE=1 ONLY=lock,drc,lvs,pex,lef
	signoff sim $(WALK_OUT)/signoff.toml iout --corner tt --samples 0 --out build/walk_tt > build/walk_tt.log 2>&1; \
	  cat build/walk_tt.log

check-own-pump:
	$(PY) -m hoglet.own_report build/signoff/$(basename $(notdir $(WALK_SPEC)))_sky130/report.json build/walk_tt.log

# The guard rings of the drawn cells: each closed, of the right tap, on its rail (the kick
# capacitors' wells on their drivers).
check-rings: build/sky130/.layout
	$(PY) -m hoglet.layout.guard_ring --kit sky130 --well-net UPK --well-net DNK \
	  build/sky130/chargepump.gds build/sky130/cp_psrc.gds build/sky130/cp_nsrc.gds

# The gm/ID tables of each kit's devices (ngspice sweeps into build/tables/KIT/DEVICE_TEMP.npz) and
# its Pelgrom fit (build/tables/KIT/pelgrom.json). They follow the sweeps and the runner only, so a
# change to the lookup or the sizing never sweeps again.
tables: build/tables/sky130/.done build/tables/sg13g2/.done

build/tables/%/.done: hoglet/tables.py hoglet/mismatch.py hoglet/ngspice.py | $(VENV)/.done
	$(PY) -m hoglet.tables --kit $* --out build/tables/$* $(if $(JOBS),--jobs $(JOBS))
	$(PY) -m hoglet.mismatch --kit $* --out build/tables/$*
	touch $@

# The sized pump of each kit: chargepump.spice, sizing.json and pump.param in
# build/KIT/, held equal to the committed copies in designs/KIT/ by signoff's [[rebuilt]].
size: build/sky130/.sized build/sg13g2/.sized

build/%/.sized: build/tables/%/.done specs/cp_10u.toml $(SOURCES)
	$(PY) -m hoglet size specs/cp_10u.toml --kit $* --out build/$* --replace
	touch $@

# The sizing tool's predictions against the iout bench and an operating point at tt, and against
# fixed-seed mismatch samples: the 10 uA points of the grid in tests/cases/ (CI), or the whole grid
# with the charge bench too (proof). JOBS=N runs N simulations at once (default: the core count).
KITS ?= sky130 sg13g2
POINTS ?= grid_10u_narrow grid_10u_wide
check-prediction: tables
	$(PY) -m hoglet.prediction --points $(POINTS) --kits $(KITS) $(if $(JOBS),--jobs $(JOBS))

proof: tables
	$(PY) -m hoglet.prediction --points $(basename $(notdir $(wildcard tests/cases/grid_*.toml))) --kits $(KITS) \
	  --work build/proof --charge $(if $(JOBS),--jobs $(JOBS))

# The pre-layout check: the charge benches at tt on the schematic with the sizing's wiring
# estimate, net by net, so that a timing fails before the layout is drawn (not part of CI).
prelayout: build/sky130/.sized
	$(PY) -m hoglet.prelayout --kit sky130 --design build/sky130 --out build/sky130/prelayout
	signoff sim build/sky130/prelayout/prelayout_sky130.toml charge charge_small --corner tt --schematic --samples 0 \
	  --out build/sky130/prelayout/run

# The behavioural model of the SKY130 pump, compiled for ngspice's osdi (doc/views.md).
model: build/sky130/chargepump.osdi

build/sky130/chargepump.osdi: designs/sky130/chargepump.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Its cards, one a corner, fitted to the last sign-off run's figures: run by hand when the block
# changes, with SOURCE naming the run (not part of `make` or CI). check-model holds them at tt and
# at the worst corners of pump_current, mismatch_window, net_charge and phase_gain.
MODEL_CORNERS ?= tt,ss_cold,ff_cold,fs_hot
model-cards:
	@test -n "$(SOURCE)" || { echo "make model-cards: give SOURCE='the sign-off of <commit>'" >&2; exit 2; }
	$(PY) -m hoglet.model_card --spec build/signoff/chargepump_sky130/spec --corners $(MODEL_CORNERS) \
	  --source "$(SOURCE)"

# The model against the extracted block on the iout and charge benches (CI, after signoff run).
check-model: build/sky130/chargepump.osdi
	$(PY) -m hoglet.model_check --corners $(MODEL_CORNERS)

# The wiring estimate against the extraction of the last sign-off run (CI, after signoff run).
check-wiring:
	$(PY) -m hoglet.layout.wiring --sizing designs/sky130/sizing.json \
	  build/signoff/chargepump_sky130/netlists/chargepump.spice

# The SKY130 datasheet from the last sign-off run (doc/datasheet_sky130.md and its plots), and in
# CI, after the sign-off, the committed one against the one this run makes.
datasheet:
	$(PY) -m hoglet.datasheet

check-datasheet:
	$(PY) -m hoglet.datasheet --check

# The turn-on study's runs (doc/turn-on-study.md), not part of `make` or CI.
study: build/sky130/.sized
	benches/study.sh sky130

# The tests read the built tables (tests/test_physics_ngspice.py), so they follow them.
test: $(VENV)/.done tables
	$(PY) -m pytest -q tests

clean:
	rm -rf build
