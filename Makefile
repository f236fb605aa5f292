# ----------------------------------------------------------------------
# Makefile      characterisation, library merge and checks
# ----------------------------------------------------------------------

# cells built so far, and the corners of config/corners.tcl
BUILT_CELLS  := DFFHQNx1_ASAP7_75t_R
ALL_CORNERS  := ss_0p63v_125c ss_0p567v_125c ss_0p63v_100c tt_0p70v_25c ff_0p77v_0c
SAMPLE_CORNERS := ss_0p63v_125c tt_0p70v_25c

CELLS   ?= $(BUILT_CELLS)
CORNERS ?= $(ALL_CORNERS)
RUN     ?=
EGWATT  := bin/egwatt
SOURCES := $(wildcard tcl/egwatt/*.tcl decks/*.sp config/*.tcl)

.SECONDEXPANSION:
.DELETE_ON_ERROR:
.PHONY: all check unit sample own synth paths blocks signoff pending samples clean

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
