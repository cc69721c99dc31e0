# =============================================================================
# crossed.mk -- block benches at the crossed corners
# =============================================================================

CROSSED_CONFIG  := benches/blocks/crossed.toml
CROSSED_DESIGN  := benches/blocks/design.toml
CROSSED_OUT     := build/crossed-corners
CROSSED_RUN     := $(CROSSED_OUT)/crossed.toml
CROSSED_NAME    := $(basename $(notdir $(CROSSED_RUN)))
CROSSED_CORNERS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives
CROSSED_BENCHES := driver driver_mux serializer_divider serializer_dcd deserializer \
                   slicer_timing slicer_flipcode slicer_reference \
                   rxclock_receiver rxclock_mux rxclock_delay rxclock_path

CROSSED_GOAL    := $(.DEFAULT_GOAL)
CROSSED_TARGETS := $(addprefix crossed-corner-,$(CROSSED_BENCHES))
CROSSED_RESULTS := $(addprefix $(CROSSED_OUT)/,$(addsuffix .txt,$(CROSSED_BENCHES)))

.PHONY: crossed-corners $(CROSSED_TARGETS) crossed-corners-force

# -----------------------------------------------------------------------------
# all benches
# -----------------------------------------------------------------------------
# Each bench runs its four corners one after the other, so `make -j2
# crossed-corners` keeps at most two ngspice runs going. A failed run is
# written into the figures and fails the target once everything has run.
crossed-corners: $(CROSSED_RESULTS)
	@cat $(CROSSED_RESULTS) > $(CROSSED_OUT)/figures.txt
	@cat $(CROSSED_RESULTS:.txt=.times) > $(CROSSED_OUT)/times.txt
	@echo "figures in $(CROSSED_OUT)/figures.txt"
	@! grep -q " FAILED" $(CROSSED_OUT)/figures.txt || { grep " FAILED" $(CROSSED_OUT)/figures.txt; exit 1; }

# -----------------------------------------------------------------------------
# one bench
# -----------------------------------------------------------------------------
$(CROSSED_TARGETS): crossed-corner-%: $(CROSSED_OUT)/%.txt
	@cat $<
	@! grep -q " FAILED" $<

# -----------------------------------------------------------------------------
# configuration of the run
# -----------------------------------------------------------------------------
# crossed.toml, plus a [[cell]] for each cell of design.toml that it lacks and
# the design.toml entry of each listed bench that it does not hold, so a bench
# added to the list, or a design deck that comes to need another cell, runs
# without an edit here
$(CROSSED_RUN): $(CROSSED_CONFIG) $(CROSSED_DESIGN) crossed-corners-force
	@mkdir -p $(CROSSED_OUT)
	@awk -v own=$(CROSSED_CONFIG) -v wanted="$(CROSSED_BENCHES)" ' \
	    function finish() { \
	        if (stanza != "" && name != "") { \
	            if (source == own) own_bench[name] = 1; else design_bench[name] = stanza; \
	        } \
	        stanza = ""; name = ""; \
	    } \
	    FNR == 1 { finish(); listing = 0 } \
	    /^cells *= *\[/ { listing = 1 } \
	    listing { \
	        line = $$0; \
	        while (match(line, /"[^"]+"/)) { \
	            cell = substr(line, RSTART + 1, RLENGTH - 2); \
	            if (FILENAME == own) own_cell[cell] = 1; \
	            else if (!(cell in design_cell)) { design_cell[cell] = 1; order[++cells] = cell } \
	            line = substr(line, RSTART + RLENGTH); \
	        } \
	        if ($$0 ~ /\]/) listing = 0; \
	        next; \
	    } \
	    /^\[\[bench\]\]/ { finish(); stanza = $$0; source = FILENAME; next } \
	    stanza != "" && (/^[ \t]*$$/ || /^[[#]/) { finish(); next } \
	    stanza != "" { \
	        stanza = stanza "\n" $$0; \
	        if ($$1 == "name") { name = $$0; sub(/^[^"]*"/, "", name); sub(/".*/, "", name) } \
	    } \
	    END { \
	        finish(); \
	        printf "include = \"%s\"\n", own; \
	        for (i = 1; i <= cells; i++) \
	            if (!(order[i] in own_cell)) \
	                printf "\n[[cell]]\nname      = \"%s\"\nschematic = \"blocks/%s.spice\"\n", order[i], order[i]; \
	        count = split(wanted, benches, " "); \
	        for (i = 1; i <= count; i++) { \
	            if (benches[i] in own_bench) continue; \
	            if (!(benches[i] in design_bench)) { printf "bench %s is in neither %s nor %s\n", benches[i], own, FILENAME > "/dev/stderr"; failed = 1; continue } \
	            printf "\n%s\n", design_bench[benches[i]]; \
	        } \
	        exit failed; \
	    }' $(CROSSED_CONFIG) $(CROSSED_DESIGN) > $@ || { rm -f $@; exit 1; }
	@signoff validate $@ > /dev/null || { rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# one bench at every crossed corner
# -----------------------------------------------------------------------------
# signoff sim prints "BENCH CORNER: name=value, ..." on success and the cause
# of the failure on the same line otherwise. It shows at most 30 figures and
# then "and N more", so the rest are read from the deck's own log, which is
# kept beside the figures because the next corner empties the run folder.
$(CROSSED_OUT)/%.txt: $(CROSSED_RUN) crossed-corners-force
	@rm -f $@ $(@:.txt=.times)
	@for corner in $(CROSSED_CORNERS); do \
	    log=$(CROSSED_OUT)/$*.$$corner.log; \
	    deck_log=$(CROSSED_OUT)/$*.$$corner.run.log; \
	    rm -f $$deck_log; \
	    start=$$(date +%s); \
	    if signoff sim $(CROSSED_RUN) $* --corner $$corner > $$log 2>&1; then status=0; else status=1; fi; \
	    echo "$* $$corner $$(( $$(date +%s) - start )) s" >> $(@:.txt=.times); \
	    run_log=build/signoff/$(CROSSED_NAME).sim.$*/spec/$*/$$corner/run.log; \
	    if [ -f $$run_log ]; then cp $$run_log $$deck_log; else : > $$deck_log; fi; \
	    awk -v bench=$* -v corner=$$corner -v status=$$status -v deck_log=$$deck_log ' \
	        FILENAME == deck_log { \
	            if (!match($$0, /^[ \t]*[A-Za-z_][A-Za-z0-9_]*[ \t]*=[ \t]*/)) next; \
	            rest = substr($$0, RLENGTH + 1); \
	            name = $$0; sub(/^[ \t]*/, "", name); sub(/[ \t]*=.*/, "", name); name = tolower(name); \
	            value = rest; sub(/[ \t].*/, "", value); \
	            if (value !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$$/) next; \
	            value += 0; \
	            if (!(name in low)) { order[++names] = name; low[name] = value; high[name] = value } \
	            if (value < low[name]) low[name] = value; \
	            if (value > high[name]) high[name] = value; \
	            next; \
	        } \
	        index($$0, bench " " corner ": ") == 1 { \
	            line = substr($$0, length(bench) + length(corner) + 4); found = 1; \
	            if (status) { printf "%-20s %-16s FAILED %s\n", bench, corner, line; next } \
	            cut = sub(/ and [0-9]+ more$$/, "", line); \
	            count = split(line, pairs, ", "); \
	            for (i = 1; i <= count; i++) { \
	                split(pairs[i], part, "="); shown[part[1]] = 1; \
	                printf "%-20s %-16s %-44s = %s\n", bench, corner, part[1], part[2]; \
	            } \
	            for (i = 1; cut && i <= names; i++) { \
	                if (order[i] in shown) continue; \
	                value = sprintf("%.5g", low[order[i]]); \
	                if (high[order[i]] != low[order[i]]) value = value ".." sprintf("%.5g", high[order[i]]); \
	                printf "%-20s %-16s %-44s = %s\n", bench, corner, order[i], value; \
	            } \
	        } \
	        END { if (!found) printf "%-20s %-16s FAILED no result line from signoff sim, see %s\n", bench, corner, FILENAME }' \
	        $$deck_log $$log >> $@; \
	done

crossed-corners-force:

# the including Makefile keeps its own default goal
.DEFAULT_GOAL := $(CROSSED_GOAL)
