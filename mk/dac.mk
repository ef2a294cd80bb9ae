# HEADER DAC DNL
# Seeded DNL of the header DAC at CORNER with vddr held, DAC_SEEDS seeds of 10 mV delvtrand
# on every current device. The log is kept in build/dac/, also when the run fails.
DAC_SEEDS ?= 20

.PHONY: dnl

dnl: setup
	mkdir -p build/dac
	@log=build/dac/$(CORNER).log; $(PYTHON) -m wenlix.dac $(DAC_SEEDS) > $$log; status=$$?; \
	  cat $$log; exit $$status
