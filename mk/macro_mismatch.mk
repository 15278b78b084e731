# The macro's checkerboard at ss with fixed-seed mismatch on every device, counted on the
# analog side. Kept out of CI: a configuration written under build/macro_mismatch adds the
# sampled row to the project's own, and the samples run on two cores.

MISMATCH_BUILD := build/macro_mismatch
MISMATCH_CONFIG := $(MISMATCH_BUILD)/macro_mismatch.toml
MISMATCH_SAMPLES ?= 2

.PHONY: macro-mismatch

$(MISMATCH_CONFIG): mk/macro_mismatch.mk
	mkdir -p $(MISMATCH_BUILD)
	printf '%s\n' 'include = "signoff/rumzo.toml"' '' '[[bench]]' 'name = "macro_mismatch"' \
	    'deck = "benches/macro.sp"' 'minutes = 120' 'post = "python3 benches/desync_post.py"' '' \
	    '[[spec]]' 'name = "checkerboard_mismatch"' 'figure = "macro_mismatch.bit_errors"' 'max = 0' \
	    'unit = "bits"' 'samples = $(MISMATCH_SAMPLES)' 'corners = ["ss"]' \
	    'about = "Checkerboard and inverse on all 16 words at ss with fixed-seed mismatch"' > $@

# The results are written even when a sample fails, and the target then fails too.
macro-mismatch: all $(MISMATCH_CONFIG)
	rm -f $(MISMATCH_BUILD)/ss.out
	/usr/bin/time -f 'cpu_seconds = %U' -o $(MISMATCH_BUILD)/ss.time \
	    signoff sim $(MISMATCH_CONFIG) macro_mismatch --corner ss -j 2 --out $(MISMATCH_BUILD)/ss \
	    > $(MISMATCH_BUILD)/ss.out 2>&1; echo "exit_status = $$?" >> $(MISMATCH_BUILD)/ss.out
	status=0; python3 scripts/macro_mismatch_results.py $(MISMATCH_BUILD) $(MISMATCH_SAMPLES) \
	    > doc/macro_mismatch.md.new || status=1; \
	    mv doc/macro_mismatch.md.new doc/macro_mismatch.md; cat doc/macro_mismatch.md; exit $$status
