# Encoded driver

## 1. Design

The encoded driver of one wire (`tx_driver`) has four NMOS pull-up sub-drivers from the 0.4 V rail to the pad, each switched by its own predriver. E0 follows a, E1 follows b, O0 follows a and O1 follows bb, and the two odd predrivers carry the modal delay. The partner wire uses the same subcircuit with a and b exchanged, so a wire has one unit on for a zero and three for a one.

All four predrivers are the same circuit of four inverters, so code zero is zero modal delay by construction. A bank of 31 transmission-gate units hangs on the second stage, 1, 2, 4, 8 and 16 units for code0 to code4. A unit that is on adds its channel and far diffusion to the node, about 1.3 fF and 1.1 ps at tt. The even banks are the same devices held off. The complement path to O1 starts at the bb input and has no inverter of its own. Copies of the input stage give each of a, ab, b and bb two stage inputs.

The sub-drivers are built from 1.24 um fingers. The even units have 12 fingers (about 70 ohm on at tt) and the odd units 14, a ratio of 7/6 chosen from a sweep of finger counts so that a wire's level holds when its partner's bit flips. Each even gate also drives two gate-only fingers, so every predriver sees the same load.

The device sizes are given below (width of one finger times the number of fingers, um, all at l = 0.15 um).

| Stage | NMOS | PMOS | Purpose |
|---|---|---|---|
| 1 | 1.0 x 1 | 2.4 x 1 | input stage, 8.5 fF a pin |
| 2 | 1.0 x 3 | 2.4 x 3 | bank driver |
| 3 | 2.0 x 1 | 2.4 x 2 | restores the edge after the bank |
| 4 | 1.0 x 2 | 1.9 x 4 | gate driver, weak pull-down (section 4.5) |
| Bank unit | 0.42 x 1 | 0.42 x 1 | transmission gate, own diffusions |
| Code buffers, bit i | 0.42 x 2^i | 0.84 x 2^i | two inverters, one finger for each unit of a bank |
| Sub-driver, even | 1.24 x 12, plus 2 gate-only | | 7/6 ratio to the odd unit |
| Sub-driver, odd | 1.24 x 14 | | |

## 2. Figures

The figures below come from the driver bench (benches/driver.sp, `signoff sim` at each corner) on the schematic, with the block's wire estimates, before the block was drawn (the drawn driver's figures are in the layout notes and the datasheet, section 6), with the 30 mm pair ladder, pads and pi terminations at both ends, and the 0.4 V rail through 0.5 nH and 0.1 ohm with one decoupling block per wire.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| modal_range_ps | 41.63 | 50.08 | 34.81 | at least 20 |
| modal_step_ps | 2.01 | 2.45 | 1.88 | at most 3 |
| modal_step_min_ps | 0.98 | 1.24 | 0.79 | at least 0 |
| code0_delay_ps | 6.99 | 8.19 | 4.94 | |
| level_low_mv | 173.5 | 140.7 | 196.6 | |
| level_high_mv | 265.8 | 227.3 | 293.2 | |
| static_crosstalk_mv | 2.47 | 3.01 | 2.47 | at most 5 |
| Mean rail current per wire, four states, mA | 4.41 | 3.26 | 5.58 | |

The range is the smallest of the four edges that the bench measures, and the steps are the worst over all four. The largest step is the first or second one of a falling edge at every corner (code 0 to 1 at tt, 1 to 2 at ss, 2 to 3 at ff), and the smallest lies at code 16 or above. The bench costs 38 s of ngspice CPU at tt, against 24.5 s for the gate-crossing bench it replaced, both run outside signoff on the same corner header.

Further figures from design decks run in a working folder are given below. They were taken before the predriver wire estimates (1 to 6 fF a node, equal on all four predrivers) were added, and they are not printed by the driver bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| Input capacitance of a, ab, b and bb (charge of one edge over vdd) | 8.45 fF each | | |
| Skew between the a and ab nets from equal sources | 0.2 ps | | |
| Predriver energy, PRBS7 at code 12, pJ/bit of one wire | 0.36 | 0.34 | 0.40 |
| Rail energy, same run, pJ/bit of one wire | 0.90 | 0.63 | 1.19 |
| Turn-off against turn-on current at half, code zero | 1.1 ps | 0.6 ps | 1.7 ps |

## 3. Modal delay

### 3.1 Measurement

The modal delay of an edge is taken at the near-end pads, where the modes are launched into the line. The odd-mode voltage (w0n - w1n) and the even-mode voltage ((w0n + w1n) / 2) are each timed at their own mid-crossing, halfway between their values at the edge's source step and 350 ps later, and the delay is the odd crossing less the even one. Four edges are taken in one transient at every code: a rising and falling with b low, then b rising and falling with a low. Each mode must move by at least 10 mV, and a level or crossing that is not found stops the bench with an error.

The delay per code below is the mean of the four edges less the mean at code zero (driver bench, tt, schematic).

| Code | 0 | 1 | 2 | 4 | 8 | 12 | 16 | 20 | 24 | 28 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Delay, ps | 0.00 | 1.92 | 3.75 | 7.30 | 13.89 | 19.91 | 25.37 | 30.26 | 34.86 | 39.33 | 42.57 |

The steps are larger at low codes (1.9 ps) than at high codes (1.1 ps). At the pads the odd-mode edge of a delayed code is no longer the shape of the even one, because the partner wire briefly has one unit too many or too few, so the mid-crossing moves faster than the predriver delay (about 1.1 ps a unit at tt).

The lane and the model take the delay per code from a shorter run in lenmodo/characterise.py (modal_deck): the same pair of drivers and four edges, with a second pi termination in place of the line and the rail fed directly. Run outside signoff on the corner headers that signoff wrote, it gave the figures below (schematic). The driver edge is the mean 10-90 % time of wire 0's output current on the rising and falling steps of a at code zero, where two of its units switch together.

| Figure | tt | ss | ff |
|---|---|---|---|
| Delay at code 31 less code 0, mean of four edges, ps | 42.88 | 53.60 | 35.53 |
| Mean at code zero before subtraction, ps | +1.36 | +1.11 | +1.42 |
| Driver output current 10-90 %, rising and falling step, ps | 38.3 and 28.0 | 49.0 and 37.1 | 32.0 and 24.1 |

### 3.2 Code-zero readings

All four predrivers are the same circuit, but at the pads code zero does not read zero. The readings below come from the driver bench (schematic).

| Edge | tt | ss | ff |
|---|---|---|---|
| a rising, b low, ps | -2.10 | -3.04 | +0.23 |
| a falling, b low, ps | +6.81 | +6.82 | +4.76 |
| b rising, a low, ps | -3.74 | -6.44 | -1.09 |
| b falling, a low, ps | +6.99 | +8.19 | +4.94 |

While the partner wire's level stays still, the odd and even modes are both copies of the moving wire and cross together. On every edge of its neighbour the partner wire exchanges one unit for another (E1 and O1 when a moves), and the sum of the rising and the falling sub-driver current sags while they cross, so the partner's level dips on both kinds of edge. The dip pulls the odd mode ahead on rising edges and behind on falling ones, and moves the even mode the other way, so the readings have opposite signs on the two kinds of edge. The mean of the four edges at code zero is +2.0 ps at tt. The lane's deck, which has no line, reads the a and b edges alike within 0.2 ps, while the driver bench reads them up to 3.4 ps apart (ss), so the line's slow settling after the previous edge or the shared rail moves the b edges there. The predriver gates, paired by direction (O1's falling gate against E1's falling gate on the opposite edge of a, each from its own source step), read 0.27 ps at code zero at tt (design deck in a working folder).

### 3.3 Rising and falling edges at the far end

The partner wire goes through zero units on for the length of the modal delay after a falling edge of its neighbour, and through two units after a rising edge. The compressed levels make the first excursion about twice the second (48 mV against 24 mV at code 15 at the near end, tt), so the delay does not act alike on the two kinds of edge. A design deck in a working folder (the driver bench with b held low and a stepped up and down once, far end of the quiet wire, tt, schematic) gave the peaks below, each including the 1.1 mV static level step.

| Code | 0 | 4 | 8 | 11 | 12 | 15 |
|---|---|---|---|---|---|---|
| Rising aggressor, mV | -8.0 | -5.2 | -3.9 | -3.1 | +3.1 | +4.2 |
| Falling aggressor, mV | -4.7 | -6.0 | -7.2 | -8.5 | -9.2 | -11.7 |

The rising edges null near code 11.5, and the falling edges grow from code zero, so no single code brings both well below their code-zero peak. The fext bench and the model judge this. Most of what no code removes comes from the quiet wire's own exchange of sub-drivers (section 4.10).

## 4. Design failures

### 4.1 Multi-finger devices outside their bin

A 6 um PMOS written with nf=3 drew about an eighth of the current of three 2 um devices, and a 6 um NMOS with nf=4 stopped ngspice with a negative mobility. The even predriver with such a last stage rose 130 ps late, which showed as a modal delay of -130 ps at code zero. The model's width bin does not follow the finger width for every nf, so some geometries evaluate far outside their bin. Every multi-finger device is now written as m parallel single fingers with shared diffusion areas per finger, and each geometry was checked against a 1 um device scaled by width at all three corners.

### 4.2 Code-line bounce bent the code 15 to 16 step

With one minimum inverter per code bit, the step from code 15 to 16 was -1.1 ps on the falling edge at tt, so the code was not monotonic. Each edge of the bank node kicks the switch gates through their overlap, and the 16-unit bit moved its gate lines 16 times as far as the 1-unit bit with the same buffer. The code buffers now carry one finger for each unit of a bank, which makes the bounce per unit equal for every bit.

### 4.3 Scaled odd predrivers left a delay at code zero

The first odd predrivers were copies of the even ones scaled by the odd/even ratio of 1.18 to drive the larger odd sub-driver. Rounded widths and different finger splits left 1 to 3 ps of modal delay at code zero at tt and 5.5 ps at ss. All four predrivers are now identical, the ratio lives in the sub-driver finger counts, and gate-only fingers on the even gates equalise the load. The code-zero delay is below 0.15 ps at every corner.

### 4.4 Bank bits out of binary ratio

When the bank bits shared diffusions between their fingers, a unit of the 16-unit bit had less junction than the single unit of bit 0. Bit 4 then added only about 0.9 of its weight and the code 15 to 16 step fell to 0.3 of the mean step at tt. The units now have their own diffusions, as an array of unit cells will be drawn.

### 4.5 Turn-off led turn-on

With the first predriver sizes (PMOS 2.4 times the NMOS in every stage), the current of a unit turning off crossed half 8 ps (tt) to 16 ps (ss) before that of a unit turning on, with the opposite sign on falling edges. The odd mode of every edge is half a turn-on and half a turn-off, so it would move by half that amount in opposite directions on rising and falling bits, which no single code can cancel. A sub-driver gate needs 1.34 to 1.42 V for half its current (pad at 0.2 V), well above vdd/2. The first three stages now have equal fan-out and P/N ratio so that their skew holds over the corners, and the last stage has a weak pull-down that delays turn-off. The two currents now cross half within 1.7 ps of each other at every corner (code zero, measured with probes in the sub-driver drains of a copy of the driver).

### 4.6 Bank unit too large for a 1 ps step

Units of a transmission gate followed by NMOS and PMOS gate capacitors gave 2.6 ps a unit at tt behind a bank driver of 2 um NMOS, against 1.6 ps for the transmission gate alone. A bank driver strong enough to bring the capacitor units to 1 ps raised the predriver energy to about 0.39 pJ/bit at code zero. The capacitors were dropped, and the transmission gate's own channel and far diffusion are the load. A 3 um bank driver brings that unit to 1.1 ps at tt for 0.34 pJ/bit at code zero.

### 4.7 Slow transients with the default solver

With the 30 mm ladder, the default sparse solver reordered its matrix on some codes, and such a transient then took 25 s instead of 1.3 s, so one corner took 265 s of CPU. The transients now run under KLU. The operating points stay on the default solver with reltol 1e-6, because at reltol 1e-3 the two solvers gave levels 0.17 mV apart, against a crosstalk figure of 2.5 mV.

### 4.8 Modal delay from gate crossings of opposite direction

The first driver bench took the modal delay of each edge as an odd sub-driver gate crossing at vdd/2 less that of the even sub-driver of the same bit. On wire 1 that compared O1, which follows the complement, with E1, so a falling gate crossing was set against a rising one. The last predriver stage is skewed on purpose (section 4.5), and those crossings are about 33 ps apart at code zero, so code zero read -0.05, -0.08, +33.5 and -32.9 ps on the four edges at tt. The range and steps were taken from each edge's own code zero and did not show it, but the absolute figures had no meaning, and the gates did not show what the pads launch (section 3.2). The bench now measures the modes at the pads.

### 4.9 False operating point after a transient

In one ngspice run, the operating point that starts a transient after another transient put both pads at 0.211 V instead of 0.174 V at tt, with the far end near 0.011 V instead of 0.118 V. The same happens with the ladder alone between resistors, with either solver, and does not happen with its coupling (K) lines removed. Every code after zero in the first driver bench therefore started from this state, and the pads were still settling when the first edge arrived. The bench now resets the circuit before each code, which restores the true operating point and the default options (0.27 s of CPU a code).

### 4.10 Same-sign glitch of the quiet wire's own exchange (open)

The fext bench (tt, schematic, 30 mm, quiet wire low, partner toggling 1010) measured a peak far-end crosstalk of 10.7 mV at code 0 and a least value of 7.72 mV at code 4, rising after that to 11.4 mV at code 11 and 27.9 mV at code 31. The ratio of 0.72 misses the specification's limit of 0.35 and its stretch of 0.20. The same bench gave 0.735 at ss (8.17 mV at code 0, 6.00 mV at code 3) and 0.678 at ff (9.22 mV, 6.25 mV at code 5). A split of the quiet wire's deviation on the bench's waveforms (a script in a working folder) into the part that flips sign with the partner's edge and the part that keeps it gave, at tt, a same-sign part of -7.0 to -7.5 mV at the far end at every code and a sign-flipping part of -4.6 mV at code 0. The sign-flipping part passes through zero between codes 4 and 5 and grows about 0.8 mV a code after that. At the near end the same-sign part is a dip of about -21 mV at every code. The modal delay therefore works as intended on the sign-flipping part, and the same-sign part, which no code can cancel, sets the ratio.

On every partner edge the quiet wire exchanges one sub-driver for another (E1 and O1 when b moves), and the sum of their conductances does not stay constant. A design deck in a working folder measures this directly. It holds the pair of drivers, pads, pi terminations and 30 mm ladder of the driver bench, with inputs through 300 ohm and 40 ps edges, a held low and b toggling 1010 for five periods. Its same-sign part is the mean of the quiet wire's deviation after rising and after falling partner edges, each aligned at the partner's mid-crossing. With the quiet wire's own b and bb inputs held still, the same-sign part stays between -0.7 and +0.5 mV at both ends (tt), so all of it comes from the exchange. Four causes were found (tt, schematic).

- Edge shape. A sub-driver carries 10, 50 and 90 % of its current at gate voltages of 1.09, 1.38 and 1.70 V (pad at 0.17 V), so only the top 0.8 V of the gate swing counts. The rising gate slows down as it nears vdd with the last stage's PMOS in triode, while the falling gate leaves vdd at the saturated current of the pull-down. The two currents cross half together (section 4.5), but their sum sags after the crossing.
- Kick. As the last stage's input rises, its PMOS releases its channel charge into the gate that is about to fall. That gate rises 91 mV above vdd about 40 ps before the exchange, which adds current to the unit that is turning off.
- Gate charge. The sub-driver's gate-source capacitance is near zero below 0.5 V and about 10 fF from 1.0 to 1.3 V, so each gate edge moves about 3 fC through the pad near the threshold, early on the unit turning on and late on the unit turning off. With both gates forced from sources so that the static currents add up to a constant, the design deck still showed +5.1 and -3.4 mV at the near end and +1.6 and -1.1 mV at the far end.
- Input timing. The final multiplexer's outputs do not cross at half. At tt the complement falls 1.8 ps before the true output rises and rises 1.6 ps after it falls (2.2 and 1.8 ps at ss, and 1.0 ps the other way at ff, from the fext bench deck), so the unit turning off leads on both edges. The same-sign part moves by about 1.5 mV at the far end and 4.5 mV at the near end for each picosecond of turn-off against turn-on (design deck, tt).

The same-sign part of the committed driver at code zero is given below, as the smallest and largest value of its mean waveform. The first two rows come from the design deck, and the last two from the fext bench deck, which has the final multiplexer in front of the drivers (quiet wire 0).

| Same-sign part, code 0, mV | tt | ss | ff |
|---|---|---|---|
| Near end, design deck | -16.2, +7.9 | -12.3, +6.3 | -17.2, +7.9 |
| Far end, design deck | -5.3, +2.1 | -4.8, +2.3 | -4.7, +1.8 |
| Near end, fext deck | -20.8, +7.1 | -14.2, +5.7 | -19.6, +7.6 |
| Far end, fext deck | -7.1, +1.5 | -5.9, +1.8 | -5.6, +1.4 |

Three designs were tried, each in a copy of the block in a working folder with all four predrivers alike.

1. Make-before-break with the skew moved out of the last stage. The last stage got a 4 um pull-down (and, for shorter edges, a pull-up doubled to 1.9 um x 8), and the turn-off delay came from a weaker stage-3 pull-up. At the sizes where the same-sign part has zero area, the design deck still showed -12.2 and +10.2 mV at the near end and -3.1 and +3.3 mV at the far end, because the edge shapes still differ. The best form keeps the committed last stage with a stage-3 pull-up of 1.9 um x 2. It ties the even gates' gate-only fingers to ground instead of the pad, because on the pad they add the even gate's charge to the glitch, and it adds a 0.775 um x 2 PMOS gate-only device on the bank node, whose channel forms as that node falls and takes back the last stage's kick. It gave a near-end same-sign part of -8.3/+7.9 (tt), -5.9/+6.4 (ss) and -8.7/+10.8 mV (ff) in the design deck and a predriver energy of 0.297 against 0.294 pJ/bit (PRBS7 at code 12, tt, design deck). It was not adopted, because the fext gain is small and the largest modal step at ss comes within 0.14 ps of its limit.
2. Shaped turn-off. The last stage's pull-down became a PMOS with its gate on ground, switched to ground by a 2 um x 2 NMOS on the stage-3 output. It pulls the gate down only to about its own threshold (near 0.8 V with body effect), so the turn-off current slows down like the mirror image of the turn-on's approach to vdd, and a 0.42 um NMOS finishes the fall. The limiter was 0.42 um x 4 and the stage-3 pull-up 2.4 um x 3. The far-end same-sign part at code 0 fell to -0.9/+1.8 (tt), -0.1/+3.3 (ss) and -0.9/+1.5 mV (ff) in the fext deck.
3. Shaped turn-off with the kick neutraliser and the gate-only fingers on ground, sized by a coordinate search on the fext ratio at tt (limiter 0.545 um x 4, stage-3 pull-up 2.0 um x 3, neutraliser 0.775 um). The near-end same-sign part fell to -4.8/+3.7 (tt), -2.3/+5.1 (ss) and -3.9/+3.8 mV (ff) in the fext deck, about a quarter of the committed driver's. Variants with a regenerative finisher (an inverter on the gate that switches a second pull-down once the gate is below threshold) gave a largest modal step of 14.2 to 15.6 ps at tt, and an NMOS diode in place of the PMOS limiter 13.4 to 18.5 ps.

The attempts are compared below (schematic). The committed driver's fext figures come from the fext bench over all 32 codes and both wires, and the others from that bench's deck run outside signoff on quiet wire 0 alone, at code 0 and at codes 2 to 7 (attempt 1), 3 to 8 (attempt 2) and 4 to 8 (attempt 3). The largest modal step is that of the driver bench at tt.

| Design | fext ratio, tt | ss | ff | Far-end same-sign part, code 0, tt, mV | Largest modal step, tt, ps | Code-zero readings, tt, ps |
|---|---|---|---|---|---|---|
| Committed | 0.719 (code 4) | 0.735 (code 3) | 0.678 (code 5) | -7.1, +1.5 | 2.01 | -2.1, +6.8, -3.7, +7.0 |
| 1, best form | 0.66 (code 6) | not run | not run | -3.8, +1.9 | 2.32 | +7.4, -5.4, +5.4, -5.2 |
| 2 | 0.52 (code 5) | not run | not run | -0.9, +1.8 | 12.6 | +3.1, -10.7, +0.5, -9.8 |
| 3 | 0.483 (code 6) | 0.486 (code 6) | 0.407 (code 7) | -1.4, +1.3 | 16.9 | +3.1, -16.4, +0.2, -15.3 |

The driver bench of attempt 1's best form gave a range of 37.5, 49.1 and 30.6 ps and a largest step of 2.32, 2.86 and 2.15 ps at tt, ss and ff, with the levels and static crosstalk unchanged. Attempts 2 and 3 break the modal_step row. Their turn-off slows down near the sub-driver's threshold, so a few per cent of each unit keep conducting for 100 to 200 ps after a falling edge. The partner's glitch then leaves a shoulder in the even-mode edge at its mid-level, and the falling edges' crossing jumps by about 15 ps between adjacent codes. The jump stays when the multiplexer's 1.7 ps crossing offset is added to the bench's inputs (16.9 ps for attempt 3, design deck).

The fext row is not met, and the committed driver is kept. The best ratio of a design that holds every driver bench row is 0.66 at tt, and the best found at all is 0.41 to 0.49 over the corners (attempt 3), which fails the modal_step row. The sign-flipping part alone leaves about 1 mV at the best code. A switched triode driver with equal linear ramps and no gate charge, run on the ladder for the model notes, left 0.99 mV at its best code against 4.37 mV at code 0 (0.23, synthetic tt set), so the ratio needs the far-end same-sign part below about 0.7 mV at the best code. That asks for turn-on and turn-off matched within about 0.5 ps at every corner and for the multiplexer's real edges, whose crossing offset alone spans 3 ps over the corners, and for the gate-charge residual of about 1 mV at the far end to be removed. Only a decelerating turn-off came near 1 mV, and its conduction tail breaks the modal step. A turn-off whose conduction ends as fast as the turn-on's, with the gate charge compensated at the pad, was not found.

The driver bench drives the pair from ideal edges. With the multiplexer's 1.7 ps crossing offset added to its inputs, the committed driver's largest step at tt rose from 2.01 to 2.90 ps and its code-zero readings reached 9.7 ps (design deck), so the modal_step row has less margin behind the real multiplexer than the bench shows.
