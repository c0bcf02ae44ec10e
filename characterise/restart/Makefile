RUN ?= /tmp/characterise-restart

include ../decks.mk
