# Far-end crosstalk bench

## 1. Bench

The fext bench (`python3 -m lenmodo.fext`, run by signoff at each corner) measures the far-end crosstalk that a toggling wire leaves on its quiet partner, with the encoded pair on transistors. It takes the trained code and the model's two figures from `model.fext_figures(corner)`, runs the pair at code 0 and at that code with each wire quiet in turn, and prints the transistor figures beside the model's. Each code and victim is its own ngspice run (section 7.1), under KLU with a 5 ps maximum step.

The deck holds the blocks below, written by `fext_deck` in `lenmodo/fext.py`.

| Instance | Block | Connection |
|---|---|---|
| Xmux0, Xmux1 | tx_final_mux | d0 and d1 from PWL sources through 1 kohm with 60 ps edges, clocked by ckq and ckqb from kit clock buffers (clkbuf_4) fed through 50 ohm |
| Xdrv0, Xdrv1 | tx_driver | q and qb of both multiplexers, partner inputs exchanged as in tx_slice; code4 to code0 static through 1 kohm |
| Xpad0, Xpad1 | pad_esd | near-end pads |
| Xterm0 | pi_termination | near end |
| Xpair | channel_pair_30mm | far return on its own node (vss_far) |
| Xpad2, Xpad3 | pad_esd | far-end pads, on a far-end supply referred to vss_far |
| Xterm1 | pi_termination | far end, to vss_far |
| Xdecap0, Xdecap1 | vdrv_decap | one a wire on the 0.4 V rail, which is fed through 0.1 ohm and 0.5 nH |

The data passes through the final multiplexer rather than PWL sources at the driver inputs, so the drivers see the real q and qb edges and their skew. Each multiplexer holds 60 devices, against 106 device lines in a driver.

## 2. Stimulus

The quiet wire's multiplexer inputs are held low. The partner's multiplexer toggles 1010 at 2 Gb/s when its d0 rises and goes high for good when its d1 rises. Each input changes in the middle of the clock phase in which its latch is opaque, so every change reaches q one whole bit later. The schedule is given below.

| Time | Partner | Used for |
|---|---|---|
| 0 to 5.5 ns | low | quiet level with the partner low, from 4.5 to 5.5 ns |
| 5.5 ns | d0 rises, 1010 from the next clock edge | |
| 5.5 to 14.0 ns | 8 periods of 1010 (16 bits) | steady-state window after the first 3 periods |
| 14.0 ns | d1 rises, high from the next clock edge | |
| 17.0 to 18.0 ns | high | quiet level with the partner high |

The operating point can leave a multiplexer latch holding a one, which the first clock edges put right by 1.3 to 1.7 ns, so the low stretch is long enough for the rail and the far end to settle after such a start (section 7.2).

## 3. Peak FEXT

The victim's far-end pad voltage is taken against vss_far. Its settled level over the last nanosecond of each steady stretch must stay within 0.3 mV peak-to-peak, and the quiet level is the mean of the two settled levels, so the driver's static crosstalk counts half each way. The steady-state window is set by the aggressor's far-end crossings of its own mid-level after the low stretch. It runs from a quarter period before the fourth rising crossing to a quarter period before the last one, which is the step into the steady-high stretch. Peak FEXT is the largest deviation of the victim from its quiet level inside that window, and the worse of the two victims counts at each code. The fext ratio is the trained figure over the code-zero figure.

A run fails with a message that names the cause when a settle window is not settled or lies outside the data, when the aggressor swings less than 10 mV, when its rising crossings are not 1 ns apart within 10 %, when it does not fall exactly once between two rising crossings, when fewer than three whole periods remain, or when a probe column is missing. The bench stops with an Error line when the model can't be imported or has no `fext_figures`, and when the model's code or figures are not usable.

The bench prints the figures below.

| Figure | Meaning |
|---|---|
| trained_code | model's code of least FEXT, by the rule of MODAL |
| fext_code0_mv | peak FEXT at code 0, worse victim (schematic) |
| fext_trained_mv | peak FEXT at the trained code, worse victim (schematic) |
| fext_ratio | fext_trained_mv over fext_code0_mv |
| model_fext_code0_mv, model_fext_trained_mv, model_fext_ratio | the model's figures at the same corner |
| cpu_seconds_per_transient | mean CPU of one ngspice run, start-up included |

`python3 -m lenmodo.fext --sweep FILE` measures all 32 codes at the corner and writes a results file in the run folder, and `--plot FILE...` draws results files into doc/fext_vs_code.png.

## 4. FEXT against code

The table below is the transistor reference for the model's FEXT against code. Each entry is the peak FEXT in mV with the named wire quiet, from the fext bench's sweep on the schematic at each corner (one `--sweep` run a corner). The two victims agree within 0.15 mV at every code and corner.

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

![FEXT against modal code](../fext_vs_code.png)

The code of least FEXT lies well below the code at which the predriver delay (about 1.1 ps a unit at tt, encoded-driver note) reaches the channel's 11.46 ps modal skew. At tt that is near code 10, where the FEXT is 10.71 mV, no better than at code 0 (section 5).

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

The sweeps of section 4 were run once at each corner with `--sweep` under `signoff sim`. The bench's own path (model call, code 0 and trained code, both victims) was first run at tt with the model's call replaced by fixed stand-in figures and a trained code of 4, and it gave the sweep's figures at codes 0 and 4 exactly (fext_ratio = 0.7186). With the model's own characterisation and training in place, the bench runs under `signoff run` at every corner, and its figures are those of the datasheet.


One transient (18 ns, one victim, one code) took 26 s of CPU at tt, 44 s at ss and 21 s at ff, as the mean over the 64 runs of each sweep, ngspice start-up included, with two sweeps running side by side on a shared machine. A bench run makes four transients (two at code 0 if the trained code is 0) besides the model's characterisation, and a sweep makes 64.

## 7. Design failures

### 7.1 Operating point carried from one transient to the next

The first sweep ran all codes of one victim in one ngspice run, changing the code sources with alter between transients. The operating point of a later transient was not that of a fresh run: the pads started at 0.21 to 0.30 V instead of 0.174 V (tt), and where a latch came up holding a one the aggressor gave an extra edge near 1.5 ns. Nine of the first 17 codes failed their settle or crossing checks. Every code and victim now has its own ngspice run with the code set in the netlist.

### 7.2 Wrong latch state at a fresh operating point

Even in its own run, the operating point left a latch of the partner's multiplexer (tt, code 1) or of both multiplexers (ss, code 0) holding a one, because the multiplexer selects an opaque latch at time zero and its keeper holds either state. The first clock edges put it right by about 1.7 ns, but at ss the far end still moved by 0.86 mV peak-to-peak from 2.5 to 3.5 ns while the rail recovered. The low stretch now ends at 5.5 ns, and only aggressor crossings after the low stretch count.

### 7.3 Time points lost in wrdata

At seven digits wrdata printed two time points a femtosecond apart, at the corners of the PWL sources, as equal, so the waveform reader refused the file. The bench writes twelve digits.
