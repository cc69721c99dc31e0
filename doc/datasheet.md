# lenmodo datasheet

## 1. Description

Lenmodo is a 2 Gb/s per-wire, low-swing die-to-die transmit and receive slice in SKY130 (sky130A, 1.8 V core devices and a 0.4 V driver rail). A bus has eight data wires on four coupled microstrip pairs and a 1 GHz forwarded clock on a shielded trace. Each wire carries a 2 Gb/s NRZ stream, serialized from 8-bit words at 250 MHz and deserialized into two 4-bit words at 250 MHz, one for each clock edge.

Far-end crosstalk is cancelled at the transmitter. For a pair carrying bits a and b, each wire has four NMOS pull-up sub-drivers: E0 and E1 carry the even parts of a and b, and O0 and O1 the odd parts, with the complement realising the negative odd weight on the partner wire. The odd sub-drivers are delayed by a 5-bit modal code of switched transmission-gate loads on their predrivers, so the odd mode, which is faster on microstrip, arrives with the even mode. The far end sees plain binary.

A pi termination at each end of a pair matches the lossy line's even and odd impedances at 1 GHz. At the receiver each wire feeds two PMOS-input double-tail slicers, one on each edge of the forwarded clock, each with a 7-bit offset-trim DAC. The reference is a poly divider from the driver rail with one tap for each channel length. The forwarded clock passes a self-biased receiver and a 6-bit coded delay (rx_clock_delay) that sets the sampling phase; a second coded delay sets the quadrature clock that the crossing search uses.

tx_driver is drawn (section 6.2). Every bench that instantiates it simulates its extraction (capacitance only, parallel fingers merged) with the resistance of its straps and diffusion contacts in series, and every other block is simulated from its schematic. The channel figures of section 9 come from the channel model. Each table names the bench that made its figures and says where a figure comes from the schematic driver. Unless a table says otherwise, the lane, model, fext, offset, driver and droop figures are those of the clean-clone CI run of this version (section 12), `bash .ci/run` on a clean clone, which runs `signoff run` of signoff/tx_driver.toml and signoff/lenmodo.toml whole. The driver is the one with the gate-low last stage (section 6.4). Figures of the first drawn driver, whose last stage swung the sub-driver gates from ground, come from the release run of that version and are marked so. The corners are given below.

| Corner | Process | VDD | VDRV | Temperature |
|---|---|---|---|---|
| tt | tt | 1.80 V | 0.40 V | 25 C |
| ss | ss, resistors and capacitors high | 1.71 V | 0.38 V | 100 C |
| ff | ff, resistors and capacitors low | 1.89 V | 0.42 V | 0 C |

## 2. Pins of the slice

The pins of one pair's transmit and receive slices (the parents tx_slice and rx_slice) are listed below.

| Pin | Side | Description |
|---|---|---|
| w0d0 to w0d7, w1d0 to w1d7 | TX | word bits of wires 0 and 1, launched on the rising edge of ck250; d0 leaves first |
| cki, ckib, ckq, ckqb | TX | 1 GHz clocks in quadrature; CKQ times the serializers, CKI launches the forwarded clock |
| rst | TX, RX | divider reset, synchronised inside each divider |
| code4 to code0 | TX | modal code, 0 for no odd-mode delay |
| ck250 | TX | 250 MHz transmit word clock |
| pad0, pad1, padc | TX, RX | data and clock pads |
| ci5 to ci0 | RX | in-phase rx_clock_delay code, ci5 the MSB; sets the sampling phase of both wires |
| ckq | RX | quadrature clock input of the quadrature rx_clock_delay |
| cq5 to cq0 | RX | quadrature rx_clock_delay code, ci5's counterpart |
| sel0, sel1 | RX | clock select of each wire, low for the in-phase clock, high for the quadrature clock |
| short | RX | reference tap, high for the 8 mm channel |
| t0e6 to t1o0 | RX | trim codes of the four slicers, sign in bit 6 |
| q0e3 to q1o0 | RX | deserialized bits, even and odd slicer of each wire |
| cki | RX | in-phase sampling clock out, after rx_clock_delay |
| ck250e, ck250o | RX | 250 MHz receive word clocks of the even and odd slicers; ck250e is rx_half's word_clock |
| vdrv, vdd, vddc, vss, vssc | TX, RX | 0.4 V driver rail, 1.8 V core, clock-path supply and grounds; both rx_clock_delay run from vddc and vssc |

## 3. Design targets

The specification's rows are locked in signoff/lenmodo.limits.toml. The targets below are the project's own, set where the specification leaves a block's share open. signoff/pending lists those that a block misses.

| Target | Value | Held by |
|---|---|---|
| tx_final_mux q/qb skew | 1 ps at most | serializer_dcd design bench |
| tx_driver energy | 0.9 pJ/bit a wire (a mean pad level near 200 mV into about 50 ohm, from 0.4 V) | driver design runs |
| Static mode crosstalk (level of a with b flipped) | 5 mV at most | driver bench |
| Sampling instant from the eye centre | within 50 ps before training with the dies at one corner; within one rx_clock_delay step plus 15 ps after training, with the dies at any two corners | lane30, lane8 (sample_offset_ps) |
| Duty-cycle error of the sampling clock | within 15 ps | rxclock_receiver, rxclock_path design benches |
| rx_clock_delay | range at least one UI plus one step at ff, step at most 20 ps at ss, monotonic, high time within 10 ps over the codes | rxclock_delay design bench |
| tx_clock_divider complements | within 12 ps | serializer_divider design bench |
| VDRV droop, eight drivers on PRBS7 | 10 mV peak-to-peak at the drivers' VDRV pins (about 0.26 of it comes off the eye) | droop bench |
| Strap resistance of the drawn driver | 0.2 ohm on VDRV and on ground, 0.5 ohm to the pad | layout bench (own rows strap_vdrv, strap_vss, strap_pad) |
| Trim reach left after the offset search | at least 30 codes | lane30, lane8 (own rows trim_reach30 and trim_reach8) |
| Lane simulation cost | one CPU second a bit | lane30, lane8 (cpu_seconds_per_bit) |

## 4. Lane performance

### 4.1 Specification rows

The table below gives every row of the specification at each corner, the worst over the samples where a row has them, with the bench and the netlist behind it. Rows of benches that no transistor corner bears on (logic, reset, synth, layout, and the flow, which times its own Liberty corners) are given under tt. The table is printed by `python3 -m lenmodo.results` from the values table that the clean-clone CI run wrote (build/signoff/lenmodo/spec/values.csv), with the flow rows from the flow bench's printed figures of its run outside CI (section 7.7).

| Row | Bench | Source | tt | ss | ff | Limit | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors, both wires, 30 mm, typical | lane30 | transistors, extracted driver | 0 |  |  | at most 0 | met |
| PRBS7 bit errors, both wires, 30 mm | lane30 | transistors, extracted driver | 0 | 0 | 0 | at most 0 | met |
| PRBS7 bits compared on the wire with fewer, 30 mm | lane30 | transistors, extracted driver | 136 | 136 | 137 | at least 127 | met |
| PRBS7 bit errors, both wires, 8 mm, typical | lane8 | transistors, extracted driver | 0 |  |  | at most 0 | met |
| PRBS7 bits compared on the wire with fewer, 8 mm, typical | lane8 | transistors, extracted driver | 136 |  |  | at least 127 | met |
| eye height at the slicer input, 30 mm, extracted driver | lane30 | transistors, extracted driver | 34.07 | 35.67 | 31.61 | at least 30 mV | met |
| eye width at the slicer input, 30 mm, extracted driver | lane30 | transistors, extracted driver | 0.9363 | 0.869 | 0.9456 | at least 0.55 UI | met |
| eye height of the model against the transistors, 30 mm | lane30 | model against transistors, extracted driver | 4.18 | 1.77 | 3.32 | at most 20 % | met |
| energy per bit, TX and RX of both wires and a quarter of the clock path over the pair's 4 Gb/s, 30 mm | lane30 | transistors, extracted driver | 3.018 | 2.624 | 3.589 | at most 2 pJ/bit | missed (stretch) |
| peak FEXT on a quiet victim, trained over code zero, 30 mm (transistors) | fext | transistors, extracted driver | 0.8254 | 0.7441 | 0.8035 | at most 0.35 | missed |
| trained FEXT over code zero, stretch | fext | transistors, extracted driver | 0.8254 | 0.7441 | 0.8035 | at most 0.2 | missed (stretch) |
| peak FEXT on a quiet victim, trained over code zero, 30 mm (model) | model | model of block runs | 0.8876 | 0.7318 | 0.7217 | at most 0.35 | missed |
| peak-distortion eye height, worst wire of the eight-wire bus, 30 mm (model) | model | model of block runs | 17.77 | 17.08 | 16.2 | at least 30 mV | missed (stretch) |
| BER estimate, worst wire of the eight-wire bus, 30 mm (model) | model | model of block runs | -59.48 | -55.85 | -53.77 | at most -12 | met (stretch) |
| modal delay from code zero to full code | driver | transistors, extracted driver | 26.11 | 35.41 | 20.37 | at least 20 ps | met |
| largest modal delay step between adjacent codes | driver | transistors, extracted driver | 2.309 | 2.941 | 1.959 | at most 3 ps | met |
| smallest modal delay step between adjacent codes | driver | transistors, extracted driver | 0.624 | 0.688 | 0.4988 | at least 0 ps | met |
| 0.4 V rail, eight drivers on PRBS7, 0.5 nH and 0.1 ohm | droop | transistors, extracted driver | 6.248 | 6.423 | 6.217 | at most 60 mV | met |
| slicer input offset after trim, magnitude, mismatch | offset | transistors, schematic, mismatch | 2.375 (16 samples) | 1.875 (16 samples) | 2.375 (16 samples) | at most 10 mV | met |
| failed checks of the closed-loop logic bench | logic | RTL, link model | 1 |  |  | at most 0 | missed |
| cases run by the closed-loop logic bench | logic | RTL, link model | 14 |  |  | at least 6 | met |
| outputs unknown after reset | reset | RTL | 0 |  |  | at most 0 | met |
| setup slack, slow Liberty corner, 5 % derate | flow | OpenROAD flow, outside CI | -5.51 |  |  | at least 0 ns | missed |
| hold slack, slow Liberty corner, 5 % derate | flow | OpenROAD flow, outside CI | 0.2835 |  |  | at least 0 ns | met |
| setup slack, fast Liberty corner, 5 % derate | flow | OpenROAD flow, outside CI | 0.8103 |  |  | at least 0 ns | met |
| hold slack, fast Liberty corner, 5 % derate | flow | OpenROAD flow, outside CI | 0.1385 |  |  | at least 0 ns | met |
| detailed-route violations of the logic | flow | OpenROAD flow, outside CI | 0 |  |  | at most 0 | met |
| VDRV straps and vias of tx_driver, about 0.86 mV of the slow-corner eye an ohm | layout | layout | 0.1852 |  |  | at most 0.2 ohm | met |
| ground straps and vias of tx_driver, from the sub-drivers' body ties | layout | layout | 0.04409 |  |  | at most 0.2 ohm | met |
| pad straps and vias of tx_driver | layout | layout | 0.1503 |  |  | at most 0.5 ohm | met |
| latches in both sequencer halves after synthesis | synth | synthesis | 0 |  |  | at most 0 | met |
| cells of both halves not mapped to sky130_fd_sc_hd | synth | synthesis | 0 |  |  | at most 0 | met |
| trim codes left for slicer offset after the search, 30 mm (about 45 mV) | lane30 | transistors, extracted driver | 49 | 46 | 50 | at least 30 | met |
| trim codes left for slicer offset after the search, 8 mm (about 45 mV) | lane8 | transistors, extracted driver | 41 |  |  | at least 30 | met |

The CI run ends in SIGNOFF OPEN, because every row that fails stands in signoff/pending (section 12).

### 4.2 Lane figures

Each lane run carries PRBS7 on both wires through the transistor blocks, pads and channel ladder and compares the deserialized bits with those sent. Every code comes from one bring-up of both logic halves on the link model of the run's own block runs, as section 7.6 describes. The figures are given below, with the first drawn driver's from its release run beside the eye rows.

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors, both wires, 30 mm | lane30 | 0 | 0 | 0 | 0 |
| Bits compared on each wire, 30 mm | lane30 | 136 | 136 | 137 | at least 127 |
| Eye height, worst wire, 30 mm, mV | lane30 | 34.07 | 35.67 | 31.61 | at least 30 |
| Eye height, first drawn driver, mV | lane30, release run | 36.33 | 38.57 | 33.77 | |
| Eye width, worst wire, 30 mm, UI | lane30 | 0.936 | 0.869 | 0.946 | at least 0.55 |
| Eye width, first drawn driver, UI | lane30, release run | 0.911 | 0.902 | 0.920 | |
| Model's eye against the transistors', 30 mm, % | lane30 | 4.18 | 1.77 | 3.32 | at most 20 |
| Sampling instant from the eye centre, worst wire, 30 mm, ps | lane30 | -29.1 | +25.1 | -10.6 | one step plus 15 ps after training (section 3) |
| Energy, pJ/bit | lane30 | 3.018 | 2.624 | 3.589 | 2.0 (stretch) |
| Energy, first drawn driver, pJ/bit | lane30, release run | 2.684 | 2.311 | 3.260 | |
| Trim reach left, 30 mm, codes | lane30 | 49 | 46 | 50 | at least 30 (own row) |
| Modal code, in-phase and quadrature clock codes from the logic, 30 mm | lane30 | 8, 17, 39 | 5, 29, 45 | 9, 41, 13 | |
| Modal code, in-phase and quadrature clock codes from the logic, 8 mm | lane8 | 2, 20, 43 | | | |
| PRBS7 bit errors, both wires, 8 mm | lane8 | 0 | | | 0 |
| Bits compared on each wire, 8 mm | lane8 | 136 | | | at least 127 |
| Eye height, worst wire, 8 mm, mV | lane8 | 58.58 | | | |
| Eye height, 8 mm, first drawn driver, mV | lane8, release run | 61.84 | | | |
| Model's eye against the transistors', 8 mm, % | lane8 | 3.14 | | | |
| Sampling instant from the eye centre, 8 mm, ps | lane8 | -15.2 | | | as 30 mm |
| Energy, 8 mm, pJ/bit | lane8 | 3.109 | | | |
| Trim reach left, 8 mm, codes | lane8 | 41 | | | at least 30 (own row) |

The eye height is taken at the slicer input at the slicers' decision instants (each in-phase clock edge plus the slicer's sampling delay from its characterisation run at the corner), worst wire, and the width at the decision threshold. The sampling instant is measured from the centre of the eye at the slicer input. The energy counts the TX and RX of both wires and a quarter of the clock path, over 4 Gb/s. A run of 144 bits a wire (288 simulated) proves no low error rate, and ngspice's devices are noiseless in transient, so the error rate comes from the model (section 5). The eye rows are judged on the extracted driver as the specification states them. The gate-low driver's eye is 2.2 to 2.9 mV lower than the first drawn driver's, about the off-current at VGL, which raises each wire's far-end low level by about 2 mV (89.9 against 87.7 mV at tt, lane30's DC solve), and its width is larger at tt and ff, where its quiet wires carry less crosstalk.

The in-phase code is the centre of the error-free codes that PHASE found on the model. lane30 samples -29.1 ps from the eye centre at tt, +25.1 ps at ss and -10.6 ps at ff, and lane8 -15.2 ps at tt, against one step plus 15 ps (27.4, 30.2, 24.9 and 27.4 ps), so lane30 misses the design target at tt by 1.7 ps. There the logic kept in-phase code 17, where the model predicted -7.8 ps from its own eye centre, so the model's timing chain and the lane's differ by about 21 ps at tt. The first drawn driver sampled 47.6 ps late at ss, where the model predicted +8.0 ps. The cause of the earlier miss was not found, and the model's timing chain is still not checked against the lane's own segment delays.

### 4.3 Energy by block

The lane bench charges every leaf block's supply pins through its own sense resistor (lane notes, section 3), with the clock path and tx_gate_bias, one of each for the bus, at a quarter as the energy row counts them. The table below gives each group at each corner from the CI run's lane30 runs. At every corner the groups add up to the bench's energy_pj_bit within the rounding of its printed figure.

| Group | Blocks | tt | ss | ff |
|---|---|---|---|---|
| sub_drivers | tx_driver VDRV, both wires | 0.832 | 0.595 | 1.091 |
| tx_driver_vdd | tx_driver VDD (predrivers, delay banks, code buffers, input dummies), both wires | 0.596 | 0.552 | 0.660 |
| rx_slicer | four rx_slicer | 0.287 | 0.276 | 0.320 |
| rx_clock_mux | three rx_clock_mux | 0.245 | 0.227 | 0.273 |
| tx_final_mux | two tx_final_mux | 0.200 | 0.182 | 0.225 |
| tx_clock_driver_vdd | tx_clock_driver VDD, at a quarter | 0.155 | 0.146 | 0.173 |
| tx_clock_driver_vdrv | tx_clock_driver VDRV, at a quarter | 0.122 | 0.086 | 0.163 |
| tx_clock_delay | tx_clock_delay, at a quarter | 0.110 | 0.101 | 0.135 |
| rx_clock_delay_in_phase | in-phase rx_clock_delay, at a quarter | 0.106 | 0.111 | 0.144 |
| rx_clock_delay_quadrature | quadrature rx_clock_delay, at a quarter | 0.121 | 0.119 | 0.100 |
| tx_clock_divider | tx_clock_divider | 0.054 | 0.049 | 0.060 |
| rx_clock_divider | two rx_clock_divider | 0.049 | 0.044 | 0.054 |
| rx_clock_receiver | rx_clock_receiver, at a quarter | 0.043 | 0.038 | 0.059 |
| tx_gate_bias | tx_gate_bias, at a quarter | 0.036 | 0.028 | 0.050 |
| rx_deserializer | four rx_deserializer | 0.036 | 0.033 | 0.039 |
| tx_latch_mux | twelve tx_latch_mux | 0.024 | 0.023 | 0.026 |
| rx_trim_dac | four rx_trim_dac | 0.000 | 0.012 | 0.014 |
| rx_reference | rx_reference | 0.002 | 0.002 | 0.003 |
| Sum, pJ/bit | | 3.018 | 2.624 | 3.589 |

Each driver costs 1.43 pJ/bit a wire at tt, 0.83 from VDRV and 0.60 from VDD, against the 0.9 pJ/bit of the design targets and 1.21 pJ/bit for the first drawn driver. The gate-low stage's pull-down is a 32 um low-threshold PMOS whose gate swings the full supply, so the predrivers take about 0.18 pJ/bit more than the first drawn driver's, where the plan expected the smaller gate swing to save energy. The sub-drivers draw static current, since a wire has one unit on for a zero and three for a one. The lane notes (sections 3.4 and 3.5) estimate savings from narrower sub-drivers, fewer input dummies, the dividers' multiplexer at half width, the slicer latch's reset and a stopped quadrature rx_clock_delay after training. None is built, so the stretch row stands in signoff/pending.

### 4.4 Eyes

The eyes below are those that the CI run's lane30 runs wrote into their run folders (eye_lane30.png), at tt, ss and ff, on the extracted gate-low driver, with lane8 at tt beside them. Each plot's title names the driver view that its run simulated. Each trace is a two-bit window of one wire at the slicer input, the dashed line is the sampling instant and the red line the slicer's threshold.

![lane30 eye at tt](lane30_eye_tt.png)

![lane30 eye at ss](lane30_eye_ss.png)

![lane30 eye at ff](lane30_eye_ff.png)

![lane8 eye at tt](lane8_eye_tt.png)

## 5. Link model and crosstalk

### 5.1 Model

The model (lenmodo/model.py, equations in the model notes) takes every parameter from block simulations at the same corner in the same command: the driver's four DC states and its edges, the modal delay of every code, the slicer's aperture, sampling delay and offset, the trim DAC's step, rx_clock_delay's delay per code and duty change, and the clock path delays. It computes the eight-wire bus (four pairs, coupling 0.03 between adjacent wires of adjacent pairs) by modal decomposition, pulse responses by FFT, the peak-distortion eye of every wire with its seven aggressors after a voltage and timing budget, the PRBS7 pattern eye of the simulated pair, the quiet-victim FEXT of each of the 32 modal codes, and modal training by the rule of the sequencer. The model bench prints the figures below.

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Trained modal code (model's own rule) | model | 9 | 6 | 10 | |
| Peak FEXT at code 0 and at the trained code, victim low, mV | model | 3.78, 3.36 | 2.75, 2.01 | 4.00, 2.89 | |
| Peak FEXT at code 0 and at the trained code, victim high, mV | model | 4.75, 2.48 | 3.26, 2.05 | 4.91, 2.58 | |
| FEXT ratio, victim low and victim high | model | 0.888, 0.522 | 0.732, 0.631 | 0.722, 0.525 | |
| FEXT ratio, worse quiet level | model | 0.888 | 0.732 | 0.722 | at most 0.35 |
| Same-sign far-end part at code 0, victim low, mV | model | -1.83 | -1.34 | -1.39 | |
| PRBS7 pattern eye of the pair at its centre, mV | model | 38.11 | 38.12 | 36.11 | |
| Peak-distortion eye of the worst bus wire after the budget, mV | model | 17.77 | 17.08 | 16.20 | at least 30 (stretch) |
| Peak-distortion eye of the worst bus wire, first drawn driver, mV | model, release run | 22.13 | 21.09 | 21.11 | |
| Peak-distortion eye width, UI | model | 0.630 | 0.594 | 0.659 | |
| BER of the worst bus wire, log10 | model | -59.5 | -55.9 | -53.8 | at most -12 |

The driver enters the model as its four units, each with its own turn-on and turn-off edge measured at the pads of the simulated driver behind the final multiplexer at the same corner, so the quiet wire's exchange glitch is inside the model's crosstalk and is counted once (model notes, sections 2.2 and 2.6). The modal delay of each code is timed at the pads from the units' output currents, with the code-zero offset kept. Against the 32-code sweep on transistors on the drawing before the delay bank was widened (section 5.2) the model's peak FEXT then differed by at most 1.30, 1.15 and 1.98 mV at tt, ss and ff, over both quiet levels, against 1 mV, and its best codes for the worse level were 9 and 8, 6 and 7, and 12 and 11, where the transistors' were 9 and 8, 5 and 6, and 11 and 10.

The off units of a zero carry 2.5 to 2.9 % of a unit's current at VGL. Since three units are off in a zero, this costs about 2.2 times that fraction of the swing, 5 to 6 %, or about 2 mV of the far-end swing at tt. It is the budget's own line, counted once: the model's DC levels come from the driver's measured I-V curves, which hold the off-current, so the line sits inside the levels and is not subtracted from the eyes again.

The budget and the BER estimate assume 1 mV rms of Gaussian noise at the slicer input and 2 ps rms of random jitter on the sampling clock, taken at a BER of 1e-12 (Q = 7.03) in the eye height, and as deterministic items the residual offset of half a trim step, the driver's nonlinearity, one rx_clock_delay step plus 15 ps of phase error after training, half of 15 ps plus rx_clock_delay's duty change of duty-cycle error, and half the slicer aperture, with the off-current at VGL inside the DC levels (above). The BER is the Gaussian tail of half the worst wire's peak-distortion eye, less the deterministic voltage items, at the worst instant that the deterministic timing items reach from the eye centre, with the noise and the jitter (through the eye's slope) added in quadrature.

The model puts the two dies at different corners when the receiving die is read from another parameter file (`python3 -m lenmodo.model FILE --receive FILE`). On the parameter files that the model bench wrote at ss and ff in the release run of the first drawn driver, a slow transmitting die with a fast receiving die trains to modal code 9 and clock code 25 with a bus eye of 16.4 mV and a BER of 1e-52.7, and a fast transmitting die with a slow receiving die to modal code 11 and clock code 40 with 27.1 mV and 1e-95.0; the crossed-die case that moves the bus eye most is the slow transmitter, whose swing is the smallest.

The margin scan below gives the model's eye height against the sampling instant at each corner, for the worst bus wire (peak distortion) and the simulated pair (PRBS7 pattern eye), with the voltage budget at a BER of 1e-12 and the timing window of the budget around the model's in-phase code. It is drawn by `python3 -m lenmodo.plots margin` from the parameter files that the release run's model bench wrote at tt, ss and ff, on the first drawn driver, and was not redrawn for the gate-low driver.

![Model margin scan](model_margin.png)

### 5.2 Far-end crosstalk on transistors

The fext bench drives two tx_driver from tx_final_mux into pads, both pi terminations, decoupling and the 30 mm ladder, with VGL from tx_gate_bias, and holds one wire quiet, low and then high, while its partner toggles 1010. It runs code zero, the logic's code and one code either side, and takes the peak far-end crosstalk on the quiet wire. Each quiet level is held to its own code-zero peak, and the ratio is that of the worse level and wire. The trained code is pair 0's code from one bring-up of the logic on the link model of the same run's block runs (section 7.6), and the bench prints the model's figures at the same codes.

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Trained code (logic, pair 0) | fext | 8 | 5 | 9 | |
| Peak FEXT at code 0, victim low and high, mV | fext | 4.38, 5.07 | 2.59, 3.48 | 4.51, 5.20 | |
| Peak FEXT at the trained code, victim low and high, mV | fext | 3.61, 3.29 | 1.93, 2.54 | 3.62, 3.44 | |
| FEXT ratio, victim low and high | fext | 0.825, 0.649 | 0.744, 0.731 | 0.803, 0.662 | |
| FEXT ratio, worse level | fext | 0.825 | 0.744 | 0.803 | at most 0.35 |
| FEXT ratio one code below and above the trained code | fext | 0.726, 0.949 | 0.790, 0.793 | 0.700, 0.930 | |
| best_code_offset (least of the three less the trained code) | fext | -1 | 0 | -1 | |
| Same-sign far-end part at the trained code, worse victim, mV | fext | -2.14 | -1.48 | -1.91 | 0.7 (design target) |
| Model's FEXT ratio at the same codes, worse level | fext, model | 0.781 | 0.690 | 0.614 | |
| Model's same-sign part, mV | fext, model | -1.78 | -1.28 | -1.34 | |
| FEXT ratio, first drawn driver (victim low only) | fext, release run | 0.956 | 1.047 | 1.009 | |

The fext row is missed at every corner. The gate-low stage cut the same-sign part of the quiet wire's glitch from about 7 mV to 1.5 to 2.1 mV at the far end behind the final multiplexer (0.9 to 1.3 mV at code 0 with ideal inputs, driver notes, section 5.4). On the widened delay bank the quiet-low victim sets the ratio at the logic's code at every corner (0.83, 0.74 and 0.80), while the quiet-high victim keeps 0.65, 0.73 and 0.66, and at tt and ff the code one below the logic's gives less for the worse level (0.73 and 0.70). No single code serves both levels, because the sub-drivers' conductance follows their bits, so a wire at its high level loads the line differently from one at its low level, and on a partner-high edge the odd mode follows the code only about half as far (driver notes, section 5.9). The model shows the same split with mirrored ramps and no glitch at all, while a linear driver of one conductance cancels both levels at one code (model notes). Both rows stand in signoff/pending.

The figure below comes from the 32-code sweep outside CI on the drawing before the delay bank was widened, so its codes count about 1.42 times fewer picoseconds each than the present bank's. It gives the peak far-end crosstalk of the worse wire against the modal code for both quiet levels, on transistors and in the model, at tt, ss and ff on the extracted gate-low driver. On that bank the quiet-low victim was least at codes 5, 3 and 7 (0.54, 0.70 and 0.40 at tt, ss and ff) and the quiet-high victim at codes 21, 18 and 25 (0.36, 0.34 and 0.33), and the best code for the worse level gave 0.706, 0.784 and 0.709. It was drawn by `python3 -m lenmodo.fext --plot` from the sweep's results files. The sweep ran in parts, with its codes split over parallel `signoff sim` runs of the fext bench at ss and ff, and at tt codes 0 to 19 from a first run that stopped at the bench's time-out of that run, with the model's columns taken from the later run's parameter file. The parts were merged into one results file a corner by a script in a working folder. The sweep was not run again on the widened bank.

![FEXT against modal code](fext_vs_code.png)

## 6. Driver

### 6.1 Modal delay and levels

The figures below come from the driver bench (benches/driver.sp), with the 30 mm ladder, pads and pi terminations at both ends, VDRV through 0.5 nH and 0.1 ohm and VGL from tx_gate_bias, on the extracted driver with its strap and contact resistance in series. The modal delay of an edge is the mid-crossing of the odd-mode pad voltage (the difference of the two near-end pads) less that of the even-mode pad voltage (their mean), each taken over 650 ps from its source step. Eight edges are taken, each bit rising and falling once with its partner low and once with it high, and the range is the least of the eight and the steps the worst. With the partner high, the odd mode follows the code only about half as far as with it low, because the partner's exchange pulse at its high level is small (driver notes, section 5.9), so the least range lies on a partner-high rising edge at every corner. The driver bench feeds the pair ideal complementary edges. The driver_mux design bench (benches/blocks/driver_mux.sp) is the same circuit with each driver fed as tx_slice feeds it, by its own tx_final_mux clocked at 1 GHz through kit clock inverters and fed from kit buffers, its edges three bits (1.5 ns) apart and each mode's levels taken at the launching clock edge and 1.5 ns later; its tt, ss and ff figures come from the clean-clone CI run of 32230b9, in which that deck ran as the driver bench. The first drawn driver's figures from its release run, which took the four partner-low edges only, are given beside them.

The step misses at ss_cold behind the final multiplexer. At that crossing of the corner notes (slow transistors at 0 C) driver_mux's largest step is 3.59 ps, on a rising edge with the partner low, against 3 ps, because the multiplexer's rising output lags its falling one by 12 to 13 ps there (crossed configuration, extracted driver; corner notes, section 4.5). Three sizings of tx_final_mux that mended it broke the step at ss or the range at ff (driver notes, section 5.10), and signoff/pending lists it as crossed_modal_step.

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Modal delay range, least of eight edges, ps | driver | 26.11 | 35.41 | 20.37 | at least 20 |
| Modal delay range, behind the final multiplexers, ps | driver_mux, CI run of 32230b9 | 26.83 | 34.26 | 21.20 | at least 20 |
| Modal delay range, first drawn driver, four partner-low edges, ps | driver, release run | 38.96 | 44.51 | 31.79 | |
| Largest modal step, ps | driver | 2.309 | 2.941 | 1.959 | at most 3 |
| Largest modal step, behind the final multiplexers, ps | driver_mux, CI run of 32230b9 | 2.310 | 2.817 | 1.997 | at most 3 |
| Largest modal step, first drawn driver, four partner-low edges, ps | driver, release run | 2.311 | 2.595 | 2.103 | |
| Smallest modal step, ps | driver | 0.624 | 0.688 | 0.499 | above 0 |
| Smallest modal step, behind the final multiplexers, ps | driver_mux, CI run of 32230b9 | 0.702 | 0.780 | 0.506 | above 0 |
| Code-zero delay, least and largest of the eight edges, ps | driver | +0.90, +7.54 | -0.22, +12.16 | +0.41, +5.85 | |
| Code-zero delay, behind the final multiplexers, ps | driver_mux, CI run of 32230b9 | -5.11, +12.46 | -1.16, +9.24 | -3.52, +10.42 | |
| Near-end low and high level, mV | driver | 171.9, 251.5 | 140.7, 217.7 | 193.2, 274.3 | |
| Near-end low and high level, first drawn driver, mV | driver, release run | 167.7, 251.1 | 136.9, 217.3 | 188.6, 273.9 | |
| Static mode crosstalk, mV | driver | 2.71 | 3.06 | 2.62 | at most 5 (section 3) |
| Modal delay range into the kit's termination resistors, ps | alone (tx_driver configuration) | 47.4 | 61.7 | 39.2 | at least 20 (own row) |

The code-zero delay is not zero because the quiet and toggling sub-drivers exchange their currents on every edge, which shifts the odd-mode crossing by a few picoseconds, differently on rising and falling edges. The low level sits 4.2 to 4.6 mV higher than the first drawn driver's, the off-current of the three off units of a zero at VGL. The driver's delay from its input to the sub-driver gates reaches about 300 ps at ss, so the driver bench's edges are 700 ps apart (driver notes, section 5.8); with the multiplexer's clock-to-output delay ahead of it, about 700 ps at ss_cold, driver_mux's edges are 1.5 ns apart. The driver bench feeds the driver ideal complementary inputs, and the driver_mux, fext and lane benches drive it from tx_final_mux. In the lane, with the energy of every leaf block metered, tx_driver costs 1.43 pJ/bit a wire at tt, 0.83 from VDRV and 0.60 from VDD (section 4.3).

The alone bench (benches/driver_alone.sp) drives two pairs, one at code zero and one at full code, into the near-end termination's shunts and bridge drawn from the kit's resistors, each pair with its own tx_gate_bias, and takes the shift of the odd-mode crossing. It is the one row of signoff/tx_driver.toml, which runs the drawn block's design rules, layout against schematic and extraction.

### 6.2 Layout

tx_driver is drawn by layout/tx_driver.tcl in Magic (layout notes) and measures 47.5 by 53.3 um (2531 um2). Four predriver strips, each with its sub-driver at the pad edge, are stacked with the code buffers above them. Each last stage's low-threshold pull-down sits in its own n-well island tied to its sub-driver gate, and a metal 3 VGL strap runs over the four strips. The four predrivers are drawn alike, so that their nets agree within 0.03 fF in the extraction. signoff/tx_driver.toml passes the kit's KLayout and Magic design rules and Netgen's comparison of the layout against blocks/tx_driver.spice, and its planted fault (one sub-driver's VDRV columns without their via) fails the comparison. The drawing is shown below (layout/plot.py).

![tx_driver layout](tx_driver_layout.png)

Extraction is capacitance only, so the layout script counts the series resistance of the VDRV, pad, ground and VGL nets from the drawing, at the sheet and contact resistance of the kit's Magic technology file. The strap runs from the li over the sub-drivers' diffusion contacts (for ground, their body ties) to the metal 3 straps, which are the pins. The licons of the sub-drivers' diffusions are counted apart. The decks place both in series with the extracted driver (blocks/tx_driver_straps.spice, written by the script). The figures come from the layout bench.

| Net | Strap, ohm | Limit, ohm | Diffusion contacts, ohm | In series in the decks, ohm |
|---|---|---|---|---|
| VDRV | 0.185 | 0.2 | 2.202 | 2.388 |
| ground | 0.044 | 0.2 | not counted | 0.044 |
| pad | 0.150 | 0.5 | 1.927 | 2.077 |
| VGL, one pull-down's path | 1.156 | none (printed) | 12.19 | 13.34 |

The extracted sub-driver gate nets carry 20.3 fF each, 5.2 fF of it to VGL, and the VGL net 56 fF (layout notes, section 3). The kit's device models may already hold part of the diffusion contacts' resistance, so the series figures can be pessimistic by that part.

### 6.3 Supply droop

The droop bench (benches/droop.sp) runs eight extracted drivers on PRBS7, each wire a different shift of the lane's sequence, into four loaded 30 mm pairs, with VDRV through 0.5 nH and 0.1 ohm, eight vdrv_decap on the rail and one tx_gate_bias for the bus (droop notes). The figures are taken over one PRBS7 period after 12 ns.

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Rail peak-to-peak at the drivers' VDRV pins, mV | droop | 6.25 | 6.42 | 6.22 | at most 60 (target 10) |
| Rail peak-to-peak, first drawn driver, mV | droop, release run | 6.82 | 7.40 | 7.17 | |
| Rail mean, mV | droop | 396.6 | 377.4 | 415.7 | |
| Peak-to-peak behind the straps and contacts, worst driver, mV | droop | 12.06 | 11.14 | 13.66 | |
| VGL at the steady seed states, mV | droop | 956.6 | 886.2 | 976.9 | |
| VGL peak-to-peak on PRBS7, mV | droop | 2.06 | 4.78 | 2.02 | |
| VGL's mean on PRBS7 less its steady value, mV | droop | +2.47 | +8.45 | +1.80 | a few mV (section 6.4) |

The ripple behind the straps includes the drop of each driver's own current across its 2.4 ohm of VDRV strap and diffusion contact, which the lane decks hold as well.

### 6.4 Gate-low rail

tx_gate_bias makes VGL, the low rail of the sub-drivers' last predriver stages, once for the bus (tx_gate_bias notes). A replica of a sub-driver finger, held by a two-stage amplifier at a replica of the low pad level, sets VGL at the gate voltage where a unit carries 2 % of its current, and a low-threshold sense device and sink hold the rail with about 1.15 nF of decoupling. The lane decks place it in tx_slice beside the forwarded clock, on the clock path's supplies, and the bench sources for the other three pairs put their gate charge into it. The figures below come from its design bench (gate_bias, schematic), and section 6.3 gives VGL with eight extracted drivers on PRBS7.

| Figure | Bench | tt | ss | ff | Target |
|---|---|---|---|---|---|
| VGL, mV | gate_bias | 958.2 | 887.3 | 979.0 | |
| VGL against a real unit's 2 % point, mV | gate_bias | +2.0 | +0.04 | +4.7 | |
| Output impedance at 1 MHz and 16 MHz, ohm | gate_bias | 8.4, 10.2 | 18.5, 9.5 | 6.0, 8.0 | about 10 up to 16 MHz |
| Quiescent current, VDD and VDRV, uA | gate_bias | 296, 132 | 245, 92 | 383, 174 | |

The rail holds its value within 5 mV of the 2 % point at every corner. At ss its sink loop alone reaches 18.5 ohm at 1 MHz, and the rail's mean moves by 8.45 mV from the steady patterns of OFFSET to PRBS7 in the droop bench's window, which moves a wire's far-end low level by about 1.5 mV (0.18 mV a millivolt of VGL). Both stand in signoff/pending. The decoupling's gate area is 0.16 mm2, far above the plan's 80 pF, because a few hundred microamperes hold the sink loop at about 10 ohm only up to a few megahertz.

The off units of a zero carry 2.5 to 2.9 % of a unit's current each at VGL (driver notes, section 5.2), which raises a wire's low level by 4.2 to 4.6 mV at the near end and about 2 mV at the far end (driver bench and lane30's DC solve at tt, extracted driver). It stands as its own line in the voltage budget (section 5.1).

## 7. Logic and training

The logic (rtl/, synthesisable SystemVerilog) is split between the dies. tx_half, on the transmitting die, holds the TX gearbox with its FIFO from the reference clock, a PRBS7 generator on every wire, the patterns and the modal codes. rx_half, on the receiving die, holds the sequencer, the register block, the RX gearbox with its bit slip, and the PRBS7 checkers and counters in the RX word-clock domain. Each half runs on its own die's free-running 125 MHz reference clock, and the two are joined by a sideband of five wires with no shared clock. Only codes, counts and status cross between a word-clock domain and a reference clock, through four-phase handshakes and two-flop synchronisers, and user words never leave the RX word-clock domain. The logic notes give the design and its failures in full.

### 7.1 Training

rx_half steps through the states below. Every wait has a time-out that ends in FAIL with a cause, except LINK's wait for an absent partner.

| State | Code | Action | Leaves when |
|---|---|---|---|
| RESET | 0 | RX dividers held; codes cleared | 16 cycles |
| LINK | 1 | waits for the partner's ready level (status bit partner absent), then a break and a PING command | acknowledged |
| CLOCKS | 2 | every modal code set to zero, TX dividers re-phased by command, then the RX dividers | 64 cycles after the release |
| OFFSET | 3 | all 16 slicers searched bit by bit (7 bits, 64 samples a step) with the pairs steady low, then steady high; the mean code is loaded | every search inside the trim range, with at least 8 codes between its two levels |
| PHASE | 4 | PRBS7 on every wire; the in-phase code scanned over 64 codes, 64 user words a code; UI in codes from two error edges of one kind, else the larger of the bound that a lone error region gives and the typical table's 45 codes; a clean run between two error regions kept as it stands, else the error-free codes folded onto one UI and the centre of the longest run kept; RX dividers held for the move and re-phased | a run of at least a quarter UI, or a scan without error |
| CROSSING | 5 | in each pair each wire in turn toggles 1010, the other low; one slicer on the quadrature clock, from the PHASE code upwards until the reading changes (downwards where code 63 comes first); the code nearer half the count kept; the wires' codes averaged modulo the UI | every wire found |
| MODAL | 6 | pairs 0 and 2, then 1 and 3; each wire in turn is the quiet victim, held low and then high, while its partner toggles; quadrature clock at the crossing code; each slicer's flip point searched with the trim DAC, 64 samples a step, to a quarter code, against the victim's quiet level (the mean of its flip points with the partner held low and high); for each of the 32 codes the largest deviation of both victims, levels and slicers, summed 1, 2, 1 with its neighbours'; the code of the least sum kept, the later middle of a tie | every pair trained; an aggressor at or below 2 trim codes at every code fails (dead aggressor) |
| PRBS | 7 | trims restored, in-phase clock, each pair's modal code sent, PRBS7 on every wire, PHASE once more | every checker locked within 64 cycles, after words holding both ones and zeros |
| ALIGN | 8 | marker word 0F35 (all 16 rotations differ); each wire's RX gearbox slips one bit at a time until 8 words in a row match | aligned within 4096 cycles |
| READY | 9 | user words; the checkers count and lock only while PRBS7 is commanded, so user words read no error | restart by register, or the partner's ready level drops |
| FAIL | 10 | cause held | restart by register |

A bring-up from reset to READY takes 93,696 word-clock cycles (375 us) at tt, 93,056 at ss and 97,856 at ff (logic bench, case 1, whole bench run outside CI on the commit that CI runs). MODAL takes about two thirds of it, since each of its 256 settings of pair group, victim, level and code costs a sideband command and a search.

The causes of FAIL are given below. The status register also holds the state in which FAIL was entered and the index of the slicer, wire or pair that caused it.

| Cause | Code | Meaning |
|---|---|---|
| none | 0 | |
| sideband | 1 | no acknowledge within 1024 cycles; tx_half gives up any wait after 512 cycles, unacknowledged, and a break returns it to idle |
| receive clock | 2 | no measurement from the RX word-clock domain within 1024 cycles |
| trim range | 3 | a trim search ended at full scale (index: slicer) |
| dead wire | 4 | a wire without swing in OFFSET (index: wire), or an aggressor whose victim deviates by at most 2 trim codes at every modal code in MODAL (dead aggressor, index: the aggressor's wire) |
| no eye | 5 | no UI found in codes, or no error-free run of a quarter UI |
| no crossing | 6 | a toggling wire's reading did not change within one UI (index: wire) |
| PRBS lock | 7 | a checker not locked in PRBS (index: wire) |
| align | 8 | a wire not aligned to the marker (index: wire) |

### 7.2 Sideband

A command is one byte, opcode in bits 7 to 5 and argument in bits 4 to 0, sent as four two-bit symbols, each with a four-phase handshake. The commands are listed below.

| Opcode | Command | Argument |
|---|---|---|
| 0 | PING | none |
| 1 | pattern of every wire | pattern: 0 user words, 1 low, 2 high, 3 toggle 1010, 4 PRBS7, 5 marker |
| 2 | pattern of wires 0, 2, 4 and 6 | pattern |
| 3 | pattern of wires 1, 3, 5 and 7 | pattern |
| 4 | modal code of every pair | code |
| 5 | select a pair | pair |
| 6 | modal code of the selected pair | code |
| 7 | re-phase the TX dividers | none |

The wires of the sideband are given below.

| Wire | Direction | Description |
|---|---|---|
| sideband_request | RX to TX | four-phase request of one symbol |
| sideband_data[1:0] | RX to TX | symbol, set two cycles ahead of the request; 11 with the request low for 16 cycles is a break |
| sideband_ready | TX to RX | high while tx_half is out of reset; rx_half returns to RESET when it drops |
| sideband_acknowledge | TX to RX | four-phase acknowledge; for a pattern command, raised once the TX word-clock domain has taken the pattern |

### 7.3 Registers

The register block of rx_half sits on a synchronous bus on the receiving die's reference clock (6-bit word address, 32-bit data, one-cycle write strobe, read data from the address). Its registers are listed below.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | CONTROL | write, read | bit 0 restart (write 1), bit 1 short-channel reference tap, bit 2 clear error counters (write 1) |
| 0x01 | STATUS | read | bits 3:0 state, 7:4 cause, 11:8 state at FAIL, 15:12 index, 16 partner absent, 17 link ready, 25:18 checkers locked |
| 0x02 | CLOCK | read | bits 5:0 in-phase code, 13:8 quadrature code, 22:16 UI in codes |
| 0x03 | MODAL | read | modal code of pair p in bits 8p+4 to 8p |
| 0x04 | TRAININGS | read | trainings started since reset |
| 0x10 to 0x1F | TRIM | read | for slicer s at 0x10+s: bits 6:0 trim code as driven (sign in bit 6), 14:8 low-level search code, 22:16 high-level search code (two's complement) |
| 0x20 to 0x27 | ERRORS | read | PRBS7 errors of wire w at 0x20+w, saturating at 65535, refreshed every 255 word-clock cycles in READY; counted only while PRBS7 is commanded, and cleared on entry to READY |

### 7.4 Ports

The ports of both halves are listed below; each side of a slice in section 2 takes its codes from them.

| Port | Half | Description |
|---|---|---|
| reference_clock, reset_n | both | the die's 125 MHz reference clock and its reset, asserted low without a clock |
| divider_reset | both | reset of the die's clock dividers; the word-clock domain's reset follows it at once and is released in that domain |
| word_clock | both | 250 MHz word clock from the die's divider (ck250e on the receiving die) |
| user_words[127:0] | TX | a 16-bit word a wire on each reference cycle, low byte sent first |
| serial_words[63:0] | TX | 8 bits a wire to the serializers (w0d0 to w0d7 of section 2) |
| modal_codes[19:0] | TX | 5-bit modal code of each pair |
| patterns[23:0], underflow | TX | each wire's pattern, and a sticky flag of an empty FIFO |
| deserializer_words[63:0] | RX | 8 bits a wire from the deserializers, even bits from the rising-edge slicer |
| trim_codes[111:0] | RX | 7-bit trim code of each slicer, slicer 2w on the rising edge of wire w |
| in_phase_code, quadrature_code | RX | 6-bit codes of both rx_clock_delay |
| clock_select[7:0], reference_short | RX | quadrature clock for a wire, and the short-channel reference tap |
| user_words[127:0], user_valid, user_clock | RX | received user words, their strobe and a 125 MHz clock divided from the word clock |
| link_ready | RX | high in READY |
| register_* | RX | register bus |

### 7.5 Logic bench

The logic bench (lenmodo/logicbench.py, cases in lenmodo/logiccases.py) simulates both halves in Icarus with cocotb, around an analog front built from the link model (lenmodo/front.py). The front turns each word-clock cycle's serial words into deserializer words with the pair's pulse responses at the selected clock instant and the modal code of each pair, the thresholds of each slicer's trim code, and 1 mV rms of Gaussian slicer noise. The model's parameters are those of the recorded tt, ss and ff block runs in tests/cases/dies, since the bench has no corner of its own.

Each die has its own 125 MHz reference clock, and `+ppm=200` puts the receiving die's 200 ppm slow. The TX word clock comes from the transmitting die's PLL, and the RX word clock from the forwarded clock, so its phase follows the in-phase code. An in-phase code change of more than one step while the RX dividers run counts as a runt and moves the received word boundary by two bits, and every case checks that none occurred. Stopping the transmitting die's clock stops the TX word clock and the forwarded clock. The transmitting die sends one 16-bit LFSR word a reference cycle, each wire's XORed with its own key, and the check compares whole bus words, so a wire one word late counts as wrong.

Most cases use the detailed front, whose impairments are drawn from a seed: 2.0 ps rms of clock jitter, an offset of 10 mV rms for every slicer (within 20 mV), skew between wires within the package's 5 ps, the coupling of neighbouring pairs from the model's bus (0.03 between adjacent wires), and the driver unit by unit, so the quiet wire's exchange enters the crosstalk that MODAL measures. A glitch of a stated far-end peak on both partner edges can be added, shaped like the model's. The train case, which gives the lane benches their codes, keeps the ideal front. The front notes give the front in full.

| Case | Result |
|---|---|
| 1. Bring-up at tt, ss and ff | READY at each; 15,992 user words compared at each, none wrong; sampling +2.1, -4.7 and -3.2 ps from the eye centre; the training trace read back whole at each |
| 2. Dies at opposite corners | READY both ways; sampling +29.2 ps (TX ss, RX ff, a miss) and -0.4 ps (TX ff, RX ss) from the eye centre against one step plus 15 ps (24.9 and 30.2 ps); quadrature sample -3.8 and +3.5 ps from the crossing |
| 3. Eye centre and crossing moved to codes 2 and 61 | READY both; sampling +10.3 and -11.8 ps, quadrature sample +5.1 and +6.1 ps from the crossing, against 27.4 ps |
| 4. Reference clocks 200 ppm apart | READY; 219,992 user words compared across the bus, none wrong |
| 5. Late partner, transmit reset, restart | waits in LINK with the partner absent for 104 us, then READY; a transmit reset in READY gives one new training and READY; word clocks stopped in PHASE end in FAIL (sideband), and a register restart gives READY; user words compared after each |
| 6. Slicer offset of 150 mV | FAIL in OFFSET, trim range, slicer 5 |
| 7. Wire stuck low, and an aggressor without crosstalk | FAIL in OFFSET, dead wire, wire 2; FAIL in MODAL, dead wire, wire 2 (pair 1 silent) |
| 8. Reference 30 mV above and below the levels' mid | READY; every loaded threshold within 1.43 mV of its wire's mid-level |
| 9. Least-FEXT code, detailed front | trained codes 11 11 10 11, 9 8 8 9 and 12 11 12 11 against the front's least-FEXT codes 10, 9 and 12 at tt, ss and ff |
| 10. Four restarts | READY after each, user words compared, none wrong |
| 11. Same-sign glitch of 7 mV at the far end | trained 7 7 8 7, 6 6 6 6 and 9 9 9 9 against least codes 7, 6 and 8 at tt, ss and ff (+7 mV); 7 on every pair against 7 at tt (-7 mV) |
| 12. TX word clock stopped | FAIL with the sideband cause in CLOCKS, transmit half idle; clock started and a register restart gives READY, user words clean |
| 13. Registers after user words in READY | status READY, all eight lock bits set and every error register 0 after 80 us of user words |
| 14. 8 mm eye with no error in either in-phase scan | READY at two clock shifts; in-phase codes 58 and 59, +7.0 and +5.9 ps from the eye centre |

Every case also checks that the RX word clock had no runt, that no unknown value was read and that the TX FIFO never ran empty. The bench counts 14 cases and 1 failed check of 126, the sampling instant of case 2 with the receiving die at ff, which stands in signoff/pending; the 14 cases took 804 s of wall time, summed, in four Icarus processes outside CI. A reset test in Icarus (benches/logic/reset_test.sv) holds both halves in reset with their word clocks stopped, releases them, starts the word clocks 2 us later, and checks all 20 outputs on every reference cycle for 22 us: none is unknown. Yosys maps tx_half to 3,646 cells of sky130_fd_sc_hd and rx_half to 32,979 cells with the typical Liberty, with no latch and no unmapped cell (synth bench, run by the logic workers outside CI).

The training trace below comes from the logic bench's bring-up case at tt, in the whole-bench run outside CI on the commit that CI runs (RTL at zero delay, link model of the recorded tt dies, detailed front drawn from seed 11). The four upper plots give MODAL's deviation of each pair against the modal code, with the victim held low and held high and the worse of the two; the codes kept, at the least of the worse level's deviations summed 1, 2, 1 with their neighbours', are 10, 10, 11 and 11, at 1.9 to 2.0 trim codes against 3.2 to 3.6 at code 0. The middle plot gives the PRBS7 errors of the eight wires at each in-phase code, for PHASE's first scan and its repeat. Both scans held errors at codes 35 and 36 only, so the UI was taken as the typical table's 45 codes, and the in-phase code kept is 14, 2.1 ps after the eye centre. The lower plot gives the count of ones on each toggling wire's quadrature slicer as CROSSING steps the quadrature code up from the in-phase code, and the quadrature code kept, 36. It is drawn by `python3 -m lenmodo.plots training` from the trace that the case writes (training_trace_tt.json), whose reader first replays OFFSET, PHASE, CROSSING and MODAL against the codes that the RTL kept.

![Training trace at tt](training_trace.png)

### 7.6 Codes of the lane benches

lane30, lane8 and fext write their corner's parameter file from their own block runs and run one bring-up of both halves on the link model of that file (the logic bench's train case). Every code of the transistor run comes from it: pair 0's modal code, the in-phase and quadrature codes and the four trim codes of wires 0 and 1. The train case's front takes the driver unit by unit from the same parameter file, so the modal code hears the drawn driver's own exchange, and it carries none of the detailed front's random impairments. The lane's log gives each code with the state that found it, and the model's own training rule beside it. The trim reach left is counted from the OFFSET searches.

### 7.7 Flow

Both halves go through the kit's stock OpenROAD flow on sky130hd to detailed route (lenmodo/flowbench.py, settings and constraints in flow/, flow notes). Each die's SDC holds its 125 MHz reference clock and its 250 MHz word clock (and on the receiving die the 125 MHz user clock divided from it), the reference and word-clock domains as asynchronous groups, and a derate of 1.05 late and 0.95 early. The bench times each die again at the slow and the fast Liberty corner (ss_100C_1v60 and ff_n40C_1v95), one corner at a time, on the routed database with its extracted parasitics. The figures below come from one run of the bench outside CI on the committed settings, four threads a die (flow notes, section 4). Slack is in ns.

| Figure | tx_half | rx_half | Limit |
|---|---|---|---|
| Cells after synthesis, after the flow | 2,935, 3,447 | 20,724, 21,137 | |
| Setup slack, slow corner | -0.623 | -5.510 | at least 0 |
| Hold slack, slow corner | +0.284 | +0.431 | at least 0 |
| Setup slack, fast corner | +1.438 | +0.810 | at least 0 |
| Hold slack, fast corner | +0.139 | +0.162 | at least 0 |
| Detailed-route violations | 0 | 0 | 0 |
| Flow run time, wall, min | 7.5 | 37.2 | |
| CPU time, min | 10.8 | 71.6 | |

Both dies route clean and hold at both corners, and both miss setup at the slow corner. The worst paths are set by the RTL, not the flow. MODAL's 128 hit counters are read, added and written through a 7-bit index in one reference cycle (-5.51 ns), the trim mean is indexed and clamped in one cycle (-5.36 ns), and the error counters add the checkers' counts in one word cycle (-4.41 ns). On tx_half the FIFO's read side misses by 0.62 ns. The bench took 82.4 CPU minutes, which with the 110 CPU minutes of the signoff runs (section 10) is more than the 150 that `make check` may take, so the bench runs outside CI (`make flow`) and the specification's five flow rows stand in signoff/pending. A smaller, pipelined sequencer fixes both, and it is left to the change of MODAL's rule, which rewrites the same states (flow notes, section 6).

## 8. Receiver blocks

### 8.1 Slicer

The slicer is a PMOS-input double-tail comparator: a clocked PMOS preamplifier integrates the wire against the reference onto two nodes that rise from ground, and they drive an NMOS StrongARM latch. It replaced the PMOS-input StrongARM, whose regeneration current passed three PMOS in series (tail, input and cross-coupled device); sky130A PMOS at ss and 100 C is weak, so a 20 mV input took 500 to 580 ps from clock to q at ss and a 2 mV input 710 ps or more, beyond what the deserializer leaves (exploration runs of the replaced circuit on the schematic at ss, slicer notes, section 1.1). In the double-tail form the regenerative stack is NMOS, with LVT devices in the stack.

| Figure | Bench | tt | ss | ff |
|---|---|---|---|---|
| Clock to q, 2 mV and 20 mV input, ps | slicer_timing | 269.8, 238.0 | 360.8, 314.5 | 213.3, 188.5 |
| Offset at trim code zero, mV | slicer_timing | -1.79 | -1.53 | -2.37 |
| Sampling instant after the clock edge, ps | lane characterisation | 79.1 | 102.0 | 67.5 |
| Aperture, ps | lane characterisation | 12.4 | 14.3 | 11.2 |
| Kickback at the pad, peak-to-peak, mV | slicer_timing | 4.61 | 3.38 | 6.32 |

The slicer_timing figures are those of the corner notes (section 3.4), and the sampling instant and aperture those of the slicer notes (section 4.2), from the same runs that the model takes.

### 8.2 Coded clock delay

rx_clock_delay is a chain of sixteen inverters whose node pairs carry switched transmission-gate loads: seven thermometer-coded coarse cells and a binary fine cell of three bits, alternating between the two halves of the chain around a parity inverter so that the high time holds over the codes. The figures below come from the rxclock_delay design bench (schematic), with three rx_clock_mux as its load.

| Figure | Bench | tt | ss | ff | Target |
|---|---|---|---|---|---|
| Range, code 63 less code 0, ps | rxclock_delay | 703.7 | 892.6 | 568.8 | at least 510 at ff |
| Largest step, ps | rxclock_delay | 12.09 | 15.20 | 9.80 | at most 20 at ss |
| Smallest step, ps | rxclock_delay | 9.44 | 11.88 | 7.63 | above 0 |
| Change of the high time over the codes, ps | rxclock_delay | 3.89 | 3.96 | 3.45 | at most 10 |
| Insertion delay at code 0, ps | rxclock_delay | 824.6 | 1101.3 | 639.7 | |
| Supply current at code 0 and 63, uA | rxclock_delay | 771, 1393 | 763, 1361 | 789, 1450 | |

### 8.3 Clock path

The receive path runs from the far clock pad through rx_clock_receiver, rx_clock_delay at code 0 and rx_clock_mux to a slicer's clock, and the replica from CKQ through tx_clock_delay to the serializer clock (rxclock_path design bench, schematic).

| Figure | Bench | tt | ss | ff |
|---|---|---|---|---|
| Receive path, pad to slicer clock, ps | rxclock_path | 1327 | 1768 | 993 |
| Replica, CKQ to serializer clock, ps | rxclock_path | 512.0 | 664.4 | 359.9 |
| Slicer clock duty-cycle error, ps | rxclock_path | 3.8 | 9.2 | 6.1 |
| Serializer q/qb skew, PRBS7, largest, ps | serializer_prbs | 2.00 | 1.44 | 1.00 |
| Serializer energy, PRBS7, pJ/bit | serializer_prbs | 0.297 | 0.272 | 0.334 |

Both receive clocks come from rx_clock_receiver's output, each through its own rx_clock_delay, and no clock of the receiving die comes from a bench source; the lane decks trace the receiving die's clock tree from its pad and stop on any source in it. The quadrature delay drives a copy of the dividers' multiplexer as well as the wires' multiplexers, so that its load, and with it its table, matches the in-phase delay's; without it the quadrature delay ran 22.7 ps early (clock-delay deck at tt, schematic, rx_clock notes). With one wire on its quadrature clock at CROSSING's code 39 and its partner toggling 1010, the quadrature sample falls 25.2 ps before the partner's far-end crossing, where the model puts it 0.9 ps after (`make lane-quadrature`, lane30 deck at tt, extracted driver, run outside CI with codes from a working copy of the logic; the final logic trains the same quadrature code 39 at tt). The difference is the forwarded path's error against the model, which the in-phase clock shares as its sampling offset.

With the dies at opposite corners the sampling instant moves by -320.5 and +284.6 ps before rx_clock_delay corrects it (rxclock_path design bench at ss and ff, schematic). The in-phase code is trained modulo the UI, and crossed dies need codes 7 to 41 (rxclock_path design bench, clock notes, section 3), inside the 64 codes.

### 8.4 Offset with mismatch

The offset bench (lenmodo/offsetbench.py, slicer notes, section 5) runs one slicer with its trim DAC and the reference on its 30 mm tap, from their schematics with the kit's mismatch, at the far-end levels that a DC solve of the pair with the extracted driver gives at the corner. Each of 16 fixed-seed samples at each corner finds the raw offset at code zero, then makes the logic's OFFSET search (the flip code at the low and at the high level, 7 trials each) and loads the mean code, all within one ngspice run so that the sample keeps its mismatch, and measures the offset that is left. The figures below are those of the release run, over the 16 samples at each corner.

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Residual offset after trim, worst, mV | offset | 1.875 | 2.375 | 2.375 | at most 10 |
| Residual offset after trim, worst, first drawn driver, mV | offset, release run | 1.875 | 1.875 | 2.125 | |
| Residual offset, mean magnitude, first drawn driver, mV | offset, release run | 0.69 | 0.89 | 0.62 | |
| Raw offset, largest magnitude, first drawn driver, mV | offset, release run | 45.1 | 48.9 | 44.6 | |
| Raw offset, standard deviation, first drawn driver, mV | offset, release run | 20.8 | 22.1 | 20.5 | |
| Trim reach left after the search, least, first drawn driver, codes | offset, release run | 25 | 18 | 25 | |

The least reach, 18 codes at ss, belongs to the sample with the largest raw offset. The trim reach rows of the lane benches (at least 30 codes) are judged without mismatch.

## 9. Channel

The channel is the project's own coupled RLGC model, written as ladders by lenmodo/channel.py and held against the exact RLGC by tests/test_channel.py. From the channel model, the loss at 1 GHz is 1.5 dB at 8 mm and 5.0 dB at 30 mm, the modal skew at 30 mm is 11.46 ps, and the modal loss ratio at 30 mm is 0.991. No compliance with a standard is claimed.

![Channel loss](channel_loss.png)

## 10. Simulation cost

Every lane transient runs under KLU, with its operating point from the default solver as nodesets and the pad diodes' series resistance zeroed (lane notes). The figures below are CPU seconds of one core from the clean-clone CI run of b385542, with the benches sharing eight cores and no other run on the machine; the lane and fext benches ran on the extracted driver (parallel fingers merged) and the model bench characterised its blocks on it.

| Figure | Bench | tt | ss | ff | Target |
|---|---|---|---|---|---|
| Lane transient, s | lane30 | 574.6 | 490.7 | 683.7 | |
| Whole bench with its characterisation, s | lane30 | 962.8 | 856.4 | 1063.5 | |
| CPU seconds a bit, 288 bits | lane30 | 3.34 | 2.97 | 3.69 | 1 |
| Lane transient and whole bench, 8 mm, s | lane8 | 503.8, 886.0 | | | |
| CPU seconds a bit, 288 bits, 8 mm | lane8 | 3.08 | | | 1 |
| One fext transient, s | fext | 18.1 | 19.1 | 17.8 | |
| Characterisation of both dies, s | model | 340 | 325 | 381 | |

The characterisation runs in each model, fext and lane bench, and it grew from about 190 s with the first driver, because the unit deck drives the pair through its final multiplexers and gives each of a pair's eight edges two bits. The goal of one CPU second a bit is missed by a factor of three to four, and signoff/pending lists it.

`make check` printed 196.5 CPU minutes in 34.3 minutes of wall time in that run, and 168.9 in 29.4 minutes in the next clean-clone CI run (a8a3409, which changed only documents), both above the budget of 150; at about 170 to 200 CPU minutes a two-core machine would need at least 85 to 100 minutes of wall time (CPU minutes over two cores, an estimate; no two-core run was made). Since the last run under the budget (104.2 CPU minutes, on the first drawn driver), the characterisation, the fext bench's two quiet levels and four codes, the logic bench's fourteen cases and the driver bench's eight longer edges add to each run. No cut was made, and signoff/pending lists the budget.

Magic extracts every finger of the drawn driver as its own device, which gives ngspice about four times the equations of the schematic. The alone bench's transient took 130 s on that netlist against 7 s on the schematic, and the droop bench's tt run 1077 s against 271 s (runs outside signoff on the decks that signoff wrote, and droop notes). `make layout` therefore writes a second netlist with the parallel fingers of each device merged into one device with m (lenmodo/extraction.py), which keeps every capacitor of Magic's extraction, and signoff/lenmodo.toml names it as tx_driver's extraction. On it the alone transient took 14 s with the same modal range within 0.01 ps, and the droop bench 488 s with the same ripple within 0.04 mV.

## 11. Not run and limitations

- tx_driver is the only drawn block. Every other block, and the forwarded clock's copy of the driver (tx_clock_driver, with the first drawing's estimated wire loads), is simulated from its schematic. A replica of the drawn driver was built and run, and it made the logic's PHASE fail at 8 mm (driver notes, section 5.8).
- tx_gate_bias is simulated from its schematic and is not drawn. Its loop stability was judged from its output impedance and its step and start-up responses, not from a loop probe.
- The logic's OpenROAD flow runs outside CI (section 7.7), so the specification's five flow rows are not judged by the signoff run and stand in signoff/pending with the figures of the run outside CI.
- The offset bench runs the 30 mm levels only. The 8 mm search with mismatch is not run, and the lane benches search without mismatch.
- The 32-code fext sweep ran outside CI in parts, merged by a script in a working folder, on the delay bank before it was widened, and was not run again (section 5.2). `make fext-sweep` itself, which runs each corner whole, was not run to its end; its first run at tt stopped at the bench's time-out of that run, which is now 90 minutes.
- Extraction is capacitance only. The strap and diffusion-contact resistance of the drawn driver's VDRV, ground, pad and VGL nets is counted by the layout script and placed in series; the resistance of its inner nets (poly gates, li straps) is not counted anywhere, and neither is the junction of each pull-down's n-well island, about 3 fF a gate.
- The logic bench closes its loops around the link model of recorded tt, ss and ff block runs of the first drawn driver, not around transistors, and at zero delay. Its recorded parameter sets hold no unit edges, so its detailed front sees the driver with mirrored ramps, and the drawn driver's exchange enters its cases only as the stated glitch of case 11. The lane benches' train case runs on their own run's parameter file, which holds the units' measured edges.
- With both receive clocks through delays of one table, PHASE knows the UI in codes only where two data crossings fall inside its scan. Where one error region shows (most clock phases at ff), the in-phase instant can land 2 to 47 ps from the eye centre at ff and about 69 ps at ss (logic notes, section 2), and case 2 of the logic bench misses by 4.3 ps. The quadrature delay in series after the in-phase delay would measure the UI; it was worked out and not built (rx_clock notes, section 5.6).
- The lane, fext and model benches run at the locked corners only. The crossed corners of the corner notes run the driver and driver_mux benches on the present drawing's extraction and every other block's design bench on the schematic, and their misses stand in signoff/pending.
- Every figure not met and every part not built are listed in signoff/pending.

## 12. CI check

No release run was made for this version. The figures of this datasheet come from one run of `bash .ci/run` on a clean clone with an empty HOME, which runs `make check`, and its verdicts are given below.

| Configuration | Verdict | Checks |
|---|---|---|
| signoff/tx_driver.toml | SIGNOFF PASS | design rules, layout against schematic, extraction, the alone row (39.2 ps at ff, at least 20) and the layout fault, each passed |
| signoff/lenmodo.toml | SIGNOFF OPEN | lock and rebuilt views (6 of 6) passed; spec 23 of 30 items passed; planted faults 2 of 3 |

Every item that failed stands in signoff/pending. The rows open are fext (0.769, 0.865 and 0.800 at tt, ss and ff), model_fext (0.657, 0.761 and 0.604), the five flow rows, which the signoff run does not measure, and the planted fault odd_true_data, whose target row model_fext fails without the fault, so that signoff can catch nothing with it. The stretch rows energy (2.55 to 3.56 pJ/bit against 2.0), fext_stretch and bus_eye (18.4 to 19.9 mV against 30) are missed and printed, and gate nothing. None of the open rows is marked out of reach. The project's own targets that the blocks miss stand in signoff/pending with their figures (section 3).
