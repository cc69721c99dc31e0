# Logic notes

## 1. Design

The logic is split between the dies. tx_half runs on the transmitting die's 125 MHz reference clock and owns the TX dividers' reset, the pattern of every wire and the modal code of every pair. rx_half runs on the receiving die's reference clock and owns the RX dividers' reset, the trim codes, both rx_clock_delay codes, the clock selects, the checkers and the RX gearbox. rx_half leads the training and commands tx_half over the sideband.

The sideband has three wires from rx_half to tx_half (request and two data bits) and two back (ready and acknowledge). A command is one byte, opcode in bits 7 to 5, sent as four two-bit symbols, each with its own four-phase handshake. Each end samples the other's wires through two flops. rx_half holds the data two cycles ahead of the request. A break (request low, data 11 for 16 cycles) restarts the symbol count in tx_half and returns both of its state machines to idle, and rx_half sends one before the LINK handshake, so a command cut short by a restart never shifts the next one. tx_half acknowledges a pattern command only once the word-clock domain has taken it, so rx_half can measure as soon as the acknowledge arrives.

Every wait of tx_half ends after 512 reference cycles (TRANSMIT_TIMEOUT), half of rx_half's acknowledge time-out. A command that the TX word clock never takes is given up unacknowledged, its crossing is cancelled, and rx_half then fails with the sideband cause. After a time-out tx_half refuses a request that is still high until it drops, so the request of the command it gave up is never read as the first symbol of the next.

Measurements are made in the RX word-clock domain by rx_meter. A request (window length and a clear flag) crosses from the reference clock by a four-phase handshake, the meter counts each slicer's ones over the window, and the counts and the eight saturating PRBS7 error counters return by a second handshake. The checkers run on the 8-bit deserializer words at 250 MHz, so PHASE counts 128 word-clock cycles (64 user words) a code.

The checkers count and lock only while a PRBS pattern is commanded. rx_half clears its checking flag before it sends any other pattern and sets it once a PRBS command is acknowledged, and the flag reaches the word-clock domain through two flops. With the flag low no error is counted and each checker's lock holds, and when it rises every lock is earned again. In READY, where the wires carry user words, the error registers therefore read zero and the lock bits hold, which is what a host reads. The error registers are cleared on entry to READY.

## 2. Rules beyond the training table

The training follows the plan's table of states. These rules were added or made exact while it was built:

- PHASE takes the UI in codes from two error edges of one kind in the in-phase scan. Where the scan holds only one error region (the range at ff is about 1.1 UI), it scans the quadrature code too. The quadrature clock samples half a UI later, so an in-phase edge and a quadrature edge of the same kind lie half a UI apart in codes.
- An in-phase scan with no error at any code (the 8 mm eye at tt is 0.98 UI wide, narrower than a code step at its crossing) takes the UI from two quadrature edges of one kind. If the quadrature scan has none either, the UI is the typical table's 45 codes (rx_clock_delay at tt, 500 ps at 11.1 ps a code). At ss and ff the UI is about 35 and 56 codes, so there the table's value would misplace CROSSING's wrap; it serves only an eye that leaves no pair of edges in either scan. The quadrature map is then folded instead of the in-phase one and its centre moved by half a UI, since the quadrature clock at the centre of its error region puts the in-phase clock at the eye centre.
- PHASE's repeat keeps the UI of the first scan when its own scan gives none, since the UI belongs to the delay line and not to the modal codes, so it never scans the quadrature code. When the repeat's scan holds no error, the in-phase code is the crossing code, which puts the in-phase clock half a UI before the crossing.
- The error-free codes are folded onto one UI (a code passes only if every code equal to it modulo the UI passes), and the centre of the longest circular run is kept, as a code below the UI in codes.
- CROSSING runs the four pairs at once, each wire of a pair in turn. The search starts half a UI from the PHASE code and steps the quadrature code upwards modulo the UI in codes. Past the wrap the clock sits one UI earlier, so the toggling wire's slicer reads the opposite bit there, and its reading is inverted before it is compared.
- OFFSET fails with the dead-wire cause where a slicer's two searches lie fewer than 8 codes apart (a wire without swing), and with the trim-range cause where a search ends at code -63 or below, or 63 or above.
- An in-phase code change of more than one step is made with the RX dividers held: the divider reset rises, the code moves three reference cycles later (MOVE_HOLD) and the dividers restart after 16. This covers the end of each PHASE scan, the start of PHASE's repeat (from the trained code to code 0) and RESET. The in-phase code reaches its port through one more flop without a reset, so a die reset holds the dividers a cycle before the code returns to zero. Every scan step moves the code by one. The quadrature code does not clock a divider, and a modal code delays data only, so neither needs the dividers held.
- CLOCKS sets every modal code to zero over the sideband before the dividers restart, so a restart trains from the state of power-up.

## 3. MODAL

MODAL measures the quiet victim's crosstalk with the trim DAC as an ADC. It runs pairs 0 and 2 together, then pairs 1 and 3, with every other wire low, so that no victim hears a neighbouring pair's aggressor. Within a group each wire of a pair is the victim in turn, first held low and then held high, and the eight settings of group, victim and level run in that order. The even and odd pattern commands carry the group in argument bits 4 and 3, so tx_half sets the pattern of the group's pairs alone. Every sample is taken on the quadrature clock at the crossing code.

For each setting the sequencer first finds the victim's quiet level. Each of its two slicers is searched for its flip point, the trim at which half the samples read one, with the partner held low and then held high, over 16 codes from 8 below the code that OFFSET found at that level. The quiet level is the mean of the two flip points. The partner then toggles 1010, and for each of the 32 modal codes each slicer's flip point is searched again. At code 0 the search covers 32 codes from 16 below the quiet level. At every later code it covers four codes, from two below the previous code's flip code to one above, which follows a change of one code up or two down between modal codes where the crosstalk moves by about half a code. One slicer samples the partner's rising crossings and the other its falling crossings, so a same-sign glitch, which moves both samples the same way, shows as a deviation on both and is counted.

Each search is a successive approximation, and its last step, which lies within a code of the flip, also gives the flip point between codes. The slicer noise of about 1 mV rms spreads the count of ones over about 1.6 codes, so near the middle each code is worth about 20 of the 32 samples, and the count's excess over 16 times 13/64 is added in quarter codes, up to three either way. A slicer's deviation is the distance of its flip point from its quiet level, in eighths of a trim code. A code's deviation is the largest of the deviations of both victims, both levels and both slicers of the pair. The code kept for each pair is the centre of the longest run of codes whose deviation lies within a quarter of a trim code of the least (TIE_DEVIATION), the resolution of the count. An aggressor whose victim shows a deviation of at most two trim codes (DEAD_DEVIATION) at every code and level is dead, and MODAL fails with the dead-wire cause and the aggressor's wire as its index.

A search step waits 16 reference cycles after a sideband command and 4 after a trim step alone (MODAL_SETTLE), and counts 32 samples a slicer (MODAL_WINDOW, 8 word cycles). The deviations take 1,024 flops against the 1,536 of the former hit counters.

The `train` case (ideal front, tests/cases/dies/tt.json, 30 mm) reached each state at the word cycle below, before the new rule and after it, on the logic bench (Icarus, RTL at zero delay on the link model). The wall times are of the case alone, back to back on the present bench with the machine shared with other work.

| State | Before | After |
|---|---|---|
| RESET to OFFSET | 1,792 | 1,904 |
| PHASE | 26,416 | 26,536 |
| CROSSING | 3,456 | 3,456 |
| MODAL | 15,016 | 58,024 |
| PRBS, PHASE's repeat, ALIGN | 27,576 | 13,360 |
| To READY | 74,256 | 103,280 |
| Wall time of the case | 25.8 s | 27.2 s |

MODAL takes 3.9 times its former length, because every setting and code costs a sideband command, 256 in all, and each a search. The training as a whole takes 1.39 times its former length, because PHASE's repeat no longer scans the quadrature code. The wall time grows less, since building the link and the front costs the same in both.

## 4. Failures met and their fixes

The failures below were met in runs of the logic bench, its train case and the synth bench in a working folder while the logic was built, on the link model of the recorded tt, ss and ff block runs (tests/cases/dies). The times and cell counts are from those runs.

| Failure | Cause | Fix |
|---|---|---|
| At tt every wire's crossing was found at the wrap (k = 8 of 44), and MODAL then failed for a dead aggressor | a 1010 toggle is two UI long, so the one-UI jump at the wrap inverts the reading of one slicer | the reading is inverted past the wrap |
| After a PHASE repeat that needed the quadrature scan, the trained quadrature code was left at 63 | the scan writes the quadrature code | the crossing code is put back when the scan ends |
| A slicer offset beyond the trim's reach ended with the dead-wire cause | both checks of OFFSET called FAIL in one cycle and the later one won | both are decided first, the trim range ahead of the swing |
| Yosys took 7 minutes on rx_half, with 32,000 cells before mapping | the code of fewest hits was picked in one cycle for a pair chosen at run time | the hits of one pair are scanned over 32 cycles for their extremes and then for the longest tie; rx_half now maps in about 25 s |
| The testbench lost user words after the second restart | the front's word boundary moved forward at every divider restart and never back, so after a few restarts the receiver sampled bits not yet sent | the testbench places each new boundary at 0, 2, 4 or 6 bits from the first, and the front takes offsets in both directions |
| The front trained towards code 12 at tt, five codes from the transistors' best | pulses of the linear driver put the least crosstalk at 12, where the switched driver, which follows the ladder, puts it at 7 | the logic bench uses the front's switched crosstalk pulses |
| Icarus took about 180 us a word-clock cycle, 620 us with the front | loops over bits in functions and over wires in one process, and one Python call a cycle | PRBS7 generator and checker in closed form, one process a wire, and the front called once every eight cycles; about 185 us a cycle now, with the front |
| The RX word clock took three or four runts a training on the bench whose word clock follows the in-phase code | PHASE's end and its repeat's start moved the in-phase code in one write with the RX dividers running, and RESET cleared it in the cycle that raised the divider reset | each jump waits three cycles after the divider reset rises (MOVE_HOLD) |
| Two runts in a case that reset both dies after a training | the die's asynchronous reset cleared the in-phase code at the instant it raised the divider reset | the code reaches its port through a flop without a reset, a cycle later |
| With the TX word clock stopped, a retraining passed CLOCKS and failed in OFFSET with the receive-clock cause | after its time-out tx_half read the request still held high as the first symbol of a new command and acknowledged it, so rx_half took the divider command as done | after a time-out tx_half refuses a request until it drops |
| MODAL trained codes 5 and 6 at tt with a 7 mV same-sign glitch, two codes from the front's least | the flip codes were whole trim codes, so deviations came in steps of 1.6 mV, and a tie of one whole code took in eleven codes | the tie was narrowed to less than a code, then replaced by the rule below |
| On the silicon front MODAL trained codes 7 and 10 at tt and ff, where the least lay at 10 and 12 | towards its least the worse level's crosstalk falls by 0.25 to 0.35 mV a code, a fifth of a trim code, so whole flip codes read alike over eight codes | the last search step's count interpolates the flip point to a quarter code, and a tie lies within a quarter code |
| The wide-eye case on the silicon front (8 mm, tt, seed 24) met errors at two codes of each in-phase scan, so it did not test a clean scan | the front's 2 ps rms of clock jitter widens the crossing beyond a code step | the case runs on the ideal front, whose scans held no error |

## 5. Runs

The figures below come from `signoff sim signoff/lenmodo.toml logic` in this clone, on the RTL and cases of the same commit, with the bench's four workers. The logic bench ran 14 cases with no failed check. The table gives the checks that bear on the rules above.

| Case | Front | Result |
|---|---|---|
| modal_training_finds_least_fext | silicon, seed 19 | trained 11, 10, 10, 10 at tt, 8 at ss and 12, 12, 11, 11 at ff, against the least at 10, 9 and 12 |
| modal_training_with_same_sign_glitch | silicon, seed 21, +7 mV | trained 7, 6 and 8 on every pair at tt, ss and ff, the least at each corner |
| modal_training_with_same_sign_glitch | silicon, seed 21, -7 mV | trained 7, 6, 6, 7 at tt against the least at 7 |
| transmit_word_clock_stopped | silicon, seed 22 | FAIL with the sideband cause in CLOCKS, both of tx_half's state machines idle; READY after the clock started, 15,992 user words, none wrong |
| ready_monitor_after_user_words | silicon, seed 23 | after 80 us of user words the status register reads READY, all eight lock bits set, and every error register 0 |
| reference_clocks_200_ppm_apart | silicon, seed 14 | 219,992 user words compared over the whole bus, none wrong |
| wide_eye_without_errors | ideal, no slicer noise, 8 mm, tt | both in-phase scans clean at clock shifts of +0.5 and -12 ps; the UI came from the quadrature edges (44 codes) and from the table (45), in-phase codes 14 and 15 at +7.8 and +6.4 ps from the eye centre |
| wire_stuck_low | silicon, seed 17 | a silent pair 1 failed in MODAL with the dead-wire cause and index 2 |
| every case | | no runt counted on the RX word clock |

With the planted fault tests/faults/training_most_hits.patch applied in a copy of the clone, the same bench counted 11 failed checks: every least-FEXT check (trained codes 29 to 31), two sampling-phase checks and both wide-eye scans. The reset bench (`signoff sim signoff/lenmodo.toml reset`) found none of the 20 outputs unknown after reset. The synth bench mapped tx_half to 3,646 cells and rx_half to 31,722, with no latch and no unmapped cell, against 3,381 and 24,521 before the change. tests/test_logic.py passed.

Not run: the flow bench on the new RTL (rx_half grew by 29 %), the lane and fext benches, which train on their own parameter files, and the doubly blind wide eye at ss or ff, where the table's 45 codes is not the UI.
