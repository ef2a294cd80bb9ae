# HEADER DAC
# Seeded DNL of the header DAC at CORNER with vddr held, DAC_SEEDS seeds of 10 mV delvtrand
# on every current device, and the LSB at 8 GHz from the core's calibration at CORNER. Logs
# are kept in build/dac/, also when a run fails.
DAC_SEEDS ?= 20

.PHONY: dnl lsb

dnl: setup
	mkdir -p build/dac
	@log=build/dac/$(CORNER).log; $(PYTHON) -m wenlix.dac $(DAC_SEEDS) > $$log; status=$$?; \
	  cat $$log; exit $$status

lsb: setup
	mkdir -p build/dac
	@log=build/dac/lsb_$(CORNER).log; $(PYTHON) -m wenlix.dac lsb > $$log; status=$$?; \
	  cat $$log; exit $$status
