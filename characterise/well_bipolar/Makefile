RUN ?= /tmp/characterise-well-bipolar
LOCAL := wells.inc

include ../decks.mk
