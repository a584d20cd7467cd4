# Corner crossings

CROSSING_BENCHES := vco_pair noise bias_startup bias_release sampler clk_buf dac_mismatch model_sndr
CROSSING_CORNERS := $(shell awk '/^\[\[corner\]\]/ { corner = 1 } corner && /^name/ { gsub(/"/, "", $$3); print $$3; corner = 0 }' benches/crossings.toml)

.PHONY: crossings

# Run every bench at every crossing corner, then list the runs that failed
crossings: netlists layout
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner \
	      --out build/signoff/crossings/$$bench/$$corner || failed="$$failed $$bench/$$corner"; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: failed:$$failed"; exit 1; fi; \
	echo "crossings: every run completed"
