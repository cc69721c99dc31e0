# Logic bench front and clocks: design notes

## 1. Design

The logic bench closes the training loops of both halves around `lenmodo/front.py`, the analog front of the bus. The front keeps every wire's bits and gives each slicer sample as a sum of cursors, the link model's far-end pulses taken at that sample's instant, so the sampling code, the clock select, the modal code and the trim all act as they do on the lane. The bench calls it once every eight word-clock cycles, and the front's word boundary moves when the RX dividers restart or count a runt.

`Front(link)` alone is the ideal front, the one that the `train` case uses for the transistor benches. Every wire takes the pair's own pulses of the fitted linear driver, and with `pulses="switched"` its partner's cross pulse comes from one isolated bit of the switched driver. `Front(link, impairments=...)` and `Front(link, same_sign_glitch=...)` make the detailed front of section 3, which adds what the logic meets on silicon.

## 2. Clocks of the logic bench

Each die has its own reference clock, and the receiving die's word clock comes from the forwarded clock. The table below gives the clocks of `benches/logic/logic_bench.sv`.

| Clock | Rate | Source |
|---|---|---|
| tx_pll_clock | 250 MHz | the transmitting die's PLL, at the word rate |
| tx_reference_clock | 125 MHz | tx_pll_clock divided by two, so the TX FIFO never slips |
| tx_word_clock | 250 MHz | tx_pll_clock while the TX divider runs and the TX die's clock is on |
| rx_reference_clock | 125 MHz | its own source, `+ppm=N` makes it N ppm slow |
| forwarded_pll | 250 MHz | tx_pll_clock delayed by 0.9 ns plus 10 ps a step of the in-phase code |
| rx_word_clock | 250 MHz | forwarded_pll while the RX divider runs |

The RX word clock therefore runs at the transmitting die's rate, and with `+ppm=200` both the sideband and the RX word clock's crossings into the receiving die's reference clock cross clocks 200 ppm apart. Its phase follows the in-phase code. The 0.9 ns stands for the flight modulo the word period, and the delay stays under 2 ns, so that every deserializer word is played after the front has written its batch.

The bench signals that the cases use are listed below.

| Signal | Meaning |
|---|---|
| tx_word_clock_enabled | 1 by default; 0 stops the transmitting die's clock, so the TX word clock and the forwarded clock both stop |
| word_clocks_enabled | the older control, kept for the cases that still use it; 0 acts as tx_word_clock_enabled |
| runt_edges | count of in-phase code changes of more than one step while the RX dividers run |
| words_compared, word_errors | user words compared and wrong, counted wire by wire |

A runt counts when the in-phase code moves by more than one step while the RX divider's running flag is set, which is the divider's own view of its reset. A step made as the receiving die enters reset is left out, because its dividers restart after it. The bench prints each runt with both codes and rx_half's state and step. The testbench's word loop then moves the front's word boundary by two bits, one 1 GHz cycle, as a divider that counts the runt as an extra edge would, and the next divider restart places the boundary afresh.

The transmitting die sends one 16-bit LFSR word (x^16 + x^14 + x^13 + x^11 + 1) a reference cycle, and each wire carries it XORed with its own key (0x0777 times the wire's index). The check takes the next bus word from wire 0's previous word, so a wire one word late differs on that wire, and wire 0 one word late differs on the seven others. A check at time zero of every run holds the comparison to those counts and stops the simulator with a fatal error if they fail.

## 3. Detailed front

### 3.1 Unit driver

With `unit_driver` the partner's cross pulse and its same-sign pulse come from the link's switched driver, whose units each switch on their own edges. For each victim level the link solves the pair in periodic steady state with the victim held low or high and the partner held high for 32 UI and low for 32 UI. Half the difference of the responses to the rising and the falling edge is the step of the cross pulse, and their mean less the quiet level is the same-sign part. Both responses are cut one UI before the partner's next edge, which moves no crosstalk figure by more than 0.2 uV against a 64 UI hold (tt).

A wire's sample is then

v = base + own + (1 - l) (cross_low + glitch_low) + l (cross_high + glitch_high)

where own is the sum of the wire's own cursors, l is own over its DC step clipped to 0 to 1, the cross terms sum the partner's bits over their cursors, and the glitch terms sum |b[n] - b[n-1]| of the partner over the same-sign cursors. The own and cross cursors are scaled to the link's DC steps, so all four DC levels of each wire equal the link's DC solve. The pair is symmetric, so wire 0's responses serve both wires.

The recorded dies in tests/cases/dies carry no unit edges, so on them the units switch on mirrored ramps and the unit driver's same-sign part is that of the switched driver alone (+0.41 mV at code 0 with the victim low, -0.49 mV high, model at tt). A parameter file with measured unit edges brings its exchange glitch into the front without a change.

### 3.2 Same-sign glitch

`same_sign_glitch` (volts, either sign, up to 50 mV) adds a glitch of that peak on the quiet wire at every partner edge. Its shape is the model's: a link whose E1 and O1 units turn off 14 ps ahead of their turn-on is solved as in section 3.1, and its same-sign part less that of the link itself is scaled so that its peak at code 0 with the victim low is the value given. The quiet-high victim takes the same scale, and the glitch moves with the modal code, since O1's edges do.

### 3.3 Impairments

`Impairments.silicon(seed)` sets every impairment below, the offsets and skews drawn from the seed. The slicer offsets spread half as much as the offset bench's raw 21 mV rms, because the recorded links at opposite corners sit up to 42 trim codes from the reference and a 20 mV offset then leaves 8 codes of trim.

| Impairment | Value | How it enters |
|---|---|---|
| Clock jitter | 2.0 ps rms, the model budget's random jitter | one draw a sample, common to the bus, as the slope times the time error |
| Slicer offsets | 10 mV rms, drawn again beyond 20 mV | added to each slicer's threshold |
| Skew between wires | uniform within plus or minus 2.5 ps | a wire that arrives late is sampled earlier, to first order |
| Neighbouring pairs | the model's bus, 0.03 of L11 between adjacent wires of adjacent pairs | the fitted driver's pulses of both bits of each neighbouring pair, at that pair's modal code |
| Unit driver | section 3.1 | cross and same-sign pulses for the victim low and high |

The neighbouring pairs' pulses are the bus's even part plus its odd part moved by the aggressor pair's modal delay, and they match `bit_responses(code, on_bus=True)` within 20 uV. Pairs two apart are left out.

### 3.4 Crosstalk that MODAL measures

`fext_table(pair)` gives, for every modal code, each victim and each victim level, the larger deviation of the victim's two slicer samples from its quiet level while the partner toggles 1010. The samples are taken at the quadrature code nearest the crossing of a toggling wire, and the quiet level is the mean of the victim's levels with the partner low and high. Jitter, noise and the slicers' offsets are left out, and each wire's skew is kept. `least_fext_code(pair)` is the code with the least deviation over both victims and both levels, the lowest on a tie.

## 4. Figures

The table below compares the unit-driver front's `fext_table` with the link model's quiet-victim waveforms sampled at the same instants (victim 0, mV, the recorded dies, a working run of the front's figures).

| Corner, level | Code 0, front and model | Code 8 | Code 16 |
|---|---|---|---|
| tt, low | 5.858, 5.880 | 0.897, 0.874 | 7.656, 7.627 |
| tt, high | 6.015, 6.021 | 3.499, 3.485 | 1.697, 1.683 |
| ss, low | 4.906, 4.926 | 1.342, 1.369 | 7.273, 7.238 |
| ss, high | 4.854, 4.867 | 2.301, 2.315 | 0.515, 0.499 |
| ff, low | 6.073, 6.096 | 0.507, 0.527 | 6.970, 6.949 |
| ff, high | 6.170, 6.173 | 4.560, 4.562 | 2.206, 2.199 |

The least code of the worse level of each front is given below, with the crosstalk there against code 0 (the same run, silicon seed 21).

| Front | tt | ss | ff |
|---|---|---|---|
| Ideal, switched pulses | 7, 0.03 against 5.34 mV | 6, 0.23 against 4.29 mV | 8, 0.20 against 5.23 mV |
| Silicon | 10, 3.03 against 5.94 mV | 9, 1.95 against 4.79 mV | 12, 3.19 against 5.89 mV |
| Ideal with a -7 mV glitch | 7, 6.70 against 11.68 mV | 6, 6.66 against 10.27 mV | 8, 6.18 against 10.65 mV |
| Silicon with a -7 mV glitch | 7, 6.82 against 11.15 mV | 6, 6.37 against 9.56 mV | 8, 5.92 against 9.60 mV |

The glitch of -7 mV read -6.88 mV after both the rising and the falling partner edge at code 0, sampled every in-phase code (about 9 ps), with nothing above 1 uV of the other sign, and -6.40 mV at code 16, where it sits 11 ps later (tt).

Building a front took 2.3 to 2.5 s of CPU ideal, 2.6 to 3.0 s silicon and 4.4 to 6.5 s with the glitch (tt, ss and ff, the same run). A batch of eight words took 206 us on the ideal front, 483 us on the silicon front and 552 us with the glitch as well (tt, 300 batches, a working run). The bring-up at each corner took 52 s on the silicon front against 39 s on the ideal front (the cases below).

## 5. Runs of the logic bench

The cases below ran on the logic bench with its new clocks and the RTL of the same commit, two simulators at a time. The silicon cases were scratch cases in a working folder that call `silicon_front` and the case helpers; the project's cases use the ideal front.

| Case | Front | Result |
|---|---|---|
| bring_up_at_each_corner | ideal | 11 of 11 checks, in-phase codes 14, 25, 37 at 3.4, -3.3, -2.3 ps from the eye centre |
| reference_clocks_200_ppm_apart | ideal | 5 of 5 checks, 219,992 user words compared, none wrong |
| late_partner_reset_and_restart | ideal | 10 of 10 checks |
| four_restarts | ideal | 12 of 12 checks |
| bring-up at tt, ss and ff (scratch) | silicon, seed 21 | READY at each corner, 15,992 user words each, none wrong; same in-phase codes |
| bring-up at 200 ppm (scratch) | silicon, seed 22 | READY, 219,992 user words, none wrong |
| TX die's clock never starts (scratch) | ideal | no TX or RX word-clock edge in 200 us with tx_word_clock_enabled at 0, both references running; READY after the clock starts and a restart by register |
| MODAL with a -7 mV glitch (scratch) | ideal with glitch | trained within one code of the least at tt (8 against 7) and ff (9 against 8), two codes off at ss (7 and 8 against 6) |

On the silicon front the present MODAL trained codes 7 to 9 at tt, 6 and 7 at ss and 9 and 10 at ff, where the least crosstalk of the worse level lies at 10, 9 and 12, because it counts only the victim held low. The present RTL makes three or four runts a training, 9 in bring_up_at_each_corner and 19 in four_restarts: the PHASE sweep's end (code 63 to the centre), the PHASE repeat's start (the centre to code 0) and the reset of the in-phase code on a restart by register, each with the RX dividers running. Each moved the word boundary, and the divider restart that followed placed it again, so no user word was lost.

The tests in tests/test_front.py hold the jitter's rms in time within 6 % (3 ps over 2048 samples), the skew of one wire against the same wire sampled earlier, the silicon draws against their limits, every recorded link's flip codes 8 codes inside the trim with offsets at 20 mV, the unit-driver front's levels and crosstalk against the model within 0.1 mV, the glitch's peak and sign on both partner edges for -7 and +4 mV, its move with the modal code, the neighbouring pair against the bus's pulses, and the garbled impairments.

Not run: the other cases with the silicon front, any case at an ss or ff corner with 200 ppm, and a parameter file with measured unit edges, which the recorded dies do not hold.

## 6. Failures met and their fixes

| Failure | Cause | Fix |
|---|---|---|
| Every PHASE scan found no eye at any corner | with 2.6 ns of flight the last deserializer word of a batch was played after the front had written the next batch | the forwarded clock's delay is kept under 2 ns, the flight taken modulo the word period |
| The unit driver's cross pulses summed to zero | with a 32 UI hold the 64 UI window held both partner edges | each response is cut one UI before the next edge |
