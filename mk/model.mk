# MODEL
.PHONY: model plant

model: setup harness
	$(PYTHON) benches/model.py

plant: setup
	$(PYTHON) tools/fit_plant.py --corner $(CORNER)

# PHASE NOISE PLOT
# NOISE_RECORD is the noise.json of a model bench run, copied beside the plot it makes.
NOISE_RECORD ?= doc/plots/phase_noise_by_source.json

.PHONY: noise-plot

noise-plot:
	test "$(NOISE_RECORD)" = doc/plots/phase_noise_by_source.json || \
	  cp $(NOISE_RECORD) doc/plots/phase_noise_by_source.json
	$(PYTHON) tools/plot_noise.py doc/plots/phase_noise_by_source.json doc/plots/phase_noise_by_source.png
