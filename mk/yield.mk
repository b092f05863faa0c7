# Pre-trim spread against the trim span, outside CI

.PHONY: yield

YIELD_CONFIG := mk/yield.toml
YIELD_SAMPLES := 200
YIELD_JOBS := 3

# Run the pre-trim deck over the samples and the DAC steps on nominal devices, at slow and fast
# Each signoff sim empties its bench's folder, so a corner's figures are copied out before the next.
yield: venv layout
	mkdir -p build/yield
	for corner in slow fast; do \
		signoff sim $(YIELD_CONFIG) pretrim --corner $$corner --samples $(YIELD_SAMPLES) -j $(YIELD_JOBS) \
			> build/yield/pretrim.$$corner.log 2>&1 || exit 1; \
		cp build/signoff/yield.sim.pretrim/spec/values.csv build/yield/pretrim.$$corner.csv || exit 1; \
		signoff sim $(YIELD_CONFIG) dac_steps --corner $$corner > build/yield/span.$$corner.log 2>&1 || exit 1; \
		cp build/signoff/yield.sim.dac_steps/spec/values.csv build/yield/span.$$corner.csv || exit 1; \
	done
	$(PYTHON) -m amacorrelator.offset --yield build/yield/pretrim.slow.csv build/yield/pretrim.fast.csv \
		--span build/yield/span.slow.csv build/yield/span.fast.csv | tee build/yield/summary.md
