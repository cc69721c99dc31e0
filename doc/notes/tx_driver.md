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

The figures below come from the driver bench in one whole signoff run on the schematic, with the block's wire estimates, with the 30 mm pair ladder, pads and pi terminations at both ends, and the 0.4 V rail through 0.5 nH and 0.1 ohm with one decoupling block per wire.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| modal_range_ps | 34.4 | 42.5 | 28.3 | at least 20 |
| modal_step_ps | 1.32 | 1.71 | 1.07 | at most 3 |
| modal_step_min_ps | 0.98 | 1.30 | 0.86 | at least 0 |
| level_low_mv | 173.5 | 140.7 | 196.6 | |
| level_high_mv | 265.8 | 227.3 | 293.2 | |
| static_crosstalk_mv | 2.47 | 3.01 | 2.47 | at most 5 |
| Mean rail current per wire, four states, mA | 4.41 | 3.26 | 5.58 | |

The range is the smallest of the four edges that the bench measures, and the steps are the worst over all four. The mean delay per code unit, from the modal run of the lane bench in the same signoff run, is 1.16 ps at tt, 1.49 ps at ss and 0.95 ps at ff.

Further figures from design decks run in a working folder are given below. They were taken before the predriver wire estimates (1 to 6 fF a node, equal on all four predrivers) were added, and they are not printed by the driver bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| Input capacitance of a, ab, b and bb (charge of one edge over vdd) | 8.45 fF each | | |
| Skew between the a and ab nets from equal sources | 0.2 ps | | |
| Predriver energy, PRBS7 at code 12, pJ/bit of one wire | 0.36 | 0.34 | 0.40 |
| Rail energy, same run, pJ/bit of one wire | 0.90 | 0.63 | 1.19 |
| Turn-off against turn-on current at half, code zero | 1.1 ps | 0.6 ps | 1.7 ps |

## 3. Delay per code

The modal delay at tt is given below for some codes, as the mean of the four edges relative to code zero, from the same design decks before the wire estimates.

| Code | 0 | 1 | 2 | 4 | 8 | 12 | 16 | 20 | 24 | 28 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Delay, ps | 0.00 | 1.20 | 2.40 | 4.70 | 9.34 | 13.96 | 18.57 | 23.11 | 27.59 | 32.05 | 35.41 |

Rising and falling edges of wire 0 differ by up to 1.6 ps at code 31 at tt and by 5.8 ps at ss, so a trained code leaves up to half of that as a timing error of opposite sign on the two edges.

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

With the 30 mm ladder, the default sparse solver reordered its matrix on some codes, and such a transient then took 25 s instead of 1.3 s, so one corner took 265 s of CPU. The transients now run under KLU (34 s a corner at tt). The operating points stay on the default solver with reltol 1e-6, because at reltol 1e-3 the two solvers gave levels 0.17 mV apart, against a crosstalk figure of 2.5 mV.
