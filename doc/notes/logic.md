# Logic notes

## 1. Design

The logic is split between the dies. tx_half runs on the transmitting die's 125 MHz reference clock and owns the TX dividers' reset, the pattern of every wire and the modal code of every pair. rx_half runs on the receiving die's reference clock and owns the RX dividers' reset, the trim codes, both rx_clock_delay codes, the clock selects, the checkers and the RX gearbox. rx_half leads the training and commands tx_half over the sideband.

The sideband has three wires from rx_half to tx_half (request and two data bits) and two back (ready and acknowledge). A command is one byte, opcode in bits 7 to 5, sent as four two-bit symbols, each with its own four-phase handshake. Each end samples the other's wires through two flops. rx_half holds the data two cycles ahead of the request. A break (request low, data 11 for 16 cycles) restarts the symbol count in tx_half and returns both of its state machines to idle, and rx_half sends one before the LINK handshake, so a command cut short by a restart never shifts the next one. tx_half acknowledges a pattern command only once the word-clock domain has taken it, so rx_half can measure as soon as the acknowledge arrives.

Every wait of tx_half ends after 512 reference cycles (TRANSMIT_TIMEOUT), half of rx_half's acknowledge time-out. A command that the TX word clock never takes is given up unacknowledged, its crossing is cancelled, and rx_half then fails with the sideband cause. After a time-out tx_half refuses a request that is still high until it drops, so the request of the command it gave up is never read as the first symbol of the next.

Measurements are made in the RX word-clock domain by rx_meter. A request (window length and a clear flag) crosses from the reference clock by a four-phase handshake, the meter counts each slicer's ones over the window, and the counts and the eight saturating PRBS7 error counters return by a second handshake. The checkers run on the 8-bit deserializer words at 250 MHz, so PHASE counts 128 word-clock cycles (64 user words) a code.

The checkers count and lock only while a PRBS pattern is commanded. rx_half clears its checking flag before it sends any other pattern and sets it once a PRBS command is acknowledged, and the flag reaches the word-clock domain through two flops. With the flag low no error is counted and each checker's lock holds, and when it rises every lock is earned again. In READY, where the wires carry user words, the error registers therefore read zero and the lock bits hold, which is what a host reads. The error registers are cleared on entry to READY.

## 2. Rules beyond the training table

The training follows the plan's table of states. These rules were added or made exact while it was built:

- Both receive clocks come from the restored forwarded clock through rx_clock_delay blocks with one table, so a code puts the in-phase and the quadrature clock at the same instant. Observing data through one table, the receiving die sees only the data crossings that fall inside the scan, which spans about 1.4 UI of codes at tt, 1.8 at ss and 1.1 at ff, and knows the UI in codes only where two crossings of one kind fall inside it.
- PHASE takes the UI in codes from the shortest distance, at least 16 codes (UI_CODES_MIN), between two error edges of one kind in the in-phase scan. Where the scan holds one error region, no other crossing lies in the scan, so the region's copies a UI earlier and later fall beyond both ends. The UI in codes then exceeds the distance from the region to either end, so it is at least 64 less the first error code and at least the last error code plus one. Where the errors touch both ends, the same holds for 64 less the first clean code and the last clean code plus one. PHASE takes the larger of this bound and the typical table's 45 codes (UI_CODES_TABLE, rx_clock_delay at tt, 500 ps at 11.1 ps a code). A scan without error takes the table's 45 codes.
- Where the scan holds a clean run between two error regions at least a quarter of a UI long, the in-phase code is the centre of the longest such run, as it stands, since it carries no error of the UI in codes. Otherwise the error-free codes are folded onto one UI (a code passes only if every code equal to it modulo the UI passes), and the centre of the longest circular run is kept, as a code below the UI in codes. An even run's centre is the later of its two middle codes in both cases.
- A scan without error (the 8 mm eye at tt is about 0.98 UI wide, so its crossing can fall between two codes) shows no eye centre, and PHASE keeps the middle of the folded UI for CROSSING to start from. PHASE's repeat keeps the UI of the first scan when its own scan gives none, since the UI belongs to the delay line and not to the modal codes. When the repeat's scan holds no error, the in-phase code is the crossing code moved by half the UI in codes, upwards where that stays within the range and downwards otherwise.
- CROSSING runs the four pairs at once, each wire of a pair in turn. Its search starts at the PHASE code, the eye centre, where the toggling wire's reading is steady, and steps the quadrature code upwards until the reading changes, at the crossing about half a UI later. The plan's table of states starts the search half a UI from the PHASE code, which held only while the quadrature clock sampled half a UI after the in-phase clock of the same code. A wire whose reading has not changed by code 63 is searched downwards from the PHASE code, for the crossing half a UI earlier, so the search never wraps and its codes do not depend on the UI in codes. Of the two codes either side of the change, the wire's code is the one whose count of ones lies nearer half the window, since the first changed code alone sits up to a code beyond the crossing in the direction of the search. The wires' codes are averaged modulo the UI in codes. Where some wires were found upwards and others downwards, the latter are moved up by the UI first, and a mean above 63 is moved down by it.

- OFFSET fails with the dead-wire cause where a slicer's two searches lie fewer than 8 codes apart (a wire without swing), and with the trim-range cause where a search ends at code -63 or below, or 63 or above.
- An in-phase code change of more than one step is made with the RX dividers held: the divider reset rises, the code moves three reference cycles later (MOVE_HOLD) and the dividers restart after 16. This covers the end of each PHASE scan, the start of PHASE's repeat (from the trained code to code 0) and RESET. The in-phase code reaches its port through one more flop without a reset, so a die reset holds the dividers a cycle before the code returns to zero. Every scan step moves the code by one. The quadrature code does not clock a divider, and a modal code delays data only, so neither needs the dividers held.
- CLOCKS sets every modal code to zero over the sideband before the dividers restart, so a restart trains from the state of power-up.

With one error region the UI in codes is a bound or the table's value, not a measurement, and the in-phase code lands half the UI's error from the eye centre, towards the region's crossing where the UI taken is short and away from it where it is long. At ff the recorded die's delay table (tests/cases/dies, link model) steps 9.0 ps a code, so a UI is 55.5 codes, and a lone region lies between codes 8 and 55. The table below gives, for errors from code a to code b, where the in-phase instant lands before the centre is rounded to a code, which adds up to 9 ps. The figures follow from the table's step and the rule above.

| Errors of the lone region | Bound, codes | UI taken, codes | In-phase instant from the eye centre, ps |
|---|---|---|---|
| a = 8, or b = 55                  | 56         | 56 | 2 |
| a = 12, or b = 51                 | 52         | 52 | 16 |
| a = 16, or b = 47                 | 48         | 48 | 34 |
| a of 19 or more and b of 44 or less | 45 or less | 45 | 47 |

At ss the table steps 14.2 ps a code, a UI is 35.3 codes, and the scan holds one region only where the crossing lies between codes 27.7 and 35.3, less the region's width, which is at most a fifth of the clock phases. The table's 45 codes then exceed the UI, and the in-phase instant lands about 69 ps from the eye centre, away from the crossing. At tt the table's 45 codes lie within a code of the UI. Two regions give the UI within the rounding of their edges and the eye centre as it stands, at every corner.

A quadrature delay in series after the in-phase one was worked out and not built. The quadrature instant is then the in-phase instant plus the second delay's insertion and its code part. A scan of the in-phase code followed by a scan of the quadrature code at in-phase code 63 therefore sweeps the quadrature instant over twice the range, 2.81 UI at tt, 3.57 at ss and 2.27 at ff, and two crossings of each kind lie in it at every crossing phase. Half the wires can sample on the quadrature clock during the in-phase scan, so only the second scan adds time, and it is needed only where the in-phase scan lacks two edges of one kind. The UI is then counted in codes of one line, on the assumption that both lines share one table.

The figures below follow from the recorded dies' delay tables (tests/cases/dies, link model) for error regions 20 to 100 ps wide and every crossing phase in steps of 1 ps, with PHASE's fold and run rules as they stand. The in-phase instant is that of the code kept, and the limit is the largest step plus 15 ps. Taken as the shortest distance between two edges of one kind, as PHASE takes it now, the swept UI came to 43 to 46 codes at tt, and a lone region then landed up to 29.0 ps from the eye centre, beyond the limit. The rule in the table takes, for each kind, the distance from its first edge to its last divided by the UIs between them, and averages both kinds.

| Corner | Sweep, UI | UI from the sweep, codes | Scans needing the sweep | Worst in-phase instant, present rule, ps | Worst in-phase instant, sweep, ps | Limit, ps |
|---|---|---|---|---|---|---|
| tt | 2.81 | 45 to 46 | 40 to 56 % | 19.0 | 19.0 | 27.4 |
| ss | 3.57 | 35 to 36 | 2 to 18 %  | 73.4 | 16.7 | 30.2 |
| ff | 2.27 | 55 to 56 | 73 to 83 % | 62.0 | 17.0 | 24.9 |

On the link model with the transmitting die at ss and the receiving die at ff, the present rule gave a UI of 49 codes and code 22, 29.2 ps from the eye centre, for a 40 ps region (the logic bench's run gave 48 codes and 30.2 ps). The sweep gave 55 codes and code 19, 0.8 ps from it, for every region width. The other way round both gave code 37, 0.4 ps early. One table's nonlinearity alone spreads the codes of a UI over 43.7 to 45.4 at tt, 34.3 to 36.2 at ss and 55.2 to 55.7 at ff, which bounds the error of any single UI in codes, and a step mismatch between the two lines adds its share over the second line's codes, about 0.9 codes at tt for 2 %. The second scan costs 64 codes at PHASE's rate, about 26,000 word cycles (the `train` case's PHASE took 26,536), a quarter of the training to READY.

With the delays in series the crossing code no longer depends on the in-phase code. It is the quadrature code whose delay plus the second delay's insertion lies half a UI from a multiple of the UI, code 38 at tt, 10 or 45 at ss and 12 at ff, from the insertions of Forwarded clock path: design notes, section 5.6. The change was not built, because the link model needs that insertion for each receiving die, and the recorded dies hold no such figure. It needs a receiving-die figure of its own, the receive_path deck's measurement of it and recorded dies written again by a whole run.

## 3. MODAL

MODAL measures the quiet victim's crosstalk with the trim DAC as an ADC. It runs pairs 0 and 2 together, then pairs 1 and 3, with every other wire low, so that no victim hears a neighbouring pair's aggressor. Within a group each wire of a pair is the victim in turn, first held low and then held high, and the eight settings of group, victim and level run in that order. The even and odd pattern commands carry the group in argument bits 4 and 3, so tx_half sets the pattern of the group's pairs alone. Every sample is taken on the quadrature clock at the crossing code.

For each setting the sequencer first finds the victim's quiet level. Each of its two slicers is searched for its flip point, the trim at which half the samples read one, with the partner held low and then held high, over 16 codes from 8 below the code that OFFSET found at that level. The quiet level is the mean of the two flip points. The partner then toggles 1010, and for each of the 32 modal codes each slicer's flip point is searched again. At code 0 the search covers 32 codes from 16 below the quiet level. At every later code it covers four codes, from two below the previous code's flip code to one above, which follows a change of one code up or two down between modal codes where the crosstalk moves by about half a code. One slicer samples the partner's rising crossings and the other its falling crossings, so a same-sign glitch, which moves both samples the same way, shows as a deviation on both and is counted.

Each search is a successive approximation, and its last step, which lies within a code of the flip, also gives the flip point between codes. The slicer noise of about 1 mV rms spreads the count of ones over about 1.6 codes, so near the middle each code is worth about 40 of the 64 samples, and the count's excess over 32 times 13/128 (QUARTER_WEIGHT, QUARTER_SHIFT) is added in quarter codes, up to three either way. A slicer's deviation is the distance of its flip point from its quiet level, in eighths of a trim code. A code's deviation is the largest of the deviations of both victims, both levels and both slicers of the pair.

Each code's deviation is then summed with its two neighbours' with weights 1, 2 and 1, the end codes repeated past the ends, and the code kept for each pair is the code of the least sum. Where several codes share the least sum (TIE_DEVIATION is zero), the centre of the longest run of them is kept, the later of two middle codes. The sums are formed as the deviations are read, one code a cycle, from two registers holding the two codes before. An aggressor whose victim shows a deviation of at most two trim codes (DEAD_DEVIATION) at every code and level is dead, and MODAL fails with the dead-wire cause and the aggressor's wire as its index.

A search step waits 16 reference cycles after a sideband command and 4 after a trim step alone (MODAL_SETTLE), and counts 64 samples a slicer (MODAL_WINDOW, 16 word cycles). The deviations take 1,024 flops against the 1,536 of the former hit counters, and the sums add 16.

### 3.1 Resolution of the kept code

Towards its least the worse level's deviation falls by only 0.25 to 0.35 mV a code, about a fifth of a trim code, and on the far side it rises about twice as fast. The former rule read 32 samples a step and kept the centre of the longest run of codes within a quarter code of the least deviation, the lower of two middles. Noise of about 0.14 code rms on each flip point, the largest of eight taken at each code, let that run reach two codes or more down the shallow side, and a run of two took its lower code. At ss the front's crosstalk on pair 2 is 2.25 mV at code 8, 2.03 mV at code 9 and 2.82 mV at code 10, so code 8 was kept in most runs and code 7 in some.

The sums take the noise of each code down to about 0.6 of a single reading at no cost in time, the 64 samples take it down by a further 0.7, and the later middle of a tie removes the pull down the shallow side. The table below compares the rules on the same front, on a working-folder copy of modal_training_finds_least_fext at ss (logic bench, Icarus, RTL on the silicon front of tests/cases/dies, seeds 19 and 31 to 37, each pair counted), and on the model's MODAL (Link.train, seeds 1 to 20 on each parameter file).

| Rule | Logic bench at ss, pairs kept 2 or more codes from the least | Link.train on tests/cases/dies tt, ss, ff | Link.train on model_ci tt, ss, ff | Link.train on model_tt_synthetic |
|---|---|---|---|---|
| 32 samples, quarter-code tie, lower middle | 1 of 32 (code 7 against 9) | 2, 2, 5 of 20 | 5, 8, 2 of 20 | 6 of 20 |
| 32 samples, sums, lower middle           | 0 of 32                    | not run        | not run        | not run |
| 64 samples, sums, later middle           | 0 of 32                    | 0, 0, 0 of 20  | 1, 2, 0 of 20  | 0 of 20 |

On the logic bench the former rule kept code 8 on 20 of the 32 pairs and code 9 on 11, the sums at 32 samples code 8 on 14 and code 9 on 18, and the present rule code 8 on 11 and code 9 on 21.

A larger window alone did not help. The search and pick of Link.train, run in a working-folder script with the window and rule changed, kept a code two or more from the least of the characterised ss corner (model_ci_ss, whose least is flatter still) in 83 of 200 seeds with 32 samples and the former rule, 93 with 64 samples and 123 with 128, since less noise leaves the kept code to the tie's pull down the shallow side. With the sums it kept 57 at 32 samples, 34 at 64 and 29 at 128, and 20 at 64 samples with the later middle. Reading only each search's last step over 128 samples kept 52, since a wrong decision of an earlier step leaves the last count outside its linear part. On the recorded dies' waveforms over 300 seeds, 32 samples with the former rule kept 9, 12 and 50 such codes at tt, ss and ff, 32 samples with the sums 3, 2 and 4, and 64 samples with the sums 2, 2 and 3.

The `train` case (ideal front, tests/cases/dies/tt.json, 30 mm, seed 1) reached each state at the word cycle below on the logic bench (Icarus, RTL at zero delay on the link model). The first column is the training before MODAL's searches (the former hit counters), as recorded when they were replaced. The other two come from a working-folder copy of the case that notes the cycle at which rx_half enters each state, on the RTL before the sums and 64 samples (32 samples a step, PHASE as it stands) and on this commit.

| State | Hit counters | 32 samples, quarter-code tie | 64 samples, sums |
|---|---|---|---|
| RESET to OFFSET                | 1,792  | 1,904  | 1,904  |
| PHASE                          | 26,416 | 11,992 | 11,992 |
| CROSSING                       | 3,456  | 3,592  | 3,592  |
| MODAL                          | 15,016 | 58,016 | 62,832 |
| PRBS, PHASE's repeat, ALIGN    | 27,576 | 13,368 | 13,368 |
| To READY                       | 74,256 | 88,872 | 93,688 |

The 64 samples add 8 word cycles to each of MODAL's 600 search steps, 4,800 in all, and the sums one reference cycle to each of the two passes over a pair's codes. The whole training takes 1.26 times the length it had with the hit counters, against 1.20 with 32 samples.

## 4. Failures met and their fixes

The failures below were met in runs of the logic bench, its train case and the synth bench in a working folder while the logic was built, on the link model of the recorded tt, ss and ff block runs (tests/cases/dies). The times and cell counts are from those runs.

| Failure | Cause | Fix |
|---|---|---|
| At tt every wire's crossing was found at the wrap (k = 8 of 44), and MODAL then failed for a dead aggressor | a 1010 toggle is two UI long, so the one-UI jump at the wrap inverts the reading of one slicer | the reading was inverted past the wrap, and the search has since stopped wrapping (section 2) |
| After a PHASE repeat that needed the quadrature scan, the trained quadrature code was left at 63 | the scan wrote the quadrature code | the crossing code was put back when the scan ended, and PHASE has since stopped scanning the quadrature code |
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
| With both receive clocks through one delay table, PHASE ended in FAIL with the no-eye cause at tt on the recorded dies | where the in-phase scan held one error region, PHASE scanned the quadrature code and took an in-phase and a quadrature edge of one kind to lie half a UI apart, the wide-eye rule moved the quadrature map's centre by half a UI, and CROSSING started half a UI from the PHASE code, all of which held only while the quadrature clock sampled half a UI later | PHASE scans the in-phase code alone and takes the UI of a lone region from the bound and the table, and CROSSING starts at the PHASE code (section 2) |
| CROSSING trained code 8 at ff, where the crossing lies 1.6 ps before code 9 | the search ran downwards there, and the first code whose reading changed lies beyond the crossing in the direction of the search | the code either side of the change whose count lies nearer half the window is kept |
| The bring-up with the transmitting die at ss and the receiving die at ff sampled 30.2 ps from the eye centre, beyond the check's 24.9 ps | the receiving die's scan held one error region, ending at code 47, so the UI taken was the bound of 48 codes where the table gives 55.5 | none, since with one crossing in the scan the UI in codes cannot be observed, so the check's miss stands. A quadrature delay in series would observe it and put this case 0.8 ps from the eye centre on the link model (section 2) |

## 5. Runs

The figures below come from the logic bench's own command, `python3 -m lenmodo.logicbench --workers 2`, in this clone, on the RTL and cases of the same commit (Icarus, RTL at zero delay on the link model of tests/cases/dies). The bench ran 14 cases, and 2 of their 112 checks failed, as listed below. The table gives the checks that bear on the rules above.

| Case | Front | Result |
|---|---|---|
| bring_up_at_each_corner | silicon, seed 11 | no result (failed check): the case's training trace reads a PHASE signal, quadrature_scan, that rx_half no longer has, and the case stops at its first scan. The same case stops the same way on the RTL and cases before the change of MODAL |
| dies_at_opposite_corners | silicon, seed 12 | transmitting die ss, receiving die ff: UI 48 codes, in-phase code 22 at +29.2 ps, beyond the check's 24.9 ps (failed check); quadrature code 45 at -3.8 ps from the crossing. The other way round: in-phase code 37 at -0.4 ps, quadrature code 54 at +3.5 ps |
| eye_at_the_ends_of_the_range | silicon, seed 13 | eye centre moved to code 2: in-phase code 3 at +10.3 ps, quadrature code 25 at +5.1 ps; moved to code 61: in-phase code 16 at -11.8 ps, quadrature code 39 at +6.1 ps |
| modal_training_finds_least_fext | silicon, seed 19 | trained 11, 11, 10, 11 at tt, 9, 8, 8, 9 at ss and 12, 11, 12, 11 at ff, against the least at 10, 9 and 12 |
| modal_training_with_same_sign_glitch | silicon, seed 21, +7 mV | trained 7, 7, 8, 7 at tt, 6 on every pair at ss and 9 on every pair at ff, against the least at 7, 6 and 8 |
| modal_training_with_same_sign_glitch | silicon, seed 21, -7 mV | trained 7 on every pair at tt against the least at 7 |
| transmit_word_clock_stopped | silicon, seed 22 | FAIL with the sideband cause in CLOCKS, both of tx_half's state machines idle; READY after the clock started, 15,992 user words, none wrong |
| ready_monitor_after_user_words | silicon, seed 23 | after 80 us of user words the status register reads READY, all eight lock bits set, and every error register 0 |
| reference_clocks_200_ppm_apart | silicon, seed 14 | 219,992 user words compared over the whole bus, none wrong |
| wide_eye_without_errors | ideal, no slicer noise, 8 mm, tt | both in-phase scans clean at clock shifts of +0.5 and -12 ps; UI 45 codes from the table, crossing codes 36 and 37, in-phase codes 58 and 59 at +7.0 and +5.9 ps from the eye centre |
| wire_stuck_low | silicon, seed 17 | a silent pair 1 failed in MODAL with the dead-wire cause and index 2 |
| every case that ran | | no runt counted on the RX word clock |

The miss at ss that modal_training_finds_least_fext showed before (code 7 on pair 2 against the least at 9) came from the former rule of MODAL, as section 3.1 gives, and the case now passes at every corner with its seed and check unchanged.

The `train` case (ideal front, seed 1, 30 mm), run through the bench's training entry (`lenmodo.logicbench.train`) on each recorded die, reached READY at every corner with the codes below. The quadrature code less the in-phase code is taken in UI from the die's delay table.

| Corner | In-phase code | Sampling from the eye centre, ps | Quadrature code | Quadrature from the crossing, ps | Quadrature less in-phase, UI | UI, codes | Modal codes | Least FEXT |
|---|---|---|---|---|---|---|---|---|
| tt | 14 | +2.1 | 36 | +6.4 | 0.496 | 45 | 7 on every pair | 7 |
| ss | 25 | -4.7 | 42 | -2.0 | 0.492 | 35 | 7, 7, 6, 6      | 6 |
| ff | 37 | -3.2 | 9  | +1.6 | 0.497 | 55 | 8 on every pair | 8 |

With the planted fault tests/faults/training_most_hits.patch applied in a fresh clone, the same bench counted 11 failed checks: every least-FEXT check of both MODAL cases (trained code 31 on every pair), both wide-eye scans (errors at 3 codes of each repeat scan), and the two that fail without the fault, the sampling phase with the dies at opposite corners (+48.3 ps with it) and bring_up_at_each_corner's missing result. The patch was rebased on the sums, where it takes the most sum in place of the least. The reset bench (`signoff sim signoff/lenmodo.toml reset`) found none of the 20 outputs unknown after reset. The synth bench (`signoff sim signoff/lenmodo.toml synth`) mapped tx_half to 3,646 cells and rx_half to 32,979, with no latch and no unmapped cell, against 32,480 for rx_half on the RTL before the sums and 64 samples. tests/test_logic.py and tests/test_model.py passed.

Not run on this commit: the flow bench, the lane and fext benches, which train on their own parameter files, and the bench's run through signoff with four workers. The training trace of bring_up_at_each_corner, whose reading of MODAL's kept code follows the sums, was not exercised, since that case stops before MODAL.
