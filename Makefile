SPEC ?= specs/shmixer.toml
# options of aalsize size, such as --no-steer for a quick sizing without the transients
SIZE_OPTIONS ?=
SIZES = build/sizes/$(basename $(notdir $(SPEC))).json
# The specification in use and the digest of this one's text are kept in two files, rewritten when they
# change, so a change of SPEC or of its text rebuilds what depends on it whatever the file times say.
IN_USE = build/specification
DIGEST = $(SIZES:.json=.sha256)
digest := $(firstword $(shell sha256sum '$(SPEC)' 2>/dev/null))
ifeq ($(digest),)
$(error no specification at $(SPEC))
endif
$(shell mkdir -p build/sizes)
ifneq ($(file < $(DIGEST)),$(digest))
$(file > $(DIGEST),$(digest))
endif
ifneq ($(file < $(IN_USE)),$(SPEC) $(digest))
$(file > $(IN_USE),$(SPEC) $(digest))
endif
PYTHON ?= python3
KLAYOUT ?= klayout
export PDK = ihp-sg13g2
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

NETLISTS = build/netlist/shmixer_core.spice build/netlist/shmixer.spice
MODEL = build/models/inductor2.spice
LAYOUTS = build/gds/shmixer_core.gds build/gds/shmixer.gds
CORE_EXTRACTED = build/extracted/shmixer_core.spice
OWN_EXTRACTED = build/own/shmixer.spice
OWN_REDUCED = build/own/shmixer_reduced.spice
TABLES = build/tables/.done
SETUP = build/.setup

.PHONY: all setup tables size tables-slice benchmark-tables lo-study area lo-drive window coupling post-layout views netlist \
	model layout check-layout extract check-extraction check-reduction signoff test clean

all: signoff

setup: $(SETUP)

$(SETUP): pyproject.toml
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

tables: $(TABLES)

size: $(SIZES)

# the sizing's sources; the extraction check and the post-layout runs read the sizes and are not among them
SIZING = $(filter-out aalsize/mixer/coupling.py aalsize/mixer/postlayout.py,$(wildcard aalsize/mixer/*.py aalsize/measure/*.py)) \
	aalsize/corners.py aalsize/netlist.py aalsize/ngspice.py aalsize/spec.py aalsize/spiral.py aalsize/tables.py

# the committed bounds of make coupling, which make check-extraction holds the extracted couplings to
COUPLING_BOUNDS = doc/$(basename $(notdir $(SPEC)))_coupling.toml

# the committed result of make window, whose held-code transients the sizing runs
WINDOW = $(wildcard doc/$(basename $(notdir $(SPEC)))_window.toml)

$(SIZES): $(SPEC) $(DIGEST) $(TABLES) $(SIZING) $(WINDOW) $(wildcard templates/*.j2 templates/benches/*.j2) | $(SETUP)
	$(PYTHON) -m aalsize --spec $(SPEC) size --tables build/tables --to build/sizes $(SIZE_OPTIONS)

$(TABLES): templates/tables.spice.j2 aalsize/tables.py | $(SETUP)
	$(PYTHON) -m aalsize --spec $(SPEC) tables --to build/tables --plots doc
	touch $@

tables-slice: $(TABLES)
	$(PYTHON) -m aalsize --spec $(SPEC) tables --to build/tables --slice tests/cases/sg13_lv_nmos_tt_slice.csv

benchmark-tables: | $(SETUP)
	$(PYTHON) -m aalsize --spec $(SPEC) tables --to build/tables --plots doc --benchmark

lo-study: | $(SETUP)
	$(PYTHON) -m aalsize --spec $(SPEC) lo-study --to build/study/lo --plot doc/lo_distortion.png

# the quad's gate area over mismatch samples, outside CI; its result in doc/ is committed, and the sizing's
# quad length and overdrive are its choice
area: $(TABLES) | $(SETUP)
	$(PYTHON) -m aalsize --spec $(SPEC) area --tables build/tables --work build/area

# the LO drive tolerance at the held codes, outside CI; its page in doc/ is committed
lo-drive: $(SIZES) | $(SETUP)
	$(PYTHON) -m aalsize --spec $(SPEC) lo-drive --tables build/tables --sizes $(SIZES) --work build/lo_drive

# the held-code window study, outside CI; its result in doc/ is committed and read by the sizing
window: $(SIZES) | $(SETUP)
	$(PYTHON) -m aalsize --spec $(SPEC) window --tables build/tables --sizes $(SIZES) --work build/window

# the probes of the LO ratio's sensitivity to each coupling, outside CI; the bounds in doc/ are committed and read
# by make check-extraction
coupling: $(SIZES) | $(SETUP)
	$(PYTHON) -m aalsize --spec $(SPEC) coupling --sizes $(SIZES) --work build/coupling

# the post-layout table at the five CI corners, outside CI; its page in doc/ is committed
post-layout: $(SIZES) $(OWN_REDUCED) | $(SETUP)
	$(PYTHON) -m aalsize.mixer.postlayout table --spec $(SPEC) --reduced $(OWN_REDUCED) --work build/post_layout

views: $(TABLES) $(NETLISTS) $(MODEL) $(LAYOUTS) $(OWN_EXTRACTED) $(OWN_REDUCED)

netlist: $(NETLISTS)
model: $(MODEL)
layout: $(LAYOUTS)
extract: $(OWN_EXTRACTED) $(OWN_REDUCED)

$(NETLISTS) &: $(SIZES) $(IN_USE) templates/shmixer_core.spice.j2 templates/shmixer.spice.j2 $(wildcard aalsize/*.py aalsize/mixer/*.py) | $(SETUP)
	$(PYTHON) -m aalsize --spec $(SPEC) netlist --sizes $(SIZES) --to build/netlist

$(MODEL): templates/inductor2.spice.j2 aalsize/spiral.py | $(SETUP)
	$(PYTHON) -m aalsize --spec $(SPEC) model --to $@

$(LAYOUTS) &: $(SIZES) $(IN_USE) $(wildcard aalsize/layout/*.py aalsize/mixer/*.py) aalsize/spec.py
	$(KLAYOUT) -zz -r aalsize/layout/build.py -rd spec=$(SPEC) -rd sizes=$(SIZES) -rd out=build/gds

check-layout: $(LAYOUTS) | $(SETUP)
	$(PYTHON) -m aalsize.layout.check build/gds/shmixer.gds

$(CORE_EXTRACTED): $(LAYOUTS) $(NETLISTS) $(MODEL) signoff/mixer.toml
	signoff extract signoff/mixer.toml shmixer_core

$(OWN_EXTRACTED) $(OWN_REDUCED) &: $(SIZES) $(IN_USE) $(CORE_EXTRACTED) $(LAYOUTS) aalsize/extract.py aalsize/reduce.py aalsize/spiral.py
	$(PYTHON) -m aalsize --spec $(SPEC) extract --sizes $(SIZES) --core $(CORE_EXTRACTED) --gds build/gds/shmixer.gds \
		--to $(OWN_EXTRACTED) --reduced $(OWN_REDUCED)

check-extraction: $(SIZES) $(OWN_EXTRACTED) | $(SETUP)
	$(PYTHON) -m aalsize.mixer.coupling $(OWN_EXTRACTED) --bounds $(COUPLING_BOUNDS) --spec $(SPEC) --sizes $(SIZES)

# the reduced netlist against the full extraction at tt, and the cost of each netlist
check-reduction: $(SIZES) $(OWN_EXTRACTED) $(OWN_REDUCED) | $(SETUP)
	$(PYTHON) -m aalsize.mixer.postlayout compare --spec $(SPEC) --full $(OWN_EXTRACTED) --reduced $(OWN_REDUCED) \
		--work build/reduction

signoff: views check-layout check-extraction
	signoff run signoff/mixer.toml

test: $(TABLES) $(SIZES) $(NETLISTS) $(MODEL) $(LAYOUTS) $(OWN_EXTRACTED) $(OWN_REDUCED)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
