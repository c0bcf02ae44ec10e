# Each deck runs in a folder of its own under $(RUN), so that make -j3 runs three decks side by side.
SHARED := ../.spiceinit ../pump.inc ../load.inc
DECKS := $(basename $(wildcard *.cir))

.PHONY: all $(DECKS)

all: $(DECKS)

$(DECKS): %: $(RUN)/%/run.log
	@grep -E '^[a-z0-9_]+ += |^temp |^[0-9]+\s' $< | sed 's/^/$*: /'

$(RUN)/%/run.log: %.cir $(SHARED) $(LOCAL)
	@mkdir -p $(@D)
	@cp $(SHARED) $(LOCAL) $< $(@D)/
	cd $(@D) && ngspice -b $< > run.log 2>&1
