# Encoded driver

## 1. Design

The encoded driver of one wire (`tx_driver`) has four NMOS pull-up sub-drivers from the 0.4 V rail to the pad, each switched by its own predriver. E0 follows a, E1 follows b, O0 follows a and O1 follows bb, and the two odd predrivers carry the modal delay. The partner wire uses the same subcircuit with a and b exchanged, so a wire has one unit on for a zero and three for a one.

All four predrivers are the same circuit of three inverters and a last stage, so code zero is zero modal delay by construction. A bank of 31 transmission-gate units hangs on the second stage, 1, 2, 4, 8 and 16 units for code0 to code4. A unit that is on adds its channel and far diffusion to the node, about 1.3 ps at tt. The units are 0.595 um wide, so that the edges with the partner wire high, on which the odd mode follows the code only about half as far, still reach 20 ps at ff (section 5.9). Bit 0 is 0.495 um and bit 4 0.59 um, which keeps the drawn bank binary. The even banks are the same devices held off. The complement path to O1 starts at the bb input and has no inverter of its own. Copies of the input stage give each of a, ab, b and bb two stage inputs.

The sub-drivers are built from 1.24 um fingers. The even units have 12 fingers (about 70 ohm on at tt) and the odd units 14, a ratio of 7/6 chosen from a sweep of finger counts so that a wire's level holds when its partner's bit flips. Each even gate also drives two gate-only fingers, so every predriver sees the same load.

The last stage swings the sub-driver gate between VDD and the gate-low rail VGL, near the gate voltage at which a unit at the low pad level carries 2 % of its current, so the whole gate edge is spent where the current follows the gate nearly linearly (section 5). Its pull-up is a PMOS switch to VDD and its pull-down a low-threshold PMOS switch to VGL with its n-well on the gate node. The pull-down needs the complement of the pull-up's gate signal, so stage 3 drives the pull-up through an always-on pass gate and the pull-down through an inverter of about the same delay. The block's ports are given below.

| Port | Direction | Function |
|---|---|---|
| a, ab | in | bit of this wire, true and complement |
| b, bb | in | partner's bit, true and complement |
| code4 to code0 | in | modal code, binary |
| pad | out | wire |
| vdrv | supply | 0.4 V sub-driver rail |
| vgl | supply | gate-low rail from tx_gate_bias (section 5.2) |
| vdd, vss | supply | 1.8 V and ground |

The device sizes are given below (width of one finger times the number of fingers, um, at l = 0.15 um unless stated).

| Stage | NMOS | PMOS | Purpose |
|---|---|---|---|
| 1 | 1.0 x 1 | 2.4 x 1 | input stage, 8.5 fF a pin |
| 2 | 1.0 x 3 | 2.4 x 3 | bank driver |
| 3 | 1.63 x 2 | 3.6 x 2 | restores the edge after the bank; its NMOS width sets turn-on against turn-off (section 5.4) |
| 4, pass gate to the pull-up | 0.42 x 1 | 0.42 x 1 | always on, delay of the inverter below |
| 4, inverter to the pull-down | 1.0 x 3 | 2.4 x 3 | drives the pull-down gate, 0 to VDD |
| 4, pull-up | | 1.9 x 4 | triode switch to VDD |
| 4, pull-down | | 2.0 x 16, l = 0.35, low threshold | triode switch to VGL, n-well on the gate node |
| Bank unit | 0.595 x 1 | 0.595 x 1 | transmission gate; bit 0 at 0.495 and bit 4 at 0.59 (section 5.9) |
| Code buffers, bit i | 0.42 x 2^i | 0.84 x 2^i | two inverters, one finger for each unit of a bank |
| Sub-driver, even | 1.24 x 12, plus 2 gate-only | | 7/6 ratio to the odd unit |
| Sub-driver, odd | 1.24 x 14 | | |

## 2. Figures

The figures below belong to the first drawn driver, whose last stage swung the gate from ground to VDD (section 5 gives those of the present block). They come from the driver bench (benches/driver.sp, `signoff sim` at each corner) on the schematic, with the block's wire estimates, before the block was drawn (the drawn driver's figures are in the layout notes and the datasheet, section 6), with the 30 mm pair ladder, pads and pi terminations at both ends, and the 0.4 V rail through 0.5 nH and 0.1 ohm with one decoupling block per wire.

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

That bench took four edges, all with the partner low (section 5.9), and the range was the smallest of the four and the steps the worst over all four. The largest step is the first or second one of a falling edge at every corner (code 0 to 1 at tt, 1 to 2 at ss, 2 to 3 at ff), and the smallest lay at code 16 or above. That bench cost 38 s of ngspice CPU at tt, against 24.5 s for the gate-crossing bench it replaced, both run outside signoff on the same corner header.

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

The modal delay of an edge is taken at the near-end pads, where the modes are launched into the line. The odd-mode voltage (w0n - w1n) and the even-mode voltage ((w0n + w1n) / 2) are each timed at their own mid-crossing, halfway between their values at the edge's source step and 650 ps later, and the delay is the odd crossing less the even one. Eight edges, 700 ps apart, are taken in one transient at every code, so that each bit rises and falls once with its partner low and once with it high. The range is the least of the eight and the step figures are the worst over all eight. Each mode must move by at least 10 mV, and a level or crossing that is not found stops the bench with an error. The driver_mux design bench drives the same circuit from the final multiplexers (section 5.10).

The first driver's bench took four edges, all with the partner low, 350 ps long. Its delay per code below is the mean of those four edges less the mean at code zero (driver bench, tt, schematic of the first driver).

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

### 4.10 Same-sign glitch of the quiet wire's own exchange, full-swing last stage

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

The driver bench drives the pair from ideal edges (driver_mux, section 5.10, drives it from the multiplexers). With the multiplexer's 1.7 ps crossing offset added to its inputs, the committed driver's largest step at tt rose from 2.01 to 2.90 ps and its code-zero readings reached 9.7 ps (design deck), so the modal_step row has less margin behind the real multiplexer than the bench shows.

The last stage was then rebuilt to swing between VDD and a gate-low rail (section 5), which brought the far-end same-sign part at code zero from about 7 mV to 0.8 to 1.3 mV.

## 5. Exchange with the gate-low rail

### 5.1 Operation

On every edge of its partner a quiet wire turns one of its own sub-drivers on and another off (E1 and O1 when b moves). With the gate swinging from ground, only the top 0.7 V of the edge carried current, and the two units' currents did not add up to a constant (section 4.10). The last stage now swings the gate between VDD and VGL, close to the gate voltage at which a unit at the low pad level carries 2 % of its current. Above that point the current grows almost linearly with the gate voltage, and the gate capacitance of a unit that is already inverted hardly changes, so two gate edges that mirror each other give a constant sum.

Both switches of the last stage work in triode. The pull-up is a PMOS whose gate goes to ground. The pull-down is a low-threshold PMOS whose gate goes to ground and whose n-well sits on its own source, the sub-driver gate, so that it keeps its overdrive down to VGL. A standard PMOS cuts off near 1 V and an NMOS to a 1 V rail has no overdrive at the slow corner. The two switches need opposite gate signals, so stage 3 drives the pull-up through an always-on pass gate and the pull-down through an inverter, whose delays are about equal. The width of stage 3's NMOS sets when the gate starts to rise against when it starts to fall, and it is the trim that centres the glitch.

The odd units' own turn-off skew, which the plan offered to take up the quiet-high victim's dead zone, was tried on the odd predrivers alone (section 5.5) and is not used. All four predrivers stay alike, so code zero still needs no trim.

### 5.2 Gate-low rail

VGL comes from tx_gate_bias. Its value at each corner is the gate voltage at which a 12-finger even unit, drain at VDRV and source at the first driver's low pad level, carries 2 % of its current at full gate drive. These figures come from a DC sweep of the kit's device in a design deck run in a working folder. The table also gives the 1 % and 3 % points and the 2 % point at the high level, whose distance from VGL is the quiet-high victim's dead zone.

| Figure | tt | ss | ff |
|---|---|---|---|
| VGL, 2 % point at the low level, V | 0.959 | 0.892 | 0.981 |
| 1 % and 3 % points at the low level, V | 0.918, 0.985 | 0.848, 0.920 | 0.941, 1.007 |
| 2 % point at the high level, V | 1.047 | 0.972 | 1.070 |
| Pad levels used, low and high, mV | 170, 266 | 140, 227 | 197, 293 |

The design decks feed VGL from a source through 5 ohm and 100 pF to ground. The sensitivities to a VGL 20 mV away from the value above are given below. The levels and off-currents come from the exchange deck, whose pads see two pi terminations instead of the line, and the glitch from the glitch deck at code zero (design decks run in a working folder with the shifted source, schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Off-current of a unit at the low level, -20 mV, nominal, +20 mV, % | 1.94, 2.58, 3.37 | 1.90, 2.50, 3.24 | 2.17, 2.86, 3.69 |
| Off-current at the high level, same order, % | 0.39, 0.59, 0.87 | 0.51, 0.73, 1.04 | 0.39, 0.59, 0.89 |
| Low level of the exchange deck, same order, mV | 152.4, 153.9, 155.8 | 123.7, 125.0, 126.5 | 171.6, 173.4, 175.5 |
| High level, same order, mV | 240.9, 241.1, 241.3 | 205.0, 205.2, 205.4 | 265.3, 265.5, 265.7 |
| Far-end same-sign part at code 0, worse victim, same order, mV | 0.99, 0.93, 0.85 | 1.22, 1.32, 1.25 | 1.14, 1.11, 1.15 |

A 20 mV error on VGL moves the low level by about 1.7 mV and the glitch by 0.1 mV or less. The off-current of the three off units of a zero is what raises the low level against the first driver (section 5.4).

The rail both sinks and sources charge. A rising gate pushes charge into VGL, because the pull-down lets go while the pull-up already conducts and its channel empties into both ends, and a falling gate draws some back while the pull-down's channel forms. The exchange deck gives the charge of each kind of edge and the peak current at the driver's vgl pin (schematic, positive into the rail).

| Figure | tt | ss | ff |
|---|---|---|---|
| Charge of one rising gate, fC | +38.6 | +36.4 | +44.9 |
| Charge of one falling gate, fC | -17.7 | -9.4 | -22.6 |
| Charge of a quiet wire's exchange (one gate each way), fC | +22.1 | +28.1 | +23.4 |
| Peak current, two gates moving together, mA | 1.82 | 1.43 | 2.24 |
| Peak current, one gate each way, mA | 0.80 | 0.60 | 0.97 |

On PRBS data each of a wire's four predrivers moves on half of the bits, so the net charge is about 21 fC a bit at tt, about 42 uA a wire at 2 Gb/s and 0.34 mA for the eight data wires. The peaks are about twice the plan's 4 to 8 mA when all eight wires move together.

### 5.3 Design decks

Two design decks measure the exchange, both run by `signoff sim benches/blocks/design.toml NAME --corner X` on the schematic.

- driver_exchange holds a pair of drivers at code zero with pads and both pi terminations, wire 0 low, and steps b up and down. It reads the sub-driver drain currents from the devices and prints the gate edges of E1 and O1 (10 to 90 % of the swing from VGL to VDD, and the skew of their mid-crossings), the currents' skew at half, and the part of E1 plus O1 that keeps its sign on both edges of b (its area in unit-ps, a unit being E1's on-current at the low level, and its peaks in % of a unit). It also prints the off-current of a unit at VGL at both levels, the charge and peak current at each driver's vgl pin, and the VDD energy of an edge of b.
- driver_glitch holds the pair on the 30 mm ladder with pads and pi terminations at both ends and the 0.4 V rail through the package, wire 0 held low and then high, and wire 1 toggling 1010 through 300 ohm with 40 ps edges. The quiet wire's deviation from its mean is aligned at the partner's mid-crossing, at each end separately, after a rising and after a falling edge, and half their sum is the same-sign part. It runs codes 0, 4, 8 and 16 and prints the largest absolute same-sign part at the far end for each code and level, the worst at code 0 at each end, and the sign-flipping part's peak at code 0.

### 5.4 Figures

The glitch deck's far-end same-sign part is given below, as the largest absolute value in mV (schematic).

| Victim, code | tt | ss | ff |
|---|---|---|---|
| Low, code 0 | 0.93 | 1.32 | 0.83 |
| High, code 0 | 0.92 | 0.84 | 1.11 |
| Low, codes 4, 8, 16 | 0.81, 0.71, 1.08 | 1.45, 1.61, 1.83 | 0.95, 1.21, 1.59 |
| High, codes 4, 8, 16 | 0.99, 1.10, 1.29 | 0.84, 0.90, 1.01 | 1.29, 1.34, 1.46 |
| Near end, code 0, worse victim | 3.13 | 4.63 | 3.41 |
| Sign-flipping part, far end, code 0 | 4.96 | 4.29 | 5.41 |

The target of 0.7 mV is missed at every corner, by 0.2 to 0.6 mV at code 0. At higher codes the same-sign part grows, because the modal delay itself makes the quiet wire pass through two units after a rising partner edge and through none after a falling one (section 3.3).

Not all of the remainder is the exchange. With the quiet wire's b and bb inputs held still, so that it exchanges nothing, the glitch deck (copy in a working folder) still measured a far-end same-sign part of 0.55 (tt), 0.67 (ss) and 0.47 mV (ff) at code 0 for either victim level, from the partner's rising and falling edges not mirroring each other. Its main lobe is a dip of 0.3 to 0.6 mV just before the partner's far-end crossing. The 0.7 mV target therefore needs the exchange to cancel this part, not only to be balanced.

The driver bench (benches/driver.sp in a copy in a working folder, the schematic without straps, VGL from a source through 5 ohm and 100 pF) is given below against the first drawn driver's schematic run in the same way.

| Figure | tt | ss | ff | First driver, tt, ss, ff | Limit |
|---|---|---|---|---|---|
| modal_range_ps | 39.53 | 44.66 | 33.61 | 38.61, 50.10, 31.39 | at least 20 |
| modal_step_ps | 1.99 | 2.78 | 1.71 | 2.16, 2.76, 1.98 | at most 3 |
| modal_step_min_ps | 0.99 | 1.24 | 0.73 | 0.91, 1.27, 0.73 | at least 0 |
| code0_delay_ps | 2.23 | 9.73 | 2.47 | 3.72, 2.50, 3.99 | |
| level_low_mv | 178.03 | 144.85 | 201.70 | 173.47, 140.66, 196.58 | |
| level_high_mv | 266.18 | 227.76 | 293.60 | 265.77, 227.32, 293.19 | |
| static_crosstalk_mv | 2.17 | 2.71 | 2.21 | 2.47, 3.01, 2.47 | at most 5 |

Every limited row holds. The low level rises by 4.2 to 5.1 mV and the high level by about 0.4 mV, so the swing is 3.8 to 4.7 mV smaller than the first driver's. This is the off-current of the three off units of a zero at VGL, the budget's own line, and it is not recovered. The a-falling edge at ss reads -9.7 ps at code zero, which training takes up.

The exchange deck gives the gate edges below (code zero, schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Gate edge, rising and falling, 10 to 90 %, ps | 55.0, 54.7 | 75.7, 88.0 | 45.1, 42.3 |
| Turn-off gate after turn-on gate at mid-swing, b rising and falling, ps | 2.9, 2.3 | 9.2, 8.8 | -0.6, -1.1 |
| Turn-off current after turn-on current at half, ps | 2.4, 2.3 | 6.4, 6.6 | 0.9, 0.9 |
| Same-sign area of E1 plus O1, unit-ps | +0.32 | +2.66 | -0.11 |
| Its peaks, % of a unit | -2.4, +3.8 | -2.9, +8.9 | -3.6, +3.4 |
| VDD energy of one edge of b, four predrivers of the pair, fJ | 888 | 846 | 981 |

The pull-down is weakest against the pull-up at ss, where VGL is lowest, so its edge is the slower one there and turn-off lags by 6 to 9 ps. At ff the two cross together. This spread across the corners, not the shape at one corner, is what holds the glitch near 1 mV, because a timing trim that centres one corner moves the others (section 5.5). The same exchange deck on the first driver's schematic (given an unused vgl port) used 607 fJ an edge at tt, so the predrivers now take about 46 % more energy. The pull-down's gate, 32 um at l = 0.35, swings the full supply and its inverter and crowbar current cost more than the smaller swing of the sub-driver gate saves.

The pull-down's overdrive at VGL was checked on the kit's device in a design deck in a working folder (constant-current threshold at 100 nA times W/L, 50 mV across it). It is about 0.49 V at ss and 100 C, and 0.36 V at ss and 0 C with the ss VGL, against the plan's 0.5 V. At tt and ff it is at least 0.56 V.

### 5.5 Attempts

Each attempt below was simulated on the schematic with the decks of section 5.3, and the figures of the same-sign part are the far-end largest absolute values at code 0 for the victim low and high.

| Attempt | Same-sign part, tt | ss | ff | Largest modal step, tt, ss, ff, ps | Result |
|---|---|---|---|---|---|
| 1. Pull-down 2.0 x 6, inverter 1.0/2.4 x 2, pass gate 1.0 | 4.66, 1.24 | not run | not run | not run | turn-off 12 ps late |
| 2. Pull-down 2.0 x 18, inverter x 4, pass gate 0.42 | 0.88, 0.85 | 1.27, 1.37 | 1.10, 0.71 | 2.39, 3.12, 2.12 | modal step fails at ss |
| 3. Stage 3 at 1.63/3.6 x 2, pull-down 2.0 x 16, inverter x 3 | 0.93, 0.92 | 1.32, 0.84 | 0.83, 1.11 | 1.99, 2.78, 1.71 | committed, misses 0.7 mV |

**Attempt 1, weak pull-down.** The falling gate took 72 ps against 50 ps for the rising one and crossed mid-swing 16 ps late, so the unit turning off kept conducting after the other had turned on, and the sum of E1 and O1 rose by up to 25 % of a unit (+9.9 unit-ps, exchange deck, tt). The fix was a pull-down of 18 fingers with a stronger inverter, and a minimum pass gate to delay the pull-up to match.

**Attempt 2, modal step at ss.** With the pass gate and the pull-down's inverter on its output, stage 3 drove about twice its former load and became more sensitive to the code-dependent edge of the bank node. The falling edges' steps grew to 3.12 ps at codes 6 to 8 at ss (driver bench copy, levels 178.0/266.2, 144.8/227.8 and 201.7/293.6 mV, static crosstalk 2.17, 2.71 and 2.21 mV). A stage 2 of 1.15 times the width brought the step to 2.84 ps but moved the glitch at ff to 1.95 mV. The fix was stage 3 at 1.5 times its width, which gave 2.75 to 2.78 ps at ss, with its NMOS at 1.63 um to centre the glitch again (1.5 gave a dip at every corner, 1.8 a bump of up to 2.2 mV at ss).

**Attempt 3, committed.** It holds every driver bench row and leaves the glitch of section 5.4. Side trials from this point did not improve on it: odd units with a slower pull-down inverter (NMOS 0.85 um), the plan's own skew, gave 1.42/0.73, 2.38/0.90 and 0.75/0.91 mV (tt, ss, ff), because it helps the quiet-high victim and hurts the quiet-low one by about as much. A low-threshold pull-up of the pull-down's kind left the pass gate unable to drive its gate (falling gates of 190 to 260 ps). A copy of the pull-down driven from the pull-up's gate, to cancel the charge that the pull-down's gate couples into the sub-driver gate, gave 2 to 3 mV. Gate-only fingers on ground instead of the pad moved nothing by more than 0.05 mV.

### 5.6 What is left

The far-end same-sign part at code zero is 0.93, 1.32 and 1.11 mV at tt, ss and ff against the 0.7 mV target, about a seventh of the full-swing driver's 7 mV. Two things keep it there. The pull-down's strength against the pull-up changes with the corner, so no one timing trim centres all three, and the partner's own rising and falling edges leave 0.5 to 0.7 mV with no exchange at all. A pull-down whose strength tracks the pull-up's over the corners, and an exchange shaped to cancel the partner's own part, are the next steps. The swing is about 4 mV smaller than the first driver's, the price of the off-current at VGL.

The figures of sections 5.2 to 5.5 are from the schematic. Section 5.7 gives the drawn block's. The crossed corners were not run on this block, so the crossed-corner rows of signoff/pending still hold the first driver's figures.

### 5.7 On the drawn driver

The block was drawn again with its new last stages and, later, its widened bank (layout notes), and every bench that instantiates it simulates the extraction with its strap and contact resistance, 13.3 ohm of it in the VGL path. The driver bench on the extracted driver gave the figures below over its eight edges (signoff/lenmodo.toml in the clean-clone CI run, VGL from tx_gate_bias), beside the first drawn driver's from its release run, which took the four partner-low edges only.

| Figure | tt | ss | ff | First drawn driver, tt, ss, ff | Limit |
|---|---|---|---|---|---|
| modal_range_ps | 26.11 | 35.41 | 20.37 | 38.96, 44.51, 31.79 | at least 20 |
| modal_step_ps | 2.309 | 2.941 | 1.959 | 2.311, 2.595, 2.103 | at most 3 |
| modal_step_min_ps | 0.624 | 0.688 | 0.499 | 0.662, 0.478, 0.536 | above 0 |
| level_low_mv | 171.9 | 140.7 | 193.2 | 167.7, 136.9, 188.6 | |
| level_high_mv | 251.5 | 217.7 | 274.3 | 251.1, 217.3, 273.9 | |
| static_crosstalk_mv | 2.71 | 3.06 | 2.62 | 3.02, 3.35, 2.95 | at most 5 |

Every driver row holds on the drawing. The least range lies on a partner-high rising edge and the largest step on a partner-low falling edge at every corner (section 5.9). The low level sits 4.2 to 4.6 mV higher than the first drawn driver's, the off-current at VGL, and the swing is that much smaller. The fext bench, the lanes, the droop bench and the model on this drawing are given in the datasheet and the fext notes.

### 5.8 Design failures on the drawn driver

**Bench windows shorter than the driver's delay.** The pass gate and inverter ahead of the last stage, and the 20 fF that the drawing puts on each sub-driver gate with the pull-down's well, made the driver's delay from its input to the sub-driver gates about 300 ps at ss. The driver bench took each mode's levels at its edge's source step and 350 ps later, so at ss the falling edges had not settled and the deck stopped with "a mode step below 10 mV at code 16". The bench's edges are now 700 ps apart and its levels are taken 650 ps after each step. The characterisation's unit deck had the same fault with its one-bit windows ("the edge still moves 57.3 % over its last 30 ps" at ss), and its edges are now two bits apart.

**Transients that stopped at an edge.** With eight edges a run, the driver bench's transient stopped with its time step too small at code 23 at ff and, at reltol 1e-4, at code 20 at ff_slow_passives, each time at a source step. signoff voids a run whose log reports it, so a rerun at a tighter tolerance in the deck would not have saved the run. The charge tolerance is now 1e-16 against the default 1e-14, which ran every code at all seven corners. Gear's method also ran through them. Against the trapezoidal runs at the default tolerance, either change moves the range and step figures by up to about 0.25 ps (the range at ff_hot_low), and the charge tolerance keeps the trapezoidal rule of the other transient decks.

**Forwarded clock from the drawn driver.** A clock driver generated from the drawn driver with its straps, in place of the copy of the schematic, put the forwarded clock 60 ps later against the data at tt (clock launch 610 against 550 ps, transmit timing deck), which is the design review's BR15 fix. lane8 at tt then stopped before its transient, because the logic's PHASE ended in FAIL with no eye. The 8 mm eye is 0.98 UI wide in the model, and with that clock timing every one of the 64 in-phase codes sampled without error, so the in-phase scan held no error edge for PHASE to take the UI from (pass maps read from the logic bench outside CI). Moving the clock launch by -56, -30 or +30 ps in the parameter file let PHASE train, so the fault lies in PHASE and not in the eye. The clock driver stays the generated copy of the schematic, now with its VGL port, until PHASE handles a scan with no error region, and the item stands in signoff/pending.

### 5.9 Partner-high edges

The driver bench first took four edges, a and then b rising and falling, each with its partner low. A pair carries PRBS data, so about half of its edges move one wire while the partner sits at its high level, and on those edges the code moved the odd mode about half as far. With the same circuit and rule and four more edges with the partner high, the previous drawing gave the least ranges below (extracted driver, the bench's circuit in a working folder, and the eight-edge bench itself at ff).

| Figure | tt | ss | ff | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| Least range, partner low, ps | 35.95 | 43.81 | 30.23 | 43.39 | 39.14 |
| Least range, partner high, ps | 17.52 | 24.18 | 13.87 | 21.93 | 20.24 |
| Largest step over eight edges, ps | 1.99 | 2.57 | 1.68 | 2.17 | 1.90 |

The code reaches the odd sub-drivers' gates alike on every edge (25.3 ps at code 31 at ff, extracted). At the pads the odd mode is set by the partner wire, which exchanges E1 for O1 while the moving wire steps twice. With the partner low, its exchange lifts it from one unit on to two for the modal delay, a step as large as the moving wire's first, so the odd mode is the delayed step alone. With the partner high it goes from three units to four, and the compressed levels make that pulse about 11 mV against 27 mV (ff, code 31, waveforms of the extracted driver). Both modes then follow the moving wire, whose first, undelayed step is the larger, and their crossings move together. The same pulse sets the quiet-high victim's crosstalk (fext notes).

The pulse's size follows the wire's level through the units' conductance, so the cause cannot be removed while a wire's units stay switched conductances from the 0.4 V rail into ground terminations. Weaker units compress less, but units at 0.3 of the load's conductance instead of about 0.58 lose about 9 % of the swing, which the ff eye (31.61 mV against 30 mV) cannot give. The odd mode's reach was therefore raised instead, within the step limit. The attempts are given below, each with its least partner-high range at ff and its largest step at ss over the eight edges.

| Attempt | Circuit | Range at ff, ps | Step at ss, ps | Result |
|---|---|---|---|---|
| 1. E0 at 8 fingers and O0 at 18, gate-only fingers to 18 on every gate | schematic, codes 0 and 31 | 19.27 (18.90 before) | not run | not used; 14 and 12 gave 17.70 |
| 2. Stage 2 doubled behind a 1.41 kohm xhigh_po resistor, to flatten the bank over the corners | schematic | 30.29 | not run | not used; the gate span at ss over ff rose from 1.44 to 1.54 |
| 3. Bank units 1.40 times wider, bit 0 1.12 | extraction with device widths scaled | 20.66 | 3.25 | bit 0 light, steps alternate |
| 4. Bank units 1.42 times wider, bit 0 1.22 | same | 21.09 | 3.10 | bit 4 about 1 % heavy at code 16 |
| 5. Drawn, units 0.59 um, bit 0 0.51 um, bit 4 0.585 um | extraction | 20.35 | 3.01 | bit 0 heavy |
| 6. Drawn, 0.60, 0.485 and 0.595 um | extraction | 20.77 | 3.02 | bit 0 light |
| 7. Drawn, 0.595, 0.495 and 0.59 um | extraction | 20.37 | 2.941 | committed |

Attempt 1 moves the moving wire's split between its undelayed and delayed step, which the partner's pulse must straddle, and barely moves the range. Attempt 2 fails because the kit's xhigh_po follows its resistor corner (1.60 kohm at ss, 1.20 kohm at ff, 1.61 kohm at ss_cold in ngspice's model, which carries no temperature coefficient for it), so it spreads the delay over the corners more than the transistors do. Attempts 3 to 7 widen the bank. The largest step always lies on a partner-low falling edge at ss near code 14, where the partner's own pulse makes the odd mode's crossing move about 1.8 times as fast as the gates, and the least range on a partner-high rising edge at ff, so the two limits leave a window of only a few per cent, and the committed bank holds each with about 2 % to spare (20.37 ps against 20 ps at ff, 2.941 ps against 3 ps at ss). In a shared diffusion row bit 0 weighed about 1.2 units (layout notes, section 4.7), which attempts 3 and 5 show as steps that alternate between odd and even codes, so bit 0 and bit 4 now sit on rows of their own and were trimmed until the odd and even codes stepped alike at ss.

Attempts 1 and 2 were run in a working folder on the bench's circuit at codes 0 and 31 (attempt 2 at every code), attempts 3 to 6 in a working folder on the bench's circuit over all 32 codes, and attempt 7 is the driver bench (section 5.7). The committed bank puts about a third more capacitance on an odd predriver's bank node at full code, and the even banks' off units add their wider diffusion to every predriver alike, so code zero stays at zero modal delay by construction. At ff_slow_passives, a crossing of the corner notes, the range is 19.71 ps, and that miss stands in signoff/pending; behind the final multiplexers (driver_mux, section 5.10) it is 20.44 ps.

### 5.10 Behind the final multiplexer

The driver bench feeds the pair ideal complementary edges, 40 ps through 300 ohm, so it does not show how the step row behaves behind tx_final_mux. The driver_mux design bench (benches/blocks/driver_mux.sp) feeds each driver as tx_slice does, by its own tx_final_mux (q and qb into a and ab, the partner's into b and bb), clocked at 1 GHz through kit clock inverters from sine sources and fed from kit buffers, with its eight edges three bits (1.5 ns) apart, launched alternately on the two clock phases, and each mode's levels taken at the launching clock edge and 1.5 ns later. At ss_cold q and qb cross vdd/2 12 to 13 ps apart in the bench's clock, the rising output late on both of its edges, with 20 to 80 % edges of 73 and 65 ps (design deck of the bench's circuit in a working folder). The partner's odd unit then turns off before its even unit turns on on a rising partner-low edge, and that edge reads -26.3 and -26.5 ps at code zero. At ss_cold driver_mux's largest step is 3.59 ps on that edge (crossed configuration, extracted driver), against 3 ps. At tt, ss and ff it gives ranges of 26.83, 34.26 and 21.20 ps and largest steps of 2.310, 2.817 and 1.997 ps (clean-clone CI run of 32230b9, in which the deck ran as the driver bench), and the other crossings hold (corner notes, section 3.1).

In every run below, the largest steps of the rising partner-low edges lay where the edge's modal delay passed between about -14 and -2 ps: code 0 to 1 where code zero read -5 ps, codes 4 to 7 where it read -25 to -27 ps. Where code zero read +2 ps or more, those steps stayed at 2.7 ps or below. A mend must therefore move q's rising edge ahead of qb's falling one at ss_cold, where the multiplexer's stacked PMOS tristates and its output PMOS are weakest, without moving the falling partner-low edges at ss or the partner-high edges at ff, which need the opposite. Three sizings of tx_final_mux were run in copies of the bench's deck in a working folder, each on the extracted driver.

| Attempt | Sizing | ss_cold | ss | tt | ff_hot_low | ff | Result |
|---|---|---|---|---|---|---|---|
| 1 | output stage 10.6/4.0 um (from 6.6/2.5), output pair halved, tristate pull-ups 1.6 um | 3.36 | 2.75 | 2.18 | 2.31 | not run | q/qb within 5.2 ps at vdd/2 at all five corners, but ss_cold's rising edges still read -5.0 ps at code zero |
| 2 | as 1, output PMOS 12.0 um (P/N 3) | 2.47 | 3.07 (codes 0 to 20) | 2.24 | 2.39 | about 17 ps of range (estimate) | q rising 6 to 10 ps ahead at every corner; ss's falling edges and ff's partner-high edges lose |
| 3 | as 2, mid buffers 4.8/1.76 um (from 2.1/0.8), local clock PMOS 1.8 um | 2.78 | 3.51 | 2.32 | 2.28 | 9 codes, partner-high steps as committed | ss's falling partner-low edges read -10.5 ps at code zero and step 3.51 ps at code 23 to 24 |

The figures are the largest step over the eight edges, in ps. Attempt 2's ff run stopped with its time step too small at code 0 and, under Gear's method, ran seven codes, over which the partner-high edges stepped 0.52 ps a code against 0.63 to 0.65 ps for the committed multiplexer (21.3 ps of range in the same working-folder deck), so its range would fall near 17 ps. Attempts 1 and 2 ran with a trapezoidal clock and integration, attempt 3 under Gear's method with the shunt that the bench now sets; the ss run of attempt 2 was stopped after 20 codes. Side trials gave 3.86 ps at ss_cold with only the tristate pull-ups at 2.4 um, 3.78 and 3.64 ps with the tristate pull-ups of attempts 1 and 3 at 1.4 um, and 2.91 ps at ss (codes 0 to 18) with them at 2.0 um.

The multiplexer's skew at vdd/2 drifts by about 13 ps between ss (100 C) and ss_cold with the committed sizes, because its PMOS lose more drive in the cold than its NMOS, and each sizing moved the drift and the centre together. No sizing of the three put ss_cold's rising edges above -2 ps at code zero while ss's falling edges and ff's partner-high steps stayed as committed, so the committed multiplexer stays, and the miss stands in signoff/pending. A mend in the driver, whose partner exchange would then not rest on q against qb, for example the odd predriver of the partner's complement taken from its true input through a delay-matched inverter, was not tried; it changes the drawn block.

Behind the multiplexers, transients with trapezoidal 60 ps clock edges stopped with the time step too small at a clock source edge (in the ladder, the pad diodes and tx_gate_bias), and once at the first step when the operating point left a held 1 on q. driver_mux therefore takes its clock from sine sources, starts its transients from latches set by .ic, and runs them under Gear's method with a 1e12 ohm shunt on every node. When the deck ran as the driver bench in CI, the planted fault code_bits_exchanged still stopped at ff, at a data source edge on code 26, which voided the catch. The driver bench in CI therefore keeps its ideal inputs, and driver_mux runs at the crossed corners (`make crossed-corner-driver_mux`).
