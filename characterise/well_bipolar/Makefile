RUN ?= /tmp/characterise-well-bipolar
DECKS := $(basename $(wildcard *.cir))

.PHONY: all $(DECKS)

all: $(DECKS)

$(DECKS): %: $(RUN)/%/run.log
	@grep -E '^[a-z0-9_]+ += |^temp |^[0-9]+\s' $< | sed 's/^/$*: /'

# One folder for each deck, so that make -j3 runs three decks side by side.
$(RUN)/%/run.log: %.cir pump.inc load.inc wells.inc .spiceinit
	@mkdir -p $(@D)
	@cp .spiceinit pump.inc load.inc wells.inc $< $(@D)/
	cd $(@D) && ngspice -b $< > run.log 2>&1
