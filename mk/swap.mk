# BEHAVIOURAL SWAP
.PHONY: swap

swap: setup logic
	$(PYTHON) benches/swap.py
