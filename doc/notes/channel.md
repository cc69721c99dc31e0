# Channel model and ladders

## 1. Design

The channel is a uniform line of one or two identical wires over a shared return. The model in `lenmodo/channel.py` holds its per-unit-length RLGC and computes from it, exactly, the modal propagation constants and impedances, the 4-port (pair) and 2-port (clock) ABCD and S-parameters, and pulse responses by FFT. The generator (`python3 -m lenmodo.channel`) writes the same RLGC as SPICE ladders into `channel/`. One set of values serves both lengths, and no launch loss is added.

The per-unit-length values are given below. The L and C matrices follow from the lossless mode impedances and delays.

| Quantity | Coupled pair | Clock trace |
|---|---|---|
| Lossless mode impedance | 60 ohm even, 40 ohm odd | 50 ohm |
| Lossless delay | 6.7 ps/mm even, 6.3 ps/mm odd | 6.5 ps/mm |
| External inductance | L11 327 pH/mm, L12 75 pH/mm | 325 pH/mm |
| Maxwell capacitance at 1 GHz | C11 134.6 fF/mm, C12 -22.9 fF/mm | 130 fF/mm |
| Loop resistance at DC | R11 1.93 ohm/mm | 1.93 ohm/mm |
| Shared return | R12 = 0.2 R11, DC and skin parts | 0.2 R11 of the loop |
| Loss tangent at 1 GHz | 0.02 | 0.02 |

The series internal impedance is R_dc [1 + sum r_k (jf/f_k) / (1 + jf/f_k)] with two parallel R-L branches (r = 0.177133 at 141.254 MHz and 1.67364 at 10 GHz). The capacitance is C(1 GHz) [0.957752 + 0.0416105 / (1 + jf/79.4328 MHz) + 0.0486420 / (1 + jf/2.51189 GHz)] on every entry of the Maxwell matrix. Both forms hold the skin law R_dc + (1+j) R_dc (sqrt(1 + f/2.4 GHz) - 1) and tan delta 0.02 exactly at 1 GHz (section 4.1 gives the reason for the rational forms). Delays are phase delays, Im(gamma)/omega, at 1 GHz.

## 2. Ladders

The four subcircuits and their ports are listed below.

| Subcircuit | Ports |
|---|---|
| `channel_pair_8mm`, `channel_pair_30mm` | `w0_near w1_near w0_far w1_far ret_near ret_far` |
| `channel_clock_8mm`, `channel_clock_30mm` | `near far ret_near ret_far` |

The mutual resistance is the shared return conductor that it models. Each wire's series branch carries R11 - R12 and the return conductor carries R12, both as a DC resistor followed by the two skin branches. Every capacitance goes from a wire to the local return node, the mutual capacitance sits between the wires, and the external inductance is a wire inductor per cell coupled by K = L12/L11 = 0.229. The ladder holds no controlled source. In the lane bench `ret_far` is the receiving die's ground and `ret_near` is tied to the transmitting ground, so the return's drop appears between the two grounds.

Each LC cell is 2 ps long or less at 1 GHz. The series loss of four cells is placed in the middle of the group and the Debye branches at the group boundaries, so the loss is lumped every 8 ps. The ladder sizes are given below.

| Ladder | LC cells | Loss groups | Elements |
|---|---|---|---|
| `channel_pair_8mm` | 32 | 8 | 447 |
| `channel_pair_30mm` | 120 | 30 | 1635 |
| `channel_clock_8mm` | 32 | 8 | 189 |
| `channel_clock_30mm` | 116 | 29 | 672 |

A 30 ns transient of `channel_pair_30mm` alone, with a 1 ps maximum step, 60 ohm sources and 76/329 ohm pi terminations, took 16.6 s of CPU in ngspice 45 on one thread (30368 time points, on a machine loaded with about nine runs on eight cores).

## 3. Figures

The figures below come from the analytic model. The ladders were run in ngspice by `tests/test_channel.py` and agree with it as stated. The model has no process or temperature dependence, so the figures hold at every corner.

| Figure at 1 GHz | 8 mm | 30 mm |
|---|---|---|
| Loss, even mode, referred to 60 ohm | 1.499 dB | 5.018 dB |
| Loss, odd mode, referred to 40 ohm | 1.497 dB | 4.971 dB |
| Loss, mode average | 1.498 dB | 4.994 dB |
| Modal loss ratio, odd over even in dB | 0.999 | 0.991 |
| Loss, clock trace, referred to 50 ohm | 1.498 dB | 4.994 dB |
| Delay, even / odd mode | 62.92 / 59.87 ps | 235.96 / 224.49 ps |
| Modal skew | 3.06 ps | 11.46 ps |
| DC far-to-near ratio, 76/329 ohm pi at the far end, even / odd | 0.804 / 0.808 | 0.522 / 0.529 |

The lossy mode impedances at 1 GHz are 75.96 ohm even, 51.52 ohm odd and 63.83 ohm for the clock trace. The phase delays are 7.865 ps/mm even, 7.483 ps/mm odd and 7.674 ps/mm for the clock trace. The lossless line gives a skew of 12.0 ps at 30 mm and 3.2 ps at 8 mm, so the internal inductance takes about 0.5 ps off it at 30 mm.

The ladders meet the checks below, all from `tests/test_channel.py`.

| Check | Limit | Worst result |
|---|---|---|
| Pulse (500 ps, 50 ps edges) against the FFT of S21 | 2 % of peak | 1.19 % (pair 8 mm, even) |
| Modal delay at 1 GHz | 0.5 ps | 0.011 ps |
| Modal loss at 1 GHz | 0.1 dB | 0.001 dB |
| S21 from 10 MHz to 10 GHz | 0.1 dB | 0.012 dB |

The pulse error sits at the corners of the linear edges, where the 2 ps LC cells round the response, and it does not change when the loss groups are made shorter.

## 4. Design failures met

### 4.1 Skin law not causal

A free least-squares fit of three skin branches to the law R_dc sqrt(1 + f/f0) with equal internal reactance missed the law's 1 GHz delay by 7.4 ps at 30 mm, and its pulse was 7 % of peak away from the FFT of the law. The law is not causal: the Hilbert transform of its resistance asks for about 2.3 times its reactance at 1 GHz, and its FFT pulse rises 8 % of its peak (4 % at 8 mm) before the wave front can arrive, which no passive network can follow. The model and the ladders now share one causal rational form whose two R-L branches hold the law's resistance and reactance exactly at 1 GHz, with the corner frequencies chosen for least error from 30 MHz to 10 GHz. Away from 1 GHz the resistance departs from the law (1.146 against 1.061 R_dc at 300 MHz, 1.315 against 1.500 at 3 GHz, 2.01 against 2.27 at 10 GHz), and every 1 GHz figure is unchanged.

### 4.2 Constant loss tangent not causal

A constant tan delta on a constant capacitance is the same kind of fault, because a causal dielectric loses about 2.9 % of its capacitance per decade at tan delta 0.02. The two Debye branches hold C and tan delta exactly at 1 GHz. The capacitance runs from 1.022 of its 1 GHz value at 100 MHz to 0.961 at 10 GHz, and tan delta stays between 0.012 and 0.026 from 30 MHz to 10 GHz. The dielectric is about 0.1 dB of the 5 dB at 30 mm, so the loss figures barely see it.

### 4.3 Ladder too slow

The first ladder placed every loss element in every 2 ps cell. The 30 mm pair had 3909 elements and took 40 s to 70 s of CPU for 30 ns at a 1 ps step, which would dominate a lane bench of a few hundred bits. The series loss and the Debye branches are now lumped once per four cells, which cuts the pair to 1635 elements and the run to about 17 s. The S21 error stays within 0.012 dB up to 10 GHz and the pulse error is unchanged.

### 4.4 AC sweep missed 1 GHz

A sweep of `ac dec 20 10meg 20g` reported its nearest point at 1.0014 GHz, because ngspice stretches the step so that the sweep ends exactly at the stop frequency. The ladder sweeps now span whole decades (10 MHz to 10 GHz), so 1 GHz is a sweep point, and the test fails when it is missing.
