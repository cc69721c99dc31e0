# Crossed corners

The locked corners hold every device of both dies at one process, supply and temperature. The specification's ranges (1.8 V and 0.4 V each within 5 %, 0 to 100 C) also allow a process to meet the other end of the supply or temperature range, and the resistors and capacitors to sit at the other end from the transistors. Four such crossings are run outside CI, once for the shortest design bench of each leaf block, by `make crossed-corners` (benches/blocks/crossed.mk with the configuration benches/blocks/crossed.toml). The driver and driver_mux benches run the drawn tx_driver's extraction with its strap resistance (section 3.1). Every other figure comes from the schematic.

## 1. Corners

The corners are given below, the locked ones first for comparison.

| Corner | Transistors | Resistors and capacitors | VDD, V | VDRV, V | Temperature, C |
|---|---|---|---|---|---|
| tt | tt | nominal | 1.80 | 0.40 | 25 |
| ss | ss | high | 1.71 | 0.38 | 100 |
| ff | ff | low | 1.89 | 0.42 | 0 |
| ss_cold | ss | high | 1.71 | 0.38 | 0 |
| ff_hot_low | ff | low | 1.71 | 0.42 | 100 |
| ss_fast_passives | ss | low | 1.71 | 0.38 | 100 |
| ff_slow_passives | ff | high | 1.89 | 0.42 | 0 |

Each crossing moves as little as possible away from a locked corner. ss_cold is ss at the cold end. Cold raises the thresholds, and at 1.71 V that leaves the predrivers, latches and self-biased clock stages the least gate drive of the range, while 0.38 V gives the lowest driver levels. ff_hot_low is ff at the low 1.8 V supply and the hot end, and keeps 0.42 V on VDRV. That pairs the least sub-driver gate drive with the highest drain level, and the highest slicer input level with the lowest supply of the PMOS input pair, while the hot fast devices leak most. ss_fast_passives and ff_slow_passives keep the rails and temperature of ss and ff and cross only the passives, so low poly resistance meets the weakest sub-drivers (the lowest levels) and high poly resistance and MIM capacitance meet the strongest devices (the highest levels). On sky130 the resistors and capacitors move together.

## 2. Benches

Each leaf block of the lane runs in its shortest design bench that exercises it, and several blocks share a bench. The table below gives the benches, the limits that they are held to and the wall time of one run at each crossing (ss_cold, ff_hot_low, ss_fast_passives, ff_slow_passives) on a machine shared with other runs.

| Bench | Blocks | Held to | Wall time, s |
|---|---|---|---|
| driver | tx_driver, pad_esd, pi_termination, vdrv_decap | modal range at least 20 ps, steps at most 3 ps and monotonic over eight edges (specification); static mode crosstalk at most 5 mV (design target) | 1129, 984, 1187, 1162 |
| driver_mux | tx_driver behind tx_final_mux | the driver bench's rows | 783, 807, 707, 1019 |
| serializer_divider | tx_clock_divider | first ck250 and ck500 edge on the third ck edge after reset, outputs held in reset; complements within 12 ps (serializer notes) | 101, 77, 76, 75 |
| serializer_dcd | tx_latch_mux, tx_final_mux | q and qb within 1 ps (design target), duty of q | 169, 153, 145, 137 |
| deserializer | rx_deserializer, rx_clock_divider | no bit error, first edges on the third ck edge, positive setup and hold margin at all three clock phases | 282, 303, 271, 269 |
| slicer_timing | rx_slicer | decision within the deserializer's latest passing data delay at the same corner; 20 mV resolved within 500 ps | 105, 117, 119, 210 |
| slicer_flipcode | rx_trim_dac | a clean decision at every trial, a flip code inside the range | 38, 4, 6, 4 |
| slicer_reference | rx_reference | 30 mm tap at 0.28 of VDRV, ripple with four slicers | 154, 217, 114, 608 |
| rxclock_receiver | rx_clock_receiver, clock_termination | duty-cycle error of the sampling clock within 15 ps (design target) | 116, 106, 107, 95 |
| rxclock_mux | rx_clock_mux | same duty budget, ck and ckb skew | 103, 98, 119, 123 |
| rxclock_delay | rx_clock_delay | range at least 510 ps at the fast corner, largest step at most 20 ps at the slow corner, monotonic, high time within 10 ps over the codes (clock notes) | 195, 200, 199, 212 |
| rxclock_path | tx_clock_driver, tx_clock_delay | duty-cycle error of the slicer clock within 15 ps (design target), amplitude of the received clock, duty and skew of the replica | 1163, 763, 574, 840 |

serializer_dcd serves the two multiplexers because it runs one 20.6 ns transient, against eleven bisection runs in serializer_latch and 84 ns in serializer_prbs. The slicer gets slicer_timing, the shortest bench that times its decision, and the trim DAC gets slicer_flipcode, whose seven decisions step through the DAC codes. rx_reference runs in slicer_reference, because the other slicer benches hold it on one tap and print no ripple. tx_clock_driver and tx_clock_delay appear only in rxclock_path and the lane benches. The lane, droop and offset benches are not run at the crossings.

Blocks that hold no kit resistor or capacitor give exactly the same figures at ss_fast_passives as at ss, and at ff_slow_passives as at ff, because only the passives differ. serializer_divider, serializer_dcd and rxclock_mux showed this in runs at both. For the deserializer the locked ss and ff were therefore not run, and its columns are taken from the passives crossings.

The clock receiver's small-signal gain and the 8 mm tap of the reference, which no design bench prints, come from a short operating-point and AC deck run at every corner in a working folder on the same corner headers (pad at 105 mV, receiver output loaded with 80 fF, rx_reference on each tap).

## 3. Results

The locked columns come from the same decks at tt, ss and ff, run by `make block-benches` (serializer_divider, the slicer benches, rxclock_receiver and rxclock_mux) or by `signoff sim` (driver, serializer_dcd, deserializer at tt, rxclock_delay and rxclock_path).

### 3.1 Encoded driver

The driver bench (benches/driver.sp) takes eight edges, each bit rising and falling once with its partner low and once with it high, on the extracted driver with its strap resistance, as the slice's configuration runs it (crossed.toml holds the same layout entry). The locked columns come from `signoff sim signoff/lenmodo.toml driver` and the crossings from `signoff sim` of the crossed configuration, one corner a run with thirteen other runs side by side.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|---|---|---|
| modal_range_ps | 26.11 | 35.41 | 20.37 | 32.96 | 29.49 | 35.53 | 19.71 | at least 20 |
| modal_step_ps | 2.309 | 2.941 | 1.959 | 2.693 | 2.277 | 2.826 | 2.064 | at most 3 |
| modal_step_min_ps | 0.624 | 0.688 | 0.499 | 0.745 | 0.738 | 0.889 | 0.468 | at least 0 |
| Least range with the partner low, ps | 48.13 | 60.59 | 39.68 | 59.01 | 51.31 | 59.77 | 40.18 | |
| level_low_mv | 171.9 | 140.7 | 193.2 | 159.1 | 156.8 | 122.4 | 217.6 | |
| level_high_mv | 251.5 | 217.7 | 274.3 | 235.4 | 240.3 | 196.2 | 295.6 | |
| static_crosstalk_mv | 2.71 | 3.06 | 2.62 | 2.62 | 3.42 | 3.61 | 3.46 | at most 5 |

The least range lies on a partner-high rising edge at every corner and the largest step on a partner-low falling edge. ff_slow_passives misses the range by 0.3 ps: its high poly resistance raises both levels, which compresses the partner's pulse on partner-high edges further (driver notes, section 5.9). ss_fast_passives gives the lowest levels and the smallest near-end swing, 73.8 mV against 77.1 mV at ss, so the slow-corner eye height, which the lane holds and which was not run at the crossings, has its tightest case there. ff_slow_passives brings the static mode crosstalk closest to its limit.

The first driver's schematic, with four partner-low edges, gave a largest step of 4.95 ps at ss_cold, the step from code 0 to 1 on a rising edge, where its code-zero readings of rising and falling edges lay 29.6 ps apart. On the drawn gate-low driver the rising and falling edges' code-zero readings at ss_cold lie within 6.8 ps of each other over the eight edges, and the largest step is 2.69 ps.

The driver_mux design bench (benches/blocks/driver_mux.sp) is the driver bench with each driver fed as tx_slice feeds it, by its own tx_final_mux (q and qb into a and ab, the partner's into b and bb), clocked at 1 GHz through kit clock inverters and fed from kit buffers, with its edges three bits apart. Its locked columns come from the clean-clone CI run of 32230b9, in which the same deck ran as the driver bench, and the crossings from `signoff sim` of the crossed configuration on that commit, where it also ran under the name driver, one corner a run beside that CI run. The levels and crosstalk are operating points with static inputs and match the driver bench's.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|---|---|---|
| modal_range_ps | 26.83 | 34.26 | 21.20 | 35.14 | 29.03 | 35.41 | 20.44 | at least 20 |
| modal_step_ps | 2.310 | 2.817 | 1.997 | 3.590 | 2.200 | 2.680 | 2.112 | at most 3 |
| modal_step_min_ps | 0.702 | 0.780 | 0.506 | 0.897 | 0.717 | 0.913 | 0.416 | at least 0 |
| Least range with the partner low, ps | 50.56 | 63.14 | 42.24 | 54.28 | 49.73 | 62.12 | 42.93 | |
| Code-zero readings, least and largest of the eight edges, ps | -5.11, +12.46 | -1.16, +9.24 | -3.52, +10.42 | -26.53, +28.04 | -6.47, +12.33 | -0.69, +8.84 | -3.52, +12.05 | |

Behind the multiplexers the least range lies on a partner-high rising edge at every corner, and ff_slow_passives keeps 20.44 ps. ss_cold misses the step row: its largest step, 3.59 ps, lies on a rising edge with the partner low (section 4.5), where the rising and falling edges' code-zero readings lie 54.6 ps apart against 6.8 ps in the driver bench. At every other corner the largest step lies on a partner-low edge within the limit.

### 3.2 Serializer

serializer_divider and serializer_dcd give the figures below. The dcd bench's clock comes from kit buffers, whose high time is printed with it.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|
| ck250 and ck500 first rise, ck edge after reset (both resets) | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| Largest ck250 or ck500 level in reset, mV | 1.1 | 1.1 | 1.2 | 0.8 | 1.7 | 1.1 | 1.2 |
| ck500 rise after ck rise, ps | 110.6 | 152.6 | 85.2 | 142.9 | 107.5 | 152.6 | 85.2 |
| ck500 complement skew, ps | 11.03 | 8.13 | 7.17 | 14.33 | 6.64 | 8.13 | 7.17 |
| ck250 complement skew, ps | 5.01 | 2.69 | 2.93 | 4.60 | 2.88 | 2.69 | 2.93 |
| Bench clock high time, ps | 491.0 | 494.7 | 487.9 | 482.3 | 492.3 | 494.7 | 487.9 |
| q high and low time, 1010, ps | 495.8, 504.6 | 497.4, 503.0 | 498.2, 502.2 | 488.8, 511.8 | 500.9, 499.4 | 497.4, 503.0 | 498.2, 502.2 |
| q/qb skew, q rising and q falling, ps | 1.85, -1.23 | 1.24, -0.17 | -0.58, 0.93 | 7.41, -6.54 | -2.68, 3.27 | 1.24, -0.17 | -0.58, 0.93 |
| q edge 20-80 %, rise and fall, ps | 44.8, 42.3 | 53.9, 57.1 | 38.7, 34.1 | 54.5, 48.8 | 45.0, 43.7 | 53.9, 57.1 | 38.7, 34.1 |
| Energy, 1010 at 2 Gb/s, pJ/bit | 0.381 | 0.348 | 0.432 | 0.330 | 0.365 | 0.348 | 0.432 |

### 3.3 Deserializer and receive divider

The deserializer bench gives the figures below. Its ss and ff columns are those of the passives crossings (section 2).

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|
| Bit errors, failed checks | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| ck500 and ck250 first rise, ck edge after reset | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| ck to ck500, rise and fall, ps | 194.4, 192.0 | 248.2, 277.5 | 152.4, 146.6 | 268.7, 256.3 | 173.6, 180.0 | 248.2, 277.5 | 152.4, 146.6 |
| Latest and earliest passing d delay after ckb, ps | 582, -326 | 604, -267 | 567, -363 | 608, -258 | 580, -347 | 604, -267 | 567, -363 |
| Hold margin, early phase, ps | 156 | 97 | 193 | 88 | 177 | 97 | 193 |
| Setup margin, late phase, ps | 132 | 154 | 117 | 158 | 130 | 154 | 117 |
| ck250 to q, latest, ps | 269.6 | 370.8 | 194.3 | 381.2 | 227.8 | 370.8 | 194.3 |

### 3.4 Slicer, trim DAC and reference

slicer_timing, slicer_flipcode and slicer_reference give the figures below. The flip code is the trim code at which a 112 mV input flips the decision, so it follows the reference (0.28 VDRV) and the slicer offset.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|
| Clock to q, 2 mV, ps | 269.8 | 360.8 | 213.3 | 376.5 | 269.9 | 360.7 | 213.4 |
| Clock to q, 20 mV, ps | 238.0 | 314.5 | 188.5 | 305.1 | 228.0 | 314.5 | 188.5 |
| Latest passing d delay less clock to q at 2 mV, ps | 312 | 243 | 354 | 232 | 310 | 243 | 354 |
| Offset at trim code zero, mV | -1.79 | -1.53 | -2.37 | -1.09 | -2.07 | -1.46 | -2.43 |
| Hysteresis, uV | 6.3 | -99.4 | 0.5 | 18.8 | -16.6 | -98.4 | 3.9 |
| Sensitivity, 500 ps, uV | 3.8 | 44.3 | 8.4 | 95.1 | 55.3 | 36.2 | 16.8 |
| Kickback at the pad, peak-to-peak, mV | 4.61 | 3.38 | 6.32 | 3.43 | 4.94 | 3.41 | 6.25 |
| Slicer supply current, uA | 177.7 | 181.6 | 187.4 | 158.0 | 187.1 | 181.6 | 187.4 |
| Flip code at 112 mV | 1 | 4 | -2 | 4 | -3 | 4 | -2 |
| Reference, 30 mm tap, mV | 112.0 | 106.4 | 117.7 | 106.4 | 117.6 | 106.4 | 117.6 |
| Reference over VDRV, 30 mm tap | 0.2801 | 0.2799 | 0.2801 | 0.2801 | 0.2800 | 0.2800 | 0.2801 |
| Reference over VDRV, 8 mm tap (working-folder deck) | 0.4104 | 0.4097 | 0.4105 | 0.4103 | 0.4099 | 0.4099 | 0.4103 |
| Reference output resistance, kohm | 4.92 | 5.97 | 4.11 | 5.64 | 4.43 | 4.77 | 5.32 |
| Reference ripple, four slicers, peak-to-peak, mV | 0.42 | 0.32 | 0.52 | 0.36 | 0.39 | 0.40 | 0.42 |

### 3.5 Forwarded clock receiver and multiplexer

rxclock_receiver and rxclock_mux give the figures below, with the gain from the working-folder deck. The receiver's duty-cycle error is the high time of its output less 500 ps.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|
| Gain of the two linear stages at 1 GHz | 48.0 | 40.0 | 48.3 | 18.5 | 45.1 | 39.8 | 48.9 |
| Gain to the first limiting stage at 1 GHz | 257 | 188 | 296 | 54 | 257 | 186 | 300 |
| Input bias (trip point), mV | 874 | 865 | 920 | 801 | 900 | 865 | 920 |
| Receiver delay at 30, 50 and 80 mV, ps | 407, 373, 344 | 512, 470, 435 | 286, 265, 246 | 694, 625, 566 | 337, 313, 292 | 517, 477, 439 | 285, 263, 244 |
| Receiver duty-cycle error at 30, 50 and 80 mV, ps | -2.5, -6.3, -7.0 | 2.4, -0.2, -2.4 | -2.9, -6.3, -8.6 | 12.7, 18.7, 7.2 | 0.8, -2.1, -3.5 | 1.8, 1.0, -2.2 | -3.7, -7.1, -8.9 |
| Receiver supply current at 50 mV, uA | 497 | 469 | 628 | 386 | 595 | 471 | 621 |
| Multiplexer delay, rise and fall, ps | 133.8, 135.4 | 176.1, 176.7 | 103.8, 105.2 | 171.7, 172.1 | 128.5, 130.9 | 176.1, 176.7 | 103.8, 105.2 |
| Multiplexer ck duty-cycle error, ps | 0.2 | 2.6 | -2.0 | -6.1 | 5.2 | 2.6 | -2.0 |
| Multiplexer ck and ckb skew, rise and fall, ps | -0.7, 0.8 | -0.2, -0.7 | 0.3, 1.2 | -3.4, 0.9 | 2.5, -0.8 | -0.2, -0.7 | 0.3, 1.2 |

### 3.6 Coded clock delay

The rxclock_delay bench gives the figures below. Each figure runs over the 64 codes.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | Requirement |
|---|---|---|---|---|---|---|---|---|
| Range, code 63 less code 0, ps | 703.7 | 892.6 | 568.8 | 840.4 | 690.8 | 892.6 | 568.8 | at least 510 at ff |
| Mean step, ps | 11.17 | 14.17 | 9.03 | 13.34 | 10.96 | 14.17 | 9.03 | |
| Largest step, ps | 12.09 | 15.20 | 9.80 | 14.35 | 11.80 | 15.20 | 9.80 | at most 20 at ss |
| Smallest step, ps | 9.44 | 11.88 | 7.63 | 11.44 | 9.30 | 11.88 | 7.63 | above 0 |
| Smallest step of one edge alone, ps | 8.25 | 10.73 | 6.50 | 7.62 | 8.75 | 10.73 | 6.50 | |
| Change of the high time over the codes, ps | 3.89 | 3.96 | 3.45 | 9.34 | 1.88 | 3.96 | 3.45 | at most 10 |
| High time at code 0 less 500 ps, ps | -4.07 | -3.53 | -3.72 | -9.57 | 0.18 | -3.53 | -3.72 | |
| Insertion delay at code 0, ps | 824.6 | 1101 | 639.7 | 1056 | 784.9 | 1101 | 639.7 | |

Every requirement holds at the crossings. The high time moves by 9.34 ps over the codes at ss_cold, 0.66 ps inside its limit and more than twice its value at any locked corner.

### 3.7 Clock path and transmit replica

The rxclock_path bench gives the figures below. The receive path runs from the far clock pad through rx_clock_receiver, rx_clock_delay at code 0 and rx_clock_mux to a slicer's clock, and the replica from CKQ through tx_clock_delay to the serializer clock. The in-phase code of rx_clock_delay is trained modulo the UI, so the difference of the two paths is not held to a limit.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|
| Clock at the far pad, peak-to-peak, mV | 54.6 | 53.1 | 54.3 | 55.9 | 52.9 | 45.6 | 59.9 |
| Clock at the far pad, mean, mV | 116.5 | 103.4 | 121.9 | 112.1 | 103.0 | 80.7 | 151.5 |
| Receive path, pad to slicer clock, ps | 1327 | 1768 | 993 | 1855 | 1215 | 1771 | 995 |
| Replica, CKQ to serializer clock, ps | 512.0 | 664.4 | 359.9 | 808.7 | 441.4 | 677.0 | 353.4 |
| Difference, receive minus replica, ps | 815 | 1103 | 633 | 1046 | 773 | 1094 | 641 |
| Slicer clock duty-cycle error, ps | 3.8 | 9.2 | 6.1 | -1.1 | 10.8 | 10.8 | 6.5 |
| Slicer ck and ckb skew, rise and fall, ps | -0.76, 0.52 | -0.33, -1.23 | 0.28, 1.07 | -3.33, 0.43 | 2.23, -1.09 | -0.32, -1.23 | 0.28, 1.07 |
| Replica duty-cycle error, ps | 1.4 | -3.0 | 1.2 | -20.8 | -0.3 | -4.7 | 2.6 |
| Replica q and qb skew, rise and fall, ps | -0.24, 0.81 | 1.04, 0.42 | -0.74, -0.10 | 0.17, 3.17 | 1.02, -1.86 | 1.05, 0.42 | -0.74, -0.10 |
| Receiver supply current, uA | 360 | 337 | 476 | 267 | 455 | 339 | 469 |

The slicer clock holds the 15 ps duty budget at every corner. At ss_cold the receiver's own duty error (section 3.5) is largely offset by those of rx_clock_delay (-9.6 ps) and of the multiplexer (-6.1 ps).

The rxclock_delay and rxclock_path rows were run again at all four crossings on the committed rx_clock_delay and bench, after the parity node of rx_clock_delay changed polarity, and the tables hold those runs.

## 4. Misses

The table below lists the figures that miss a limit at a crossing, and one without a limit that moves far beyond its locked values. The sections after it give each failing case and what would mend it.

| Block | Bench | Corner | Figure | Value | Limit |
|---|---|---|---|---|---|
| tx_driver | driver | ff_slow_passives | modal range | 19.71 ps | at least 20 ps (specification) |
| tx_driver, tx_final_mux | driver_mux | ss_cold | largest modal step | 3.59 ps | at most 3 ps (specification) |
| rx_clock_receiver | rxclock_receiver | ss_cold | duty-cycle error at 50 mV | 18.7 ps | within 15 ps (design target) |
| tx_clock_delay | rxclock_path | ss_cold | duty-cycle error of the replica | -20.8 ps | none stated |
| tx_final_mux | serializer_dcd | ss_cold, ff_hot_low | q/qb skew | 7.41 ps, 3.27 ps | 1 ps (design target, already missed at tt) |
| tx_clock_divider | serializer_divider | ss_cold | ck500 complement skew | 14.33 ps | 12 ps (serializer notes) |

### 4.1 Modal range at ff_slow_passives

At ff_slow_passives the least modal range is 19.71 ps, on a rising edge with the partner high, against the specification's 20 ps. The bank was sized between the largest step at ss (2.941 ps) and the least range at ff (20.37 ps), and at the locked corners the two limits leave a window of a few per cent (driver notes, section 5.9). High poly resistance in the terminations raises the near-end levels by 21 to 24 mV against ff, and the partner's pulse at the high level, which carries the odd mode on partner-high edges, shrinks with them. A mend needs more range at ff without more step at ss, which the driver notes found no way to give with the named sub-drivers. The row stands in signoff/pending.

### 4.2 Clock receiver gain at ss_cold

At ss_cold the two self-biased linear stages of rx_clock_receiver give a small-signal gain of 18.5 at 1 GHz, against 40.0 at ss and 48.0 at tt, and the gain to the first limiting stage falls from 188 to 54. The input stage biases itself at 801 mV, where cold thresholds at 1.71 V leave both of its devices little overdrive. The receiver's output then has a duty-cycle error of 18.7 ps with 50 mV at the pad and 12.7 ps with 30 mV, against the 15 ps budget of the sampling clock, and its delay grows to 625 ps (470 ps at ss). Every other crossing keeps the duty error within 9 ps.

tx_clock_delay copies the receiver behind its divider, and its output shows the same loss of gain. At ss_cold the replica's duty-cycle error is -20.8 ps (-3.0 ps at ss), and it clocks the final multiplexers, whose bit widths follow the clock's high and low times (section 3.2). Even and odd bits would then differ by about 21 ps.

A mend needs more linear gain at the cold, low-supply corner, for example a third self-biased linear stage or low-threshold devices in the two linear stages, in the receiver and in its copy in tx_clock_delay alike.

### 4.3 Final multiplexer skew at ss_cold and ff_hot_low

The q/qb skew of tx_final_mux is +7.41 ps on rising q and -6.54 ps on falling q at ss_cold, and -2.68 and +3.27 ps at ff_hot_low, against the design target of 1 ps. The locked corners already miss it (1.85 ps at tt), and signoff/pending lists it as final_mux_skew. The opposite signs on the two edges mean that q and qb cross away from vdd/2, and the sign changes between the two crossings. At ss_cold the odd sub-drivers on the true and complement paths are therefore 7 ps apart at their inputs, and in driver_mux's clock 12 to 13 ps, which sets the modal step miss of section 4.5. The trim or resizing of the mid buffers that the serializer notes (section 5) propose must centre the skew between ss_cold and ff_hot_low, not between ss and ff.

The 1010 pattern at q has a high time of 488.8 ps and a low time of 511.8 ps at ss_cold. That follows the bench's own clock, whose high time falls to 482.3 ps there, so it is not a figure of the serializer.

### 4.4 Divider complements at ss_cold

The ck500 complement of tx_clock_divider trails ck500 by 14.33 ps at ss_cold, beyond the 12 ps that the serializer notes state (11.03 ps at tt). The 4:2 stage that ck500 times has 547 ps of setup slack at ss, so it costs no timing, and the divider starts on the third ck edge at every crossing. Either the notes take the crossing's figure or the two slave stages are balanced at ss_cold.

### 4.5 Modal step at ss_cold behind the final multiplexer

At ss_cold driver_mux's largest modal step is 3.59 ps, from code 6 to 7 on a rising edge with the partner low, against the specification's 3 ps. The step misses at ss_cold behind the final multiplexer; with ideal inputs the driver bench gives 2.693 ps there. The multiplexer's q and qb cross vdd/2 12 to 13 ps apart at ss_cold in the bench's clock, the rising output late (section 4.3), so on a rising partner-low edge the partner's odd unit turns off before its even unit turns on, and the edge reads -26.5 ps at code zero. The steps grow to about 3.6 ps where the edge's modal delay passes between about -14 and -2 ps. Three sizings of tx_final_mux that moved q's rising edge ahead brought ss_cold to 2.47 to 3.36 ps but took the step at ss to 3.07 and 3.51 ps or the range at ff to about 17 ps (driver notes, section 5.10), because the multiplexer's skew drifts by about 13 ps between ss and ss_cold. The row stands in signoff/pending as crossed_modal_step.

## 5. Not run

The lane benches (lane30, lane8), the fext, model, droop and offset benches were not run at the crossings, so no eye, bit-error, trained-FEXT, droop or offset figure is given for them. The dies at opposite corners are the model's case. The longer design benches of the same blocks (serializer_prbs, serializer_latch, slicer_trim and rxclock_settle) were not run, so the trim DAC's full scale and step at the crossings and the start-up of the clock receiver and replica bias are not given here.
