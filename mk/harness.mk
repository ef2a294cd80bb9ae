# HARNESS
HARNESS_BUILD := build/harness
HARNESS_RTL ?= $(wildcard rtl/*.sv)
HARNESS_CXX := harness/main.cpp harness/bench.cpp
HARNESS_HEADERS := harness/bench.h harness/register_port.h
HARNESS_CFLAGS = -O2 -std=c++17 -fvisibility=hidden -I$(CURDIR)/harness -I$(CURDIR)/$(HARNESS_BUILD) \
  $(shell $(PYTHON) -m pybind11 --includes)
HARNESS_LDFLAGS = $(shell $(PYTHON)-config --ldflags --embed)

.PHONY: harness

harness: $(HARNESS_BUILD)/wenlix_harness

# Lint belongs to the logic's own targets, so Verilator warnings do not stop this build.
$(HARNESS_BUILD)/wenlix_harness: $(HARNESS_RTL) $(HARNESS_CXX) $(HARNESS_HEADERS)
	@$(PYTHON) -m pybind11 --includes >/dev/null || { echo "missing pybind11 (pip install pybind11)" >&2; exit 1; }
	mkdir -p $(HARNESS_BUILD)
	echo "#define WENLIX_PYTHON \"$$($(PYTHON) -c 'import sys; print(sys.executable)')\"" \
	  > $(HARNESS_BUILD)/python_executable.new
	cmp -s $(HARNESS_BUILD)/python_executable.new $(HARNESS_BUILD)/python_executable.h || \
	  mv $(HARNESS_BUILD)/python_executable.new $(HARNESS_BUILD)/python_executable.h
	verilator --cc --exe --build -j 1 -O2 -Wno-fatal --top-module wenlix_control \
	  --Mdir $(HARNESS_BUILD)/obj -o ../wenlix_harness \
	  -CFLAGS "$(HARNESS_CFLAGS)" -LDFLAGS "$(HARNESS_LDFLAGS)" \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	  $(HARNESS_RTL) $(addprefix $(CURDIR)/,$(HARNESS_CXX))

# LOCK FROM ENABLE TRACE
LOCK_PLANT ?= wenlix/plants/$(CORNER).json
LOCK_RATIO ?= 32

.PHONY: lock-plot

lock-plot: harness
	$(HARNESS_BUILD)/wenlix_harness --params $(LOCK_PLANT) --ratio $(LOCK_RATIO) --seed 1 \
	  --case lock_from_enable --trace $(HARNESS_BUILD)/lock_from_enable.csv
	$(PYTHON) harness/plot_lock.py $(HARNESS_BUILD)/lock_from_enable.csv \
	  $(HARNESS_BUILD)/lock_from_enable.png \
	  "Lock from enable, N = $(LOCK_RATIO), $(notdir $(LOCK_PLANT)) (model and RTL)"
