# Far-end crosstalk bench

## 1. Bench

The fext bench (`python3 -m lenmodo.fext`, run by signoff at each corner) measures the far-end crosstalk that a toggling wire leaves on its quiet partner, with the encoded pair on transistors. It takes the model's FEXT over every code from `model.fext_table(corner, codes)`, trains the logic on the link model of the same run, and runs the pair at code 0, at the logic's code and at one code either side of it (clipped to 0 and 31). At each code every wire is the quiet victim in turn, once held low and once held high, so a code costs four transients. Each transient is its own ngspice run (section 7.1), under KLU with a 5 ps maximum step. The bench prints the transistor figures beside the model's at the same codes (section 3).

The deck holds the blocks below, written by `fext_deck` in `lenmodo/fext.py`.

| Instance | Block | Connection |
|---|---|---|
| Xmux0, Xmux1 | tx_final_mux | d0 and d1 from PWL or DC sources through 1 kohm with 60 ps edges, clocked by ckq and ckqb from kit clock buffers (clkbuf_4) fed through 50 ohm |
| Xdrv0, Xdrv1 | tx_driver_straps | q and qb of both multiplexers, partner inputs exchanged as in tx_slice; code4 to code0 static through 1 kohm |
| Xbias | tx_gate_bias | only for a driver with a vgl port (section 8) |
| Xpad0, Xpad1 | pad_esd | near-end pads |
| Xterm0 | pi_termination | near end |
| Xpair | channel_pair_30mm | far return on its own node (vss_far) |
| Xpad2, Xpad3 | pad_esd | far-end pads, on a far-end supply referred to vss_far |
| Xterm1 | pi_termination | far end, to vss_far |
| Xdecap0, Xdecap1 | vdrv_decap | one a wire on the 0.4 V rail, which is fed through 0.1 ohm and 0.5 nH |

The data passes through the final multiplexer rather than PWL sources at the driver inputs, so the drivers see the real q and qb edges and their skew. tx_driver_straps is the drawn driver's wrapper with its strap resistance (layout notes), and signoff gives it the extracted tx_driver. The deck names the driver's nets from the wrapper's own port list, so a port that the deck has no net for stops the run.

## 2. Stimulus

The quiet wire's multiplexer inputs are held at the victim's level from time zero, both at 0 V for a quiet-low victim and both at VDD for a quiet-high one. The partner's multiplexer toggles 1010 at 2 Gb/s when its d0 rises and goes high for good when its d1 rises. Each input changes in the middle of the clock phase in which its latch is opaque, so every change reaches q one whole bit later. The schedule is given below.

| Time | Partner | Used for |
|---|---|---|
| 0 to 5.5 ns | low | quiet level with the partner low, from 4.5 to 5.5 ns |
| 5.5 ns | d0 rises, 1010 from the next clock edge | |
| 5.5 to 14.0 ns | 8 periods of 1010 (16 bits) | steady-state window after the first 3 periods |
| 14.0 ns | d1 rises, high from the next clock edge | |
| 17.0 to 18.0 ns | high | quiet level with the partner high |

The operating point can leave a multiplexer latch holding a one, which the first clock edges put right by 1.3 to 1.7 ns, so the low stretch is long enough for the rail and the far end to settle after such a start (section 7.2). Each victim level has its own transient, because a wire's own step leaves a slow tail at the far end (section 7.4).

## 3. Figures

### 3.1 Peak FEXT and the ratio

The victim's far-end pad voltage is taken against vss_far. Its settled level over the last nanosecond of each steady stretch must stay within 0.3 mV peak-to-peak, and the quiet level is the mean of the two settled levels, so the driver's static crosstalk counts half each way. The steady-state window is set by the aggressor's far-end crossings of its own mid-level between the two settle stretches. It runs from a quarter period before the fourth rising crossing to a quarter period before the last one, which is the step into the steady-high stretch. The peak FEXT of a victim is its largest deviation from its quiet level inside that window. At each code and victim level the worse of the two wires counts.

The fext ratio is taken for each victim level apart, as the worse wire's peak at the logic's code over the worse wire's peak at code 0 with the victim at the same level, and the bench prints the worse of the two ratios as fext_ratio. The specification's row asks that the crosstalk on a quiet victim after training be at most 35 % of its value at code zero, and a quiet-low and a quiet-high victim are different victims with different code-zero values. The quiet-high victim meets the dead zone of VGL (Lenmodo architecture, section 1), so its crosstalk can stay where the low victim's falls. Dividing the worse trained peak by the worse code-zero peak would set one victim's trained value against the other's code-zero value, and a large code-zero value at one level could hide a high level that training does not help. The ratio of each level holds each victim to its own value.

### 3.2 Same-sign part

The victim's deviation from its quiet level is averaged over one bit (500 ps) centred on each rising mid-level crossing of the partner at the far end, and again on each falling one, over the steady-state periods. Half the sum of the two means is the part that keeps its sign on both partner edges, which no modal code cancels, and half their difference is the part that changes sign. The static crosstalk falls in the second. The same-sign figure is the value of largest size of that mean waveform over the bit, with its sign, and the bench prints the worse of both wires and both victim levels at the logic's code. The architecture's target for it is at most 0.7 mV at every corner.

### 3.3 Best code

The code score is the worse of the two level ratios at that code, the figure that fext_ratio would read if the logic had trained there. best_code_offset is the code of least score among the logic's code and the codes either side, less the logic's code, with the lower code winning a tie. A value of 0 says that the logic trained on the transistors' best code of the three.

### 3.4 Model figures

`model.fext_table(corner, codes, length_mm=30)` returns, for each code, the worse wire's peak far-end deviation with the victim quiet low and quiet high and the far-end same-sign part with the victim low, all in volts. The bench calls it once for all 32 codes before it trains the logic, because the model's characterisation writes the parameter file that the logic trains on and one call serves whatever code the logic picks. The model's figures are worked out from its table by the same functions as the transistors' and printed under the same names with the prefix model_. The bench stops with an Error line when the model can't be imported, has no fext_table, or gives a table with a code, a level or a finite value missing. It does not fall back on the model's older fext_figures.

### 3.5 Printed figures

The bench prints the figures below. Every transistor figure comes from the corner's transistor decks (extracted tx_driver, other blocks from their schematics), and every model_ figure from the link model of the same run's block characterisation.

| Figure | Meaning |
|---|---|
| trained_code | pair 0's modal code from the logic's MODAL on the link model of this run |
| fext_code0_low_mv, fext_code0_high_mv | peak FEXT at code 0, worse wire, victim low and high |
| fext_trained_low_mv, fext_trained_high_mv | the same at the logic's code |
| fext_code0_mv, fext_trained_mv | the worse of both levels at code 0 and at the logic's code |
| fext_ratio_low, fext_ratio_high | ratio of each victim level (section 3.1) |
| fext_ratio | the worse of fext_ratio_low and fext_ratio_high, which the specification's rows judge |
| fext_ratio_level, fext_ratio_wire | victim level of fext_ratio (0 low, 1 high) and the worse wire there |
| fext_ratio_below, fext_ratio_above | code score one code below and above the logic's code, where that code exists |
| same_sign_mv | same-sign part at the logic's code, signed, worse of wires and levels (section 3.2) |
| same_sign_low_mv, same_sign_high_mv | the same for each victim level, worse wire |
| best_code_offset | least-score code of the three less the logic's code (section 3.3) |
| model_... | the same figures from the model's fext_table (no wire figure; the model's same-sign part is the victim-low one) |
| model_least_code | the model's least-score code over all 32 codes |
| transients, cpu_seconds_per_transient | ngspice runs of the bench and the mean CPU of one, start-up included |
| cpu_seconds_bench | CPU of the whole bench with its characterisation and training |

A run fails with a message that names the cause when a settle window is not settled or lies outside the data, when the aggressor swings less than 10 mV, when its rising crossings are not 1 ns apart within 10 %, when it does not fall exactly once between two rising crossings, when fewer than three whole periods remain, when a bit centred on an edge runs outside the data, or when a probe column is missing.

### 3.6 Sweep outside CI

`make fext-sweep` runs the bench at tt, ss and ff with every code on transistors, and writes a results file for each corner in its run folder. signoff starts the bench without arguments, so the sweep is asked for through the environment, as given below. `python3 -m lenmodo.fext --sweep FILE` does the same in a run folder that signoff has set up.

| Variable | Value | Effect |
|---|---|---|
| LENMODO_FEXT_SWEEP | results file name, relative to the run folder | every code instead of the logic's three, with the model's table over the same codes |
| LENMODO_FEXT_CODES | codes with commas between them | only these codes and code 0, to try the machinery; the bench stops if this is set without a sweep |

A sweep prints each code's transistor and model figures, the two best codes of each by the score of section 3.3 (least_code, second_code, model_least_code, model_second_code), and the largest difference between model and transistors over the codes, in mV, for the peak with the victim low and with it high and for the same-sign part with the victim low (the model's only one), and the largest of the three (largest_difference_mv). signoff exits non-zero after a sweep because no row's figure is printed, so the target holds each corner to its results file, which the bench writes only after every code has run. It then prints the comparison of the three files again (`--compare`) and redraws doc/fext_vs_code.png from them (`--plot`). The plot gives each corner its own panel, titled with the driver view that the run simulated, which the bench reads from the run's netlist (signoff heads an extracted tx_driver with a comment naming it). The results file holds the columns below, in mV.

| Column | Meaning |
|---|---|
| corner, view, code | corner name, driver view (extracted or schematic), modal code |
| low0_mv, low1_mv, high0_mv, high1_mv | peak FEXT with wire 0 or 1 quiet low or high |
| same_sign_low_mv, same_sign_high_mv | same-sign part with the victim low and high, worse wire |
| model_low_mv, model_high_mv, model_same_sign_mv | the model's fext_table at the code |

The full sweep costs 128 transients a corner, 38 CPU minutes at tt with the characterisation (section 6), so about two CPU hours for the three corners.

## 4. FEXT against code

### 4.1 Schematic driver, victim low

The table below was the transistor reference for the model's FEXT against code before the driver was drawn. Each entry is the peak FEXT in mV with the named wire quiet and low, from the bench's sweep of that time on the schematic driver at each corner (one `--sweep` run a corner, victim low only, before the victim-high runs and the same-sign part were added). The two victims agree within 0.15 mV at every code and corner.

| Code | tt, wire 0 | tt, wire 1 | ss, wire 0 | ss, wire 1 | ff, wire 0 | ff, wire 1 |
|---|---|---|---|---|---|---|
| 0 | 10.72 | 10.75 | 8.17 | 8.14 | 9.17 | 9.22 |
| 1 | 9.94 | 10.09 | 7.37 | 7.36 | 8.54 | 8.46 |
| 2 | 9.29 | 9.30 | 6.58 | 6.58 | 7.85 | 7.84 |
| 3 | 8.49 | 8.37 | 6.00 | 5.99 | 7.15 | 7.16 |
| 4 | 7.72 | 7.72 | 6.35 | 6.33 | 6.48 | 6.49 |
| 5 | 8.02 | 7.91 | 6.67 | 6.69 | 6.25 | 6.15 |
| 6 | 8.31 | 8.32 | 7.03 | 7.06 | 6.59 | 6.57 |
| 7 | 8.75 | 8.82 | 7.44 | 7.42 | 6.91 | 6.81 |
| 8 | 9.41 | 9.40 | 7.84 | 7.82 | 7.33 | 7.27 |
| 9 | 9.89 | 9.99 | 8.28 | 8.31 | 7.75 | 7.73 |
| 10 | 10.70 | 10.71 | 8.85 | 8.88 | 8.31 | 8.31 |
| 11 | 11.35 | 11.35 | 9.57 | 9.54 | 8.98 | 8.99 |
| 12 | 12.18 | 12.16 | 10.31 | 10.31 | 9.74 | 9.62 |
| 13 | 13.11 | 13.12 | 11.12 | 11.07 | 10.52 | 10.40 |
| 14 | 13.97 | 13.85 | 11.91 | 11.87 | 11.27 | 11.32 |
| 15 | 14.81 | 14.72 | 12.70 | 12.65 | 12.17 | 12.25 |
| 16 | 15.67 | 15.70 | 13.50 | 13.45 | 13.14 | 13.10 |
| 17 | 16.56 | 16.56 | 14.30 | 14.27 | 13.94 | 14.00 |
| 18 | 17.30 | 17.37 | 15.09 | 15.03 | 14.81 | 14.90 |
| 19 | 18.27 | 18.29 | 15.85 | 15.84 | 15.77 | 15.78 |
| 20 | 19.07 | 19.01 | 16.66 | 16.62 | 16.67 | 16.65 |
| 21 | 19.87 | 19.98 | 17.42 | 17.40 | 17.57 | 17.53 |
| 22 | 20.82 | 20.73 | 18.17 | 18.19 | 18.44 | 18.41 |
| 23 | 21.65 | 21.67 | 18.90 | 18.91 | 19.29 | 19.26 |
| 24 | 22.37 | 22.37 | 19.69 | 19.67 | 20.13 | 20.14 |
| 25 | 23.22 | 23.32 | 20.40 | 20.40 | 21.01 | 21.06 |
| 26 | 24.01 | 24.03 | 21.14 | 21.13 | 22.01 | 21.98 |
| 27 | 24.93 | 24.91 | 21.85 | 21.80 | 22.84 | 22.88 |
| 28 | 25.69 | 25.59 | 22.53 | 22.53 | 23.74 | 23.72 |
| 29 | 26.34 | 26.33 | 23.16 | 23.19 | 24.61 | 24.68 |
| 30 | 27.05 | 27.06 | 23.79 | 23.83 | 25.58 | 25.52 |
| 31 | 27.88 | 27.87 | 24.53 | 24.42 | 26.42 | 26.36 |

The code of least FEXT and the ratio it reaches are given below (worse victim, same sweeps). The ratio misses the specification's 0.35 at every corner, and the stretch target of 0.20 with it.

| Corner | Code 0, mV | Code of least FEXT | Least FEXT, mV | Ratio |
|---|---|---|---|---|
| tt | 10.75 | 4 | 7.72 | 0.719 |
| ss | 8.17 | 3 | 6.00 | 0.735 |
| ff | 9.22 | 5 | 6.25 | 0.678 |

The plot below, doc/fext_vs_code.png, still shows these schematic sweeps. `make fext-sweep` redraws it from the drawn driver's sweeps at the three corners (section 3.6).

![FEXT against modal code](../fext_vs_code.png)

The code of least FEXT lies well below the code at which the predriver delay (about 1.1 ps a unit at tt, encoded-driver note) reaches the channel's 11.46 ps modal skew. At tt that is near code 10, where the FEXT is 10.71 mV, no better than at code 0 (section 5).

### 4.2 Drawn driver at tt

The drawn driver was swept once at tt (`LENMODO_FEXT_SWEEP` under `signoff sim`, extracted driver, section 6), with both victim levels. The table below gives the worse wire's peak FEXT and same-sign part for each code and victim level, the code score of section 3.3 with the level that sets it, and, in the last three columns, the committed link model through the run-time stand-in of section 6 (not the model's own fext_table). The two wires agreed to the printed digit at every code.

| Code | Low, mV | High, mV | Score | Same-sign, low, mV | Same-sign, high, mV | Model low, mV | Model high, mV | Model same-sign, mV |
|---|---|---|---|---|---|---|---|---|
| 0 | 10.28 | 7.52 | 1.000 (low) | -7.32 | -2.82 | 4.95 | 5.10 | +0.41 |
| 1 | 9.53 | 7.26 | 0.965 (high) | -7.35 | -2.83 | 4.36 | 4.84 | +0.42 |
| 2 | 9.07 | 7.09 | 0.943 (high) | -7.39 | -2.84 | 3.97 | 4.66 | +0.43 |
| 3 | 8.31 | 6.80 | 0.904 (high) | -7.43 | -2.84 | 3.38 | 4.40 | +0.43 |
| 4 | 8.00 | 6.62 | 0.880 (high) | -7.47 | -2.84 | 2.99 | 4.22 | +0.43 |
| 5 | 8.51 | 6.33 | 0.842 (high) | -7.51 | -2.85 | 2.39 | 3.95 | -0.47 |
| 6 | 8.86 | 6.19 | 0.862 (low) | -7.57 | -2.86 | 1.98 | 3.76 | -0.51 |
| 7 | 9.41 | 5.92 | 0.915 (low) | -7.62 | -2.88 | 1.36 | 3.55 | -0.57 |
| 8 | 9.83 | 5.74 | 0.956 (low) | -7.69 | -2.90 | 0.91 | 3.39 | -0.61 |
| 9 | 10.49 | 5.45 | 1.021 (low) | -7.75 | -2.91 | 0.92 | 3.18 | -0.68 |
| 10 | 10.97 | 5.26 | 1.067 (low) | -7.80 | -2.93 | 1.21 | 3.04 | -0.72 |
| 11 | 11.71 | 4.95 | 1.139 (low) | -7.87 | -2.95 | 1.71 | 2.82 | -0.78 |
| 12 | 12.19 | 4.81 | 1.186 (low) | -7.93 | -2.96 | 2.05 | 2.69 | -0.82 |
| 13 | 12.98 | 4.54 | 1.263 (low) | -8.00 | -2.98 | 2.61 | 2.48 | -0.89 |
| 14 | 13.50 | 4.37 | 1.313 (low) | -8.07 | -2.99 | 2.98 | 2.35 | -0.93 |
| 15 | 14.32 | 4.08 | 1.393 (low) | -8.14 | -3.00 | 3.58 | 2.15 | -1.01 |
| 16 | 15.03 | 3.89 | 1.462 (low) | -8.24 | -3.02 | 4.13 | 1.97 | -1.07 |
| 17 | 15.87 | 3.64 | 1.544 (low) | -8.31 | -3.03 | 4.78 | 1.77 | -1.15 |
| 18 | 16.43 | 3.51 | 1.598 (low) | -8.38 | -3.04 | 5.20 | 1.64 | -1.20 |
| 19 | 17.28 | 3.32 | 1.681 (low) | -8.44 | -3.04 | 5.83 | 1.45 | -1.28 |
| 20 | 17.82 | 3.24 | 1.734 (low) | -8.51 | -3.04 | 6.26 | 1.32 | -1.34 |
| 21 | 18.67 | 3.24 | 1.817 (low) | -8.58 | -3.04 | 6.94 | 1.30 | -1.43 |
| 22 | 19.22 | 3.42 | 1.869 (low) | -8.63 | -3.04 | 7.38 | 1.30 | -1.49 |
| 23 | 20.07 | 3.69 | 1.952 (low) | -8.68 | -3.03 | 8.05 | 1.30 | -1.58 |
| 24 | 20.64 | 3.89 | 2.008 (low) | -8.77 | -3.02 | 8.52 | 1.30 | -1.65 |
| 25 | 21.47 | 4.16 | 2.089 (low) | -8.84 | -3.00 | 9.20 | 1.31 | -1.75 |
| 26 | 21.99 | 4.33 | 2.139 (low) | -8.90 | -2.99 | 9.65 | 1.52 | -1.82 |
| 27 | 22.78 | 4.61 | 2.216 (low) | -8.96 | -2.96 | 10.34 | 1.83 | -1.94 |
| 28 | 23.28 | 4.78 | 2.264 (low) | -9.01 | -2.96 | 10.76 | 2.02 | -2.01 |
| 29 | 24.02 | 5.05 | 2.337 (low) | -9.09 | -2.92 | 11.43 | 2.32 | -2.12 |
| 30 | 24.49 | 5.22 | 2.382 (low) | -9.15 | -2.91 | 11.84 | 2.51 | -2.19 |
| 31 | 25.20 | 5.48 | 2.452 (low) | -9.21 | -2.87 | 12.52 | 2.82 | -2.32 |

The two victim levels reach their least crosstalk at different codes. With the victim low the peak is least at code 4 (0.779 of code 0, as the earlier victim-low sweep found), and with it high it falls to 0.431 at codes 20 and 21. The score, the worse of the two ratios, is therefore least at code 5 (0.842) and next at code 6 (0.862), and the logic's code 8 lies three codes above it. The same-sign part with the victim low grows from -7.3 mV at code 0 to -9.2 mV at code 31, and with the victim high it stays at -2.8 to -3.0 mV, so neither level comes near the 0.7 mV target at any code. The sweep printed the comparison below.

| Figure | Value |
|---|---|
| least_code, second_code (transistors) | 5, 6 |
| model_least_code, model_second_code (committed model, stand-in) | 12, 13 |
| largest_difference_low_mv | 12.68 (code 31) |
| largest_difference_high_mv | 2.85 |
| largest_difference_same_sign_mv | 7.90 (code 4) |
| largest_difference_mv | 12.68 |

doc/fext_vs_code.png was not redrawn from this sweep, because ss and ff were not swept and its model curves would be the stand-in's.

## 5. Why the trained ratio misses

The victim's far-end deviation was split, over the steady-state periods, into the part that changes sign with the aggressor's edge and the part that keeps its sign on rising and falling edges. The first is what a modal delay can cancel. The second is not. The split is given below for wire 0 quiet (the same analysis of the sweep waveforms, schematic, run in a working folder).

| Corner, code | Peak, mV | Same-sign part, far end, mV | Sign-changing part, far end, mV | Same-sign part, near end, mV | Static crosstalk at the far end, mV |
|---|---|---|---|---|---|
| tt, 0 | 10.72 | -6.97 | -4.60 | -20.8 | 0.49 |
| tt, 4 | 7.72 | -7.17 | -1.32 | -21.1 | 0.61 |
| tt, 10 | 10.70 | -7.30 | +3.75 | -21.3 | 0.61 |
| ss, 0 | 8.17 | -5.83 | -3.90 | -14.0 | 0.09 |
| ss, 3 | 6.00 | -5.77 | -1.51 | -13.8 | 0.10 |
| ff, 0 | 9.17 | -5.71 | -4.63 | -19.8 | 0.79 |
| ff, 5 | 6.25 | -5.66 | -0.86 | -19.2 | 0.79 |

The static crosstalk is half the change of the victim's settled far-end level when its partner flips. The sign-changing part crosses zero between codes 4 and 5 at tt and ss, and between codes 5 and 6 at ff, and it grows by about 0.8 mV a code on either side.

The same-sign part holds near 7 mV at tt and near 5.7 mV at ss and ff at every code, so no code can bring the peak below it. It alone gives a ratio of 0.65 at tt, 0.71 at ss and 0.62 at ff. It is already present at the near-end pad, where the modes have not yet separated: at code 0 the quiet wire dips by 23.5 mV (tt) on every edge of its partner, against a near-end swing of 92 mV. It is a mode edge-shape mismatch in the driver. On each edge of the partner one sub-driver of the quiet wire turns on (E1 or O1) as the other turns off, and the two currents do not add to a constant. Probes in the sub-driver drains of a copy of tx_driver, in the same deck at code 0, gave the hand-over below.

| Corner | Unit current, mA | Turn-on half against turn-off half, ps | Turn-on 50 to 90 %, ps | Turn-off 50 to 10 %, ps | Least sum of the two, mA | Near-end dip, mV |
|---|---|---|---|---|---|---|
| tt | 3.00 (E1), 3.48 (O1) | 4.4 to 4.9 later | 21 to 26 | 13 | 2.44 | -23.5 |
| ss | 2.12, 2.48 | 4.8 to 5.2 later | 27 to 32 | 18 | 1.67 | -16.5 |
| ff | 3.88, 4.48 | 1.6 to 2.1 later | 18 to 22 | 11 | 3.33 | -22.1 |

The unit turning on crosses half its current up to 5 ps after the unit turning off, and its last half takes about twice as long, so the quiet wire loses a fifth to a quarter of a unit's current on every edge, for 20 to 35 ps at half depth (60 ps on the partner's rising edge at ss). The modal delay changes only the sign-changing part, so once that part is cancelled the dip remains on both kinds of edge.

The loss ratio plays no part. The channel's modes lose 5.018 and 4.971 dB at 1 GHz (modal loss ratio 0.991, channel note), a 0.5 % difference that leaves about 0.25 mV of the 48 mV far-end swing, and the static crosstalk of 0.1 to 0.8 mV is a seventh of the same-sign part or less. The VDRV rail moves by 7.2 mV peak-to-peak at tt while the partner toggles, dipping on its rising edges and overshooting on its falling edges, so its share falls in the sign-changing part.

## 6. Runs and CPU time

The bench ran once at tt with `signoff sim signoff/lenmodo.toml fext --corner tt` after `make layout`, so tx_driver is the extracted drawn driver. The model has no fext_table yet, and run as committed the bench stops at once with "Error: the model has no fext_table(corner, codes, length_mm)". The figures below come from a second run in which a stand-in for fext_table was added to the model at run time, outside the project. It computes the three quantities of section 3.4 on the committed link model (switched-conductance driver), so the model_ figures of that run are the committed model's and not those of the model's own fext_table. The transistor figures do not depend on it. The logic trained pair 0 to code 8 on the link model of the run (pairs 8 9 8 7), so the bench ran codes 0, 7, 8 and 9. The two wires gave the same figures to the printed digit at every code and level, since the deck is symmetric between them.

The peak FEXT of the worse wire at each code is given below (fext bench, tt, extracted driver).

| Code | Victim low, mV | Victim high, mV | Same-sign part, victim low, mV | Same-sign part, victim high, mV |
|---|---|---|---|---|
| 0 | 10.279 | 7.525 | -7.320 | -2.820 |
| 7 | 9.410 | 5.925 | -7.623 | -2.879 |
| 8 (logic) | 9.829 | 5.741 | -7.689 | -2.901 |
| 9 | 10.492 | 5.446 | -7.746 | -2.913 |

The bench's figures are given below, beside the committed model's through the stand-in.

| Figure | Transistors | Committed model, stand-in |
|---|---|---|
| fext_ratio_low | 0.956 | 0.183 |
| fext_ratio_high | 0.763 | 0.665 |
| fext_ratio (worse level) | 0.956 (victim low, wire 0) | 0.665 (victim high) |
| fext_ratio_below, fext_ratio_above (codes 7 and 9) | 0.915, 1.021 | 0.696, 0.623 |
| same_sign_mv | -7.69 (wire 1 quiet low) | -0.61 (victim low) |
| best_code_offset | -1 | +1 |
| model_least_code | | 12 |

The transistors' victim-low figures at codes 0 and 8 equal those of the earlier bench on the same driver (10.279 and 9.829 mV, ratio 0.9562), whose decks differ only in the victim-high runs. The row fails by the victim-low ratio, and training one code lower would give 0.915. The same-sign part is 7.3 to 7.7 mV with the victim low and 2.8 to 2.9 mV with it high, both far above the target of 0.7 mV, and it sets the victim-low ratio as section 5 found on the schematic driver.

The run made 16 transients at 14.9 s of CPU each (238 s), and the whole bench with its characterisation, the model and the logic's training took 421 s of CPU in 7.1 minutes of wall time, against 4.1 minutes for the earlier bench of four transients. A second run of the final form of the bench, with another bench running beside it, gave the same figures at 17.0 s a transient and 525 s for the bench.

A trial build that merged the model's pending change, which adds fext_table with four sub-driver units and their measured edges, ran the bench once more at tt. The logic again trained pair 0 to code 8 (pairs 8 7 10 8), and the transistor figures were the same to the printed digit. The model's own figures from that build are given below.

| Figure | Model's fext_table, trial build |
|---|---|
| model_fext_code0_low_mv, model_fext_code0_high_mv | 8.68, 7.43 |
| model_fext_trained_low_mv, model_fext_trained_high_mv | 7.86, 5.39 |
| model_fext_ratio_low, model_fext_ratio_high | 0.905, 0.724 |
| model_fext_ratio | 0.905 (victim low) |
| model_fext_ratio_below, model_fext_ratio_above | 0.862, 0.967 |
| model_same_sign_mv | -6.37 |
| model_best_code_offset | -1 |
| model_least_code | 6 |

That model's characterisation is longer, and the bench took 655 s of CPU (251 s of it in the 16 transients) in 11.0 minutes of wall time, which is at the edge of the ten CPU minutes that the bench may take a corner. A sweep costs 128 transients a corner. The two wires' runs agree exactly on this deck, which is symmetric between them, so running one wire would halve the transient cost (about 2 CPU minutes at tt). The bench keeps both, so that a driver or an operating point that is not symmetric shows.

The sweep of section 4.2 ran once at tt under `signoff sim` with LENMODO_FEXT_SWEEP set and the same stand-in. It made 128 transients at 16.7 s of CPU each, 38.2 CPU minutes for the whole run with its characterisation, in 38.7 minutes of wall time beside other jobs. It ran the bench as it stood before the results file held the same-sign part of each victim level apart, so its results file was written again in the present format from the run's own wave files by the present reader (a script in a working folder), with the model columns copied from the run's file. A sweep of codes 0, 4 and 8 alone (LENMODO_FEXT_CODES=4,8) ran before it to try the machinery and gave the same figures at those codes.

The schematic sweeps of section 4.1 cost 26 s of CPU a transient at tt, 44 s at ss and 21 s at ff, with two sweeps running side by side on a shared machine.

## 7. Design failures

### 7.1 Operating point carried from one transient to the next

The first sweep ran all codes of one victim in one ngspice run, changing the code sources with alter between transients. The operating point of a later transient was not that of a fresh run: the pads started at 0.21 to 0.30 V instead of 0.174 V (tt), and where a latch came up holding a one the aggressor gave an extra edge near 1.5 ns. Nine of the first 17 codes failed their settle or crossing checks. Every code and victim now has its own ngspice run with the code set in the netlist.

### 7.2 Wrong latch state at a fresh operating point

Even in its own run, the operating point left a latch of the partner's multiplexer (tt, code 1) or of both multiplexers (ss, code 0) holding a one, because the multiplexer selects an opaque latch at time zero and its keeper holds either state. The first clock edges put it right by about 1.7 ns, but at ss the far end still moved by 0.86 mV peak-to-peak from 2.5 to 3.5 ns while the rail recovered. The low stretch now ends at 5.5 ns, and only aggressor crossings after the low stretch count.

### 7.3 Time points lost in wrdata

At seven digits wrdata printed two time points a femtosecond apart, at the corners of the PWL sources, as equal, so the waveform reader refused the file. The bench writes twelve digits.

### 7.4 Both victim levels in one transient

A first form of the deck ran both victim levels in one 35 ns transient, the victim low for the first stretch and then, with the victim's inputs raised and the partner's dropped at 18 ns, the same stretch again with the victim high. It would have saved about 14 % of the transient CPU (24 s against two runs of 13 s, tt). The victim's own step left a slow tail at the far end: from 21.5 to 22.5 ns, 3 to 4 ns after the step, it still moved by 0.35 mV peak-to-peak and its mean by about 0.35 mV a nanosecond, so the settle check failed, and the drift would have run on through the toggling window. Handing the victim role to the wire that had just toggled meets the same tail, since the partner still moved by 0.2 mV peak-to-peak and its mean by 0.3 mV a nanosecond 3 ns after its own step into the high stretch. Each victim level now has its own transient with the victim's data held from time zero.

## 8. Driver with the gate-low rail

The driver now has the port list `a ab b bb code4 code3 code2 code1 code0 pad vdrv vgl vdd vss`, and the deck instantiates tx_gate_bias on vgl, vdrv, vdd and ground from the run's netlist, as built for it. The deck loads VGL with two drivers, where the bus puts eight on it, so the droop bench, not this one, holds VGL's ripple under a whole bus.

The pair is one cell twice with the partner inputs exchanged, and in every run with both wires as victims (section 6 and the CI run of the gate-low driver) the two wires gave the same figures to the printed digit. The bench in CI therefore runs wire 0 alone as the victim, eight transients a corner, and the sweep keeps both wires.

The clean-clone CI run, the last with both wires, gave the figures below on the extracted gate-low driver. The bench with wire 0 alone, run at tt afterwards (`signoff sim` with the machine nearly to itself), printed the same figures from 8 transients in 498 CPU seconds.

| Figure | tt | ss | ff |
|---|---|---|---|
| Logic's code | 7 | 3 | 7 |
| Peak FEXT at code 0, victim low and high, mV | 4.32, 5.05 | 2.39, 3.67 | 4.32, 5.12 |
| Peak FEXT at the logic's code, victim low and high, mV | 2.59, 3.88 | 1.68, 3.17 | 1.74, 4.10 |
| fext_ratio_low, fext_ratio_high | 0.599, 0.769 | 0.703, 0.865 | 0.402, 0.800 |
| Ratio one code below and above | 0.808, 0.743 | 0.916, 0.835 | 0.835, 0.776 |
| best_code_offset | +1 | +1 | +1 |
| same_sign_mv at the logic's code, victim low and high | -2.19, -1.57 | -1.64, -1.33 | -1.55, -1.32 |
| Model at the same codes: ratio, same-sign part, mV | 0.721, -1.73 | 0.854, -1.36 | 0.747, -1.19 |
| CPU seconds a transient, loaded machine | 23.6 | 23.8 | 23.0 |

The quiet-high victim sets the ratio at every corner. The 32-code sweep at tt (its codes 0 to 19 from a first `make fext-sweep` run that stopped at the bench's time-out of that run, now 90 minutes, and codes 20 to 31 from a second run) gave the ratios below for the worse wire, and the datasheet (section 5.2) plots all three corners.

| Code | 0 | 3 | 5 | 6 | 7 | 8 | 9 | 10 | 12 | 15 | 19 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Victim low | 1.00 | 0.71 | 0.54 | 0.54 | 0.60 | 0.64 | 0.71 | 0.75 | 0.91 | 1.21 | 1.60 |
| Victim high | 1.00 | 0.89 | 0.83 | 0.81 | 0.77 | 0.74 | 0.70 | 0.68 | 0.62 | 0.52 | 0.39 |

The two levels want codes far apart, so the worse of the two is least at code 9 (0.706). The model puts the same least at code 9 (0.663). The logic's MODAL counts hits with the victim low and trains near the quiet-low victim's least, two codes below.
