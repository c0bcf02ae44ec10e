RUN ?= /tmp/characterise-well-bipolar
LOCAL := wells.inc ../../benches/well_bipolar.lib

include ../decks.mk
