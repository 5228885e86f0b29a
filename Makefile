SPEC ?= specs/shmixer.toml
# options of aalsize size, such as --no-steer for a quick sizing without the transients
SIZE_OPTIONS ?=
NAME = $(basename $(notdir $(SPEC)))
SIZES = build/sizes/$(NAME).json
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

# The closures are the studies whose records in doc/ are committed for each specification. The sizing reads
# the area study's choice of quad and the held-code windows, and the extraction check the coupling bounds.
AREA_RECORD = doc/$(NAME)_area.toml
WINDOW_RECORD = doc/$(NAME)_window.toml
COUPLING_BOUNDS = doc/$(NAME)_coupling.toml
# The sizing without its transients, whose devices the window study runs. It has a file of its own so that
# no closure rewrites the sizes that the netlists and the layout are drawn from.
DEVICES = build/sizes/unsteered/$(NAME).json
# Each closure whose record is missing, was written for another version of the specification or from other
# devices than the sizes built, as closure=reason. File times can't tell this, since a clone gives every
# file the same time, so the records' digests are read on every run.
closures := $(shell $(PYTHON) -m aalsize --spec '$(SPEC)' closures --built $(SIZES) $(DEVICES))
ifneq ($(.SHELLSTATUS),0)
$(error the closures of $(SPEC) can't be checked)
endif
reason = $(patsubst $(1)=%,%,$(filter $(1)=%,$(closures)))
said.missing = is missing
said.specification = was written for another specification or another version of it
said.devices = was made from other devices than the sizes built
announce = @echo "make runs the $(1) closure, since $(2) $(said.$(call reason,$(1)))"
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

.PHONY: FORCE all setup tables size tables-slice benchmark-tables lo-study area lo-drive window coupling post-layout views netlist \
	model layout check-layout extract check-extraction check-reduction signoff test clean

all: signoff

FORCE:

setup: $(SETUP)

$(SETUP): pyproject.toml
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

tables: $(TABLES)

size: $(SIZES)

# the sizing's sources; the extraction check and the post-layout runs read the sizes and are not among them
SIZING = $(filter-out aalsize/mixer/coupling.py aalsize/mixer/postlayout.py,$(wildcard aalsize/mixer/*.py aalsize/measure/*.py)) \
	aalsize/corners.py aalsize/netlist.py aalsize/ngspice.py aalsize/spec.py aalsize/spiral.py aalsize/tables.py

# the sizing without transients reads no window
$(SIZES): $(SPEC) $(DIGEST) $(TABLES) $(SIZING) $(AREA_RECORD) $(if $(filter --no-steer,$(SIZE_OPTIONS)),,$(WINDOW_RECORD)) \
		$(wildcard templates/*.j2 templates/benches/*.j2) | $(SETUP)
	$(PYTHON) -m aalsize --spec $(SPEC) size --tables build/tables --to build/sizes $(SIZE_OPTIONS)

$(DEVICES): $(SPEC) $(DIGEST) $(TABLES) $(SIZING) $(AREA_RECORD) $(wildcard templates/*.j2 templates/benches/*.j2) | $(SETUP)
	$(PYTHON) -m aalsize --spec $(SPEC) size --tables build/tables --to $(@D) --no-steer

# Each closure's record is remade only where the check above names it. Its prerequisites are then what the
# study runs on, and otherwise none, so that a current record is never rebuilt for its file time.
$(AREA_RECORD): $(if $(call reason,area),FORCE $(TABLES)) | $(SETUP)
	$(call announce,area,$@)
	$(AREA_STUDY)

$(WINDOW_RECORD): $(if $(call reason,window),FORCE $(DEVICES)) | $(SETUP)
	$(call announce,window,$@)
	$(WINDOW_STUDY)

$(COUPLING_BOUNDS): $(if $(call reason,coupling),FORCE $(SIZES)) | $(SETUP)
	$(call announce,coupling,$@)
	$(COUPLING_STUDY)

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
AREA_STUDY = $(PYTHON) -m aalsize --spec $(SPEC) area --tables build/tables --work build/area
area: $(TABLES) | $(SETUP)
	$(AREA_STUDY)

# the LO drive tolerance at the held codes, outside CI; its page in doc/ is committed
lo-drive: $(SIZES) | $(SETUP)
	$(PYTHON) -m aalsize --spec $(SPEC) lo-drive --tables build/tables --sizes $(SIZES) --work build/lo_drive

# the held-code window study, outside CI; its result in doc/ is committed and read by the sizing
WINDOW_STUDY = $(PYTHON) -m aalsize --spec $(SPEC) window --tables build/tables --sizes $(DEVICES) --work build/window
window: $(DEVICES) | $(SETUP)
	$(WINDOW_STUDY)

# the probes of the LO ratio's sensitivity to each coupling, outside CI; the bounds in doc/ are committed and read
# by make check-extraction
COUPLING_STUDY = $(PYTHON) -m aalsize --spec $(SPEC) coupling --sizes $(SIZES) --work build/coupling
coupling: $(SIZES) | $(SETUP)
	$(COUPLING_STUDY)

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

check-extraction: $(SIZES) $(OWN_EXTRACTED) $(COUPLING_BOUNDS) | $(SETUP)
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
