# ----------------------------------------------------------------------
# Makefile      characterisation, library merge and checks
# ----------------------------------------------------------------------

EGWATT := bin/egwatt

# Sets of config/cells.tcl and config/corners.tcl. A failed lookup stops
# make, because an empty list would build nothing and pass.
egwatt_list = $(shell $(EGWATT) list $(1))$(if $(filter 0,$(.SHELLSTATUS)),,$(error $(EGWATT) list $(1) failed))
BUILT_CELLS    := $(call egwatt_list,cells built)
ALL_CORNERS    := $(call egwatt_list,corners release)
SAMPLE_CORNERS := $(call egwatt_list,corners sample)

CELLS   ?= $(BUILT_CELLS)
CORNERS ?= $(ALL_CORNERS)
RUN     ?=
SOURCES := $(filter-out config/library.tcl,$(wildcard tcl/egwatt/*.tcl decks/*.sp config/*.tcl))

.SECONDEXPANSION:
.DELETE_ON_ERROR:
.PHONY: all check unit sample own bench synth paths blocks signoff pending samples clean

CELL_LIBS   := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/lib/$(corner)/$(cell).lib))
CORNER_LIBS := $(foreach corner,$(CORNERS),build/lib/egwatt_$(corner).lib)

all: $(CORNER_LIBS)

# one session per cell and corner
$(CELL_LIBS): build/lib/%.lib: $(SOURCES)
	$(RUN) $(EGWATT) characterize $(notdir $*) $(patsubst %/,%,$(dir $*))

$(CORNER_LIBS): build/lib/egwatt_%.lib: $$(foreach cell,$$(CELLS),build/lib/$$*/$$(cell).lib)
	$(EGWATT) merge $* $^

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

check: unit
	$(MAKE) sample
	$(MAKE) own synth paths blocks
	$(MAKE) bench
	$(MAKE) signoff
	$(MAKE) pending

unit:
	tclsh tests/all.tcl

sample:
	$(MAKE) CORNERS="$(SAMPLE_CORNERS)" CELLS="$(BUILT_CELLS)" $(foreach corner,$(SAMPLE_CORNERS),build/lib/egwatt_$(corner).lib)

own: $(foreach corner,$(SAMPLE_CORNERS),build/checks/$(corner).done)

build/checks/%.done: build/lib/egwatt_%.lib
	for cell in $(BUILT_CELLS); do $(EGWATT) check $* $$cell || exit 1; done
	@mkdir -p $(dir $@) && touch $@

# work of the sample's benches against their least work
bench: $(foreach corner,$(SAMPLE_CORNERS),build/checks/$(corner).done)
	$(EGWATT) cost -cells "$(BUILT_CELLS)" -corners "$(SAMPLE_CORNERS)"

synth: $(foreach corner,$(SAMPLE_CORNERS),build/synth/$(corner).done)

build/synth/%.done: build/lib/egwatt_%.lib
	$(EGWATT) synth $*
	@mkdir -p $(dir $@) && touch $@

paths: $(foreach corner,$(SAMPLE_CORNERS),build/paths/$(corner).done)

build/paths/%.done: build/lib/egwatt_%.lib
	$(EGWATT) path $*
	@mkdir -p $(dir $@) && touch $@

blocks: $(foreach corner,$(SAMPLE_CORNERS),build/block/$(corner).done)

build/block/%.done: build/lib/egwatt_%.lib
	$(EGWATT) block $*
	@mkdir -p $(dir $@) && touch $@

signoff: sample
	signoff run signoff/sample.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# committed sample, regenerated from the tt build
samples: build/lib/egwatt_tt_0p70v_25c.lib
	tclsh tcl/samples.tcl $< lib/egwatt_tt_0p70v_25c.lib

clean:
	rm -rf build
