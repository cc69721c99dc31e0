# =============================================================================
# blocks.mk -- block design benches at every corner
# =============================================================================

BLOCK_CONFIG  := benches/blocks/design.toml
BLOCK_OUT     := build/block-benches
BLOCK_CORNERS := tt ss ff
BLOCK_BENCHES := serializer_prbs serializer_dcd serializer_divider serializer_latch \
                 deserializer \
                 slicer_timing slicer_trim slicer_reference slicer_flipcode \
                 rxclock_receiver rxclock_mux rxclock_settle rxclock_delay rxclock_path \
                 driver_exchange driver_glitch gate_bias

BLOCK_GOAL    := $(.DEFAULT_GOAL)
BLOCK_TARGETS := $(addprefix block-bench-,$(BLOCK_BENCHES))
BLOCK_RESULTS := $(addprefix $(BLOCK_OUT)/,$(addsuffix .txt,$(BLOCK_BENCHES)))

.PHONY: block-benches $(BLOCK_TARGETS) block-bench-force

# -----------------------------------------------------------------------------
# all benches
# -----------------------------------------------------------------------------
# Each bench runs its corners one after the other, so `make -j2 block-benches`
# keeps two ngspice runs going. A failed run is written into the figures and
# fails the target once everything has run.
block-benches: $(BLOCK_RESULTS)
	@cat $(BLOCK_RESULTS) > $(BLOCK_OUT)/figures.txt
	@cat $(BLOCK_RESULTS:.txt=.times) > $(BLOCK_OUT)/times.txt
	@echo "figures in $(BLOCK_OUT)/figures.txt"
	@! grep -q " FAILED" $(BLOCK_OUT)/figures.txt || { grep " FAILED" $(BLOCK_OUT)/figures.txt; exit 1; }

# -----------------------------------------------------------------------------
# one bench
# -----------------------------------------------------------------------------
$(BLOCK_TARGETS): block-bench-%: $(BLOCK_OUT)/%.txt
	@cat $<
	@! grep -q " FAILED" $<

# signoff sim prints "BENCH CORNER: name=value, ..." on success and the cause
# of the failure on the same line otherwise
$(BLOCK_OUT)/%.txt: block-bench-force
	@mkdir -p $(BLOCK_OUT)
	@rm -f $@ $(@:.txt=.times)
	@for corner in $(BLOCK_CORNERS); do \
	    log=$(BLOCK_OUT)/$*.$$corner.log; \
	    start=$$(date +%s); \
	    if signoff sim $(BLOCK_CONFIG) $* --corner $$corner > $$log 2>&1; then status=0; else status=1; fi; \
	    echo "$* $$corner $$(( $$(date +%s) - start )) s" >> $(@:.txt=.times); \
	    awk -v bench=$* -v corner=$$corner -v status=$$status ' \
	        index($$0, bench " " corner ": ") == 1 { \
	            line = substr($$0, length(bench) + length(corner) + 4); found = 1; \
	            if (status) { printf "%-20s %-3s FAILED %s\n", bench, corner, line; next } \
	            count = split(line, pairs, ", "); \
	            for (i = 1; i <= count; i++) { \
	                split(pairs[i], part, "="); \
	                printf "%-20s %-3s %-44s = %s\n", bench, corner, part[1], part[2]; \
	            } \
	        } \
	        END { if (!found) printf "%-20s %-3s FAILED no result line from signoff sim, see %s\n", bench, corner, FILENAME }' \
	        $$log >> $@; \
	done

block-bench-force:

# the including Makefile keeps its own default goal
.DEFAULT_GOAL := $(BLOCK_GOAL)
include benches/blocks/crossed.mk
