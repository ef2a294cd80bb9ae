# RING POINTS
# The ring bench outside signoff at the points that bound the range: typical with every row,
# the slow corner hot and the fast corner cold with doubled wire load. Each log is kept in
# build/ring/ with its figures, also when the bench fails.
RING_LOGS := build/ring
RING_HARD := ss_0p665v_125c:125 ff_0p735v_m40c:-40

.PHONY: ring-points ring-plates ring-table

ring-points: setup
	mkdir -p $(RING_LOGS)
	WENLIX_CORNER=tt_0p70v_25c $(PYTHON) benches/ring.py > $(RING_LOGS)/tt_0p70v_25c.log; \
	  status=$$?; cat $(RING_LOGS)/tt_0p70v_25c.log; exit $$status
	@for point in $(RING_HARD); do \
	  corner=$${point%%:*}; temp=$${point##*:}; log=$(RING_LOGS)/$${corner}_$${temp}_wire2.log; \
	  WENLIX_CORNER=$$corner WENLIX_TEMP=$$temp WENLIX_WIRE_SCALE=2 WENLIX_RING_ROWS=temperature \
	    $(PYTHON) benches/ring.py > $$log; status=$$?; cat $$log; \
	  test $$status -eq 0 || exit $$status; \
	done

# The slow corner hot with nominal wire load, the point where the bench also checks the free run
# in band 0 against the off plates' drift.
ring-plates: setup
	mkdir -p $(RING_LOGS)
	WENLIX_CORNER=ss_0p665v_125c WENLIX_RING_ROWS=nominal $(PYTHON) benches/ring.py \
	  > $(RING_LOGS)/ss_0p665v_125c_plates.log; \
	  status=$$?; cat $(RING_LOGS)/ss_0p665v_125c_plates.log; exit $$status

# The whole band table at five codes, as the model takes it.
ring-table: setup
	mkdir -p $(RING_LOGS)
	$(PYTHON) -m wenlix.tuning ring_table_$(CORNER) > $(RING_LOGS)/table_$(CORNER).log; \
	  status=$$?; cat $(RING_LOGS)/table_$(CORNER).log; exit $$status
