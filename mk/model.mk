# MODEL
.PHONY: model plant

model: setup harness
	$(PYTHON) benches/model.py

plant: setup
	$(PYTHON) tools/fit_plant.py --corner $(CORNER)
