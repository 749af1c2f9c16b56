# Corner crossings and mismatch spread of the block benches

CROSSINGS := build/crossings
CROSSING_JOBS ?= 2

.PHONY: crossings mismatch

# Run vtc, ring and noise at the crossings, outside CI
crossings: netlist layout merged
	@echo "crossings: vtc, ring and noise at five crossings, $(CROSSING_JOBS) runs at once"
	@signoff sim tests/crossings/crossings.toml vtc ring noise -j $(CROSSING_JOBS) \
	    --out $(CROSSINGS)/corners; status=$$?; \
	echo "crossings: every figure at every crossing"; \
	cat $(CROSSINGS)/corners/spec/values.csv; \
	exit $$status

# Run vtc and ring on 8 mismatch samples at tt, outside CI
mismatch: netlist layout merged
	@echo "mismatch: vtc and ring on 8 samples at tt, $(CROSSING_JOBS) runs at once"
	@signoff sim tests/crossings/mismatch.toml vtc ring -j $(CROSSING_JOBS) \
	    --out $(CROSSINGS)/mismatch; status=$$?; \
	echo "mismatch: every sample"; \
	cat $(CROSSINGS)/mismatch/spec/values.csv; \
	echo "mismatch: least, greatest and standard deviation"; \
	cat $(CROSSINGS)/mismatch/spec/table.md; \
	exit $$status
