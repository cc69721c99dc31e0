# Link model

## 1. Design

The link model is `lenmodo/model.py`, with the eight-wire bus in `lenmodo/bus.py` and the per-unit-length RLGC of `lenmodo/channel.py`, the module that also writes the channel ladders. A `Link(transmit, receive, length_mm=30)` takes the transmitting die's figures (a `TransmitDie` with the driver I-V curves, edge, modal delays, launch times and near-end passives) and the receiving die's figures (a `ReceiveDie` with the far-end passives, reference, slicer, trim steps and clock delays), so the two dies can sit at different corners. Every figure is a method that returns SI units, and `python3 -m lenmodo.model FILE` prints them all as `name = value` for a file that `parameters.write()` made. `corner_link(corner)` builds the link from the block runs of `lenmodo/characterise.py` at one corner, once a process. For the fext bench, `fext_figures(corner, length_mm=30)` returns the trained code and the worse victim's crosstalk at code 0 and at that code, `fext_table(corner, codes, length_mm=30)` returns `{code: {"low": V, "high": V, "same_sign": V}}` for the codes asked, and `fext_sweep(corner, length_mm=30)` is that table over all 32 codes (section 2.4).

The driver enters the model as the sum of its four sub-driver units (E0, E1, O0 and O1), each switched by its own turn-on and turn-off edge as measured on the block at the corner (section 2.6), so the quiet wire's exchange of two of its own units on every partner edge shows in every crosstalk figure. The modal delay per code is timed at the pads from the units' currents and keeps its offset at code zero.

The eye of the bus takes each effect once. The crosstalk of all seven aggressors, the exchange glitch included, closes the height at the sampling instant and moves the edges at the threshold, the rail droop and the residual offset come off the height as their own lines, and the BER is read from a bathtub of the convolved noise, jitter and deterministic distributions (sections 2.4 and 3).

The model computes the bus's admittance and S-parameters from the RLGC matrices by modal decomposition, solves the drivers, pads and pi terminations around the line at each frequency, and builds waveforms in two ways. Pulse responses by FFT serve the peak-distortion eye of the bus, which needs superposition. Periodic steady states at the harmonics of a repeating pattern serve the PRBS7 pattern eye, the quiet-victim crosstalk, modal training and the forwarded clock, and they carry the driver's switched output conductance. One corner takes about 8 to 10 s of CPU, most of it in the bathtub (sections 5 and 6).

## 2. Equations

### 2.1 Bus

Each pair keeps the channel's own matrices, and neighbouring wires of neighbouring pairs (wire 1 of pair k and wire 0 of pair k + 1) get a scaled copy of the pair's mutual terms. With s = 0.03 L11 / L12 = 0.131, the neighbour terms are L_n = s L12 = 0.03 L11, C_n = s C12 and R_n = s R12, so the neighbour coupling is a weaker copy of the pair's microstrip coupling with its own far-end crosstalk. The diagonal entries stay those of the pair.

Per metre, Z(f) = z_int(f) R_shape + j w L and Y(f) = j w d(f) C, with the causal skin and Debye forms of the channel model. The modes come from Z Y = T Gamma^2 T^-1, and the characteristic admittance is Yc = Z^-1 T Gamma T^-1. For a line of length l the 2N-port admittance matrix is

    Y11 = Y22 =  Z^-1 T diag(gamma l coth(gamma l)) T^-1 / l
    Y12 = Y21 = -Z^-1 T diag(gamma l csch(gamma l)) T^-1 / l

which equals Yc T coth(Gamma l) T^-1 and -Yc T csch(Gamma l) T^-1. Both diagonals are even functions of gamma l, so no branch of the square root is chosen, and at DC they reduce to the inverse resistance matrix. S = (1 - y)(1 + y)^-1 with y = sqrt(Zref) Y sqrt(Zref). For the two-wire pair these agree with `channel.admittance_parameters` and `channel.s_parameters` within 1e-12.

### 2.2 Driver

The driver run measures each curve as the current that the run draws from VDRV, and tx_gate_bias in that run draws from VDRV too. With the pad at VDRV no unit has any voltage across it, so the current common to the four curves there (0.132, 0.092 and 0.174 mA at tt, ss and ff on the gate-low driver) is tx_gate_bias's own, and the model takes it off every curve before any solve (`rail_draw`). Curves that differ between the states at that point stop the model.

The near-end pads of a pair see a load admittance Y_L at DC (both pi terminations and the line's resistance, pads open). For each pair state (a, b) the curves I_ab (wire 0) and I_ba (wire 1) are solved against Y_L by Newton, which gives the near-end levels V_ab. At each solution the slope gives the state's output conductance g_ab = -dI/dV, and the Norton source is J_ab = I_ab(V_ab) + g V_ab. Two driver models share these solutions and reproduce the DC levels exactly.

| Model | Conductance | Source |
|---|---|---|
| linear | one value, g = mean of the four g_ab | J_ab with g |
| switched (default) | g_ab, following the bits like the source | J_ab with g_ab |

Each quantity x (source or conductance) is split from wire 0's four states into

    x(a, b) = x0 + e (a + b) + o (a_d - b_d) + n a b        (wire 1: o (b_d - a_d))

where the suffix d marks a bit delayed by the modal code. The parts come from the curves alone, so a driver wired wrongly is followed as it is. Written unit by unit, with u_E0 = a, u_E1 = b, u_O0 = a_d and u_O1 = 1 - b_d on wire 0 (b, a, b_d and 1 - a_d on wire 1),

    x = (x0 - o) + e (u_E0 + u_E1) + o (u_O0 + u_O1) + n u_E0 u_E1

and in a waveform each u is the fraction of that unit that is on. A unit's fraction holds the bit between edges, and around each edge it follows the unit's measured edge for that direction and for the driver's other data bit (E0 and O0 of wire 0 look at b, E1 and O1 at a). The edges of O0 and O1 move by modal_delay[code] less modal_delay[0], because their measured edges already carry the code-zero offset. A set without measured edges (the recorded dies of the logic bench, written before the units were measured) switches every unit on mirrored linear ramps of full length driver_edge / 0.8, the 10-90 % time of a linear ramp being 0.8 of its length.

The quiet wire's exchange is counted once, inside the crosstalk. On a partner edge one of its units turns on while the other turns off, and where their currents do not sum to a constant the victim moves the same way on rising and falling partner edges. The model prints that same-sign part apart only as a figure (section 2.4). It reaches the eye only through the partner's crosstalk, at the sampling instant and at the threshold, and nothing in the budgets adds it again.

### 2.3 Network and waveforms

At each frequency the near end of every wire holds the driver conductance, the pad capacitance and the pi termination (shunt and bridge) of the transmitting die, and the far end the pad and pi termination of the receiving die. The clock trace has clock_termination at both ends and is driven by the same curves in states 00 (low) and 11 (high).

Pulse responses use the linear driver fitted without the product term (n a b = -n/4 + n (a + b)/2 within n/4 at every state), with 1 ps steps in a 32 ns window and the transfer computed to 100 GHz. Bit 2k is a of pair k and bit 2k + 1 is its b. A bit's pulse drives its own wire with e P_E0 + o P_O0 and its partner with e P_E1 - o Q_O1, where P_u is the spectrum of unit u on for one UI (its on edge at 0 and its off edge at UI, other bit low), Q_O1 that of O1 off for one UI, and the odd terms carry the code's delay. Each unit edge enters as the spectrum of its slope, so the pulses hold the exchange too.

A repeating pattern is solved at its own harmonics. The network H_g holds the mean conductance g, and the switched rest is iterated as a current,

    v(t) = H_g * [ J(t) - (g(t) - g) v(t) ]

which converges to 1 nV in 15 to 20 steps on the synthetic set, because g(t) - g is a small part of the load. With the linear driver g(t) = g and one step suffices.

### 2.4 Figures

The figures and their definitions are given below.

| Method | Figure |
|---|---|
| `dc_levels()` | near-end and far-end DC volts of both wires in the four pair states |
| `thresholds()` | mean of a wire's four far-end DC levels |
| `pattern_eye(phase)` | PRBS7 (seed 0x7F, wire 0 shifted 0 and wire 1 shifted 64 bits) on the pair alone, with the eye height (lowest one minus highest zero) of the worst wire at a phase from the eye centre, and the width and centre from the threshold crossings folded modulo the UI |
| `isi_heights(code)` | each wire's own-pulse peak distortion against the instant, h_ii(t) - sum over k not 0 of abs(h_ii(t + k UI)), on the bus's linear pulses |
| `crosstalk(code)` | closure of each wire's eye by the seven aggressors against the instant: the sum over the other pairs' six bits and all k of abs(h_ji(t + k UI)), plus the partner's part, the largest lift of the victim held quiet low and the largest drop of the victim held quiet high over the partner's PRBS7 pattern at that instant, from the switched driver's units |
| `peak_distortion(code)` | `isi_heights` less `crosstalk`, each wire against the instant |
| `crosstalk_jitter(code, crossing)` | at the wires' threshold crossing, the neighbours' sum and the partner's largest deviation of either quiet level, over the mean slope of the pair's PRBS7 waveforms at their threshold crossings; the worst wire, each side |
| `bus_eye()` | height: the worst wire's least `peak_distortion` over the clock's timing window around the centre of the open span, less the voltage budget, and the crosstalk taken at that instant; width: the span of instants whose whole clock window keeps the own-pulse eye above the voltage budget, less twice the crosstalk jitter |
| `bathtub()` | log10 BER of every wire against the instant, section 3.1, with `ber_log10` the worst wire's at the worst instant of the clock's deterministic window |
| `rail_droop` | VDRV at the drivers with the bus on PRBS7 at code 0 (wire w of pair p shifted 16 p + 64 w bits, as in the droop bench): the eight wires' pad currents from the switched driver's steady state, through 0.1 ohm and 0.5 nH across eight vdrv_decap (250 pF with 4 ohm each) |
| `droop_line()` | the one's far-end level times the rail's fall below its mean plus the zero's level times its rise above, over VDRV |
| `off_current` | the off units' current of a zero (E0, E1 and O0 at the low level) less a one's (O1 at the high level), through both wires' far-end DC transimpedance; the units are split from the curves at each pad voltage, 00 = B + O, 01 = B + E, 10 = B + E + 2 O and 11 = B + 2 E + O, with B, all four units off, shared in proportion to E and O |
| `fext(code, level=0)` | largest deviation of each quiet victim (own bit at level, partner toggling 1010 at 2 Gb/s) over a whole period in steady state from its quiet level, which is the mean of its far-end levels with the partner steady low and steady high, for both victims and the worse |
| `same_sign(codes, level=0)` | each victim's deviation after the partner's rising and after its falling edges, each aligned at the partner's far-end crossing of its own mean, averaged over one UI around the crossing; the signed value of largest magnitude |
| `train()` | MODAL, section 2.5 |
| `fext_ratio()` | peak crosstalk at the trained code over that at code 0, worse victim, taken with the victims held low and again held high, each level against its own code-zero peak, and the worse of the two levels |
| `sampling_offset(code)` | in-phase sampling instant from the eye centre, folded into half a UI either side, positive when late |
| `clock_code()` | in-phase code nearest the eye centre, the lower on a tie |

The sampling instant of the in-phase slicers, counted from the data launch (CKQ + data_launch, with CKQ = CKI + 250 ps), is

    t_s = clock_launch + t_clock + receive_path + clock_delay[code] + slicer_sample_delay - 250 ps - data_launch

where t_clock runs from the clock driver's mid-step to the far pad's crossing of its own average (rising and falling crossings averaged modulo the UI). The slicers sample on both clock edges, so t_s is compared with the eye centre modulo the UI.

### 2.5 Modal training

Training follows MODAL as rx_half runs it, with the trim DAC used as an ADC of the crosstalk. CROSSING is modelled first. Each wire toggles 1010 alone at modal code 0, the crossings of both wires through their thresholds are averaged modulo the UI, and the quadrature code is the rx_clock_delay code whose instant is nearest, since the quadrature delay has the in-phase delay's table. Each victim in turn is held quiet low and then quiet high, and its two slicers decide at the quadrature instants one UI apart, so that one samples the partner's rising crossings and the other its falling ones.

Every search finds one slicer's flip code by successive approximation over a window of codes, from its lowest code upwards. A step sets its bit where more than 32 of 64 decisions read one (MODAL_SAMPLES), each decision the victim's volts plus Gaussian noise of 1 mV rms from a generator of fixed seed, so the search ends on the highest code whose threshold lies below the victim. The last step lies within a code of the flip, and its count gives the flip point in quarter codes,

    p = 4 k + floor(((n - 32) 13 + 64) / 128)

where k is the last step's code and n its count of ones. With 1 mV of noise against a 1.55 mV step the count moves by about 40 ones a code near the flip, so the excess reaches three quarters either way. The searches are those of the logic, given below.

| Search | Partner | Window | Steps |
|---|---|---|---|
| Quiet level | held low, then held high | 16 codes from 8 below OFFSET's code | 4 |
| Modal code 0 | toggling 1010 | 32 codes from 16 below the quiet level | 5 |
| Modal codes 1 to 31 | toggling 1010 | 4 codes from 2 below the last flip code | 2 |

OFFSET is not modelled, and its code is the highest trim code whose threshold lies below the victim with its pair held at the victim's level, without noise. The quiet level q is the sum of the two held flip points in quarter codes, which is their mean in eighths of a code. A slicer's deviation at a modal code is |2p - q| in eighths, held to 255, and a code's deviation is the largest over both victims, both levels and both slicers. Each code's deviation is summed with its neighbours' with weights 1, 2 and 1, the end codes repeated past the ends (`smoothed`), and the code kept is that of the least sum. Codes whose sums equal the least tie (TIE_DEVIATION is zero), and the centre of the longest run of them is kept, the first of equal runs and the later of two middle codes. An aggressor whose victim stays at or below 16 eighths (two trim codes, DEAD_DEVIATION) at every code and level ends training with the cause "dead aggressor". A quadrature path with a timing error of its own is modelled by `train(sample_offset=...)`, which moves the instants from where CROSSING put them.

The count reads a level to about a quarter code near the flip. A count taken most of a code away has left its linear part, so a level a quarter code above a trim code reads 0.13 code high on average over 400 searches, and one half and three quarters above read 0.03 and 0.00 code high, with 0.10 to 0.14 code rms (`test_the_search_reads_a_known_flip_point`, synthetic set). Without noise the count is all or none and the point lands three quarters of a code from the search's last code.

The sums and the 64 decisions follow the logic's change (logic notes, section 3.1). Towards its least the worse level's deviation falls by only a fifth of a trim code a code, so with 32 decisions and a tie within a quarter code of the least deviation, noise moved the kept code by two or more. Over seeds 1 to 20, the former rule kept a code two or more from the least in 2, 2 and 5 trainings on tests/cases/dies at tt, ss and ff, 5, 8 and 2 on model_ci tt, ss and ff, and 6 on model_tt_synthetic. The present rule keeps 0, 0 and 0, then 1, 2 and 0, and 0, with the codes kept lying from 10 to 10, 8 to 9 and 11 to 12 against the least at 10, 9 and 12 on tests/cases/dies, and from 5 to 9 against 8 on model_ci_ss (Link.train in a working-folder script, each training's code against the least of `quadrature_deviations` of tests/test_model.py). On model_tt_synthetic the trained code moved from 9 to 10, the least of the worse level's ratio (0.578, against 0.612 at code 9), where the quiet-low ratio alone is 0.490 (0.383 at code 9). Training on model_tt_synthetic takes 0.19 s of CPU with its waveforms and 0.15 s without, against 0.18 and 0.14 s with 32 decisions a step.

### 2.6 Unit edges and modal delay from the block

`characterise.modal_runs` takes both from one ngspice run at the corner (modal.sp in the run folder). The pair's two drivers sit behind their final multiplexers (tx_final_mux on the bench's CKQ, as in the lane and the fext bench), with pads and a pi termination on each end of a missing line, the second termination standing in for the matched line, and VDRV fed directly. The bits step once through each of a pair's eight edges (a and b, rising and falling, with the other bit low and high), one bit apart, at every modal code.

The driver is the one that the corner's netlist holds, schematic or extracted. `probed_driver` copies tx_driver from that netlist into the run folder with a 0 V source between each unit and the pad, and tx_driver_straps with its cell on the copy. A unit's devices are found by their connections alone, because Magic names the extracted devices. A transistor with one diffusion on the VDRV port, the other on the pad and its gate on e0_g, e1_g, o0_g or o1_g belongs to that unit, and so does a gate-only finger with both diffusions on the pad. A transistor between VDRV and the pad with any other gate, or a unit with no device, stops the run. The probe sits on the pad side, because the charge that a unit's gate moves through its gate-source capacitance reaches the pad there and never the drain.

Each unit's edge is its conductance, the probed current over VDRV less the pad voltage, normalised from the start to the end of a one-bit window that opens 150 ps ahead of the edge's clock, so the pad's own movement on a switching wire does not bend the edge and the kick that a falling gate takes just before its edge lies inside the window. A unit must move by at least 1 mS, the way its bit and polarity say, and settle within 3 % over the last 30 ps of its window. The parameter set holds each unit's four edges (on and off, with the other data bit low and high) at code zero on a 1 ps grid, both drivers' measurements averaged, with time zero at the mean mid-crossing of E0's edges with the other bit low.

The modal delay of an edge is the mid-crossing of the two odd units' mean progress less that of the two even units'. On every edge one odd unit turns on while the other turns off, so the delay holds the exchange's skew, and rising and falling edges read with opposite signs. modal_delay[code] is the mean of the eight edges, code zero's offset kept, and it must rise with the code.

Only code zero, each bit's own code (1, 2, 4, 8 and 16) and full code are simulated, and every other code's eight delays are code zero's plus the added delay of each bit that it sets, since each bit switches its own units of the bank. Full code must land within 1.5 ps of the sum of its bits on every edge, or the run stops. On the gate-low driver's schematic at tt, where all 32 codes were also simulated, the sum was within 0.66 ps of every code's own run on every edge and within 0.43 ps in the mean of the eight (design run in a working folder on the model bench's wave files). Seven codes instead of 32 took the characterisation at tt from 432 to 303 s of CPU.

The driver's port order is one constant, `characterise.DRIVER_PORTS`, and its supply nets another, `DRIVER_SUPPLIES`. A driver with a VGL port takes `vgl` in both, and a VGL source or tx_gate_bias in each deck that instantiates it (dc_deck, driver_iv_deck and modal_deck). The straps copy stops the run if tx_driver_straps and the constant disagree.

## 3. Budgets

The budget items are given below with their values on the synthetic set of section 5. Items marked as constants are held in `model.Budget` or in `model.py`, and the rest come from the two dies' figures. The crosstalk enters the height at the sampling instant and the width at the threshold, and no other item holds it.

| Item | Rule | Synthetic tt | Source |
|---|---|---|---|
| Slicer noise | Gaussian, rms | 1 mV | constant |
| Target BER | sets Q for the noise and jitter items | 1e-12, Q = 7.03 | constant |
| Noise in the eye height | 2 Q times the slicer noise | 14.07 mV | from the two above |
| Residual offset after trim | half a trim step on each side | 2 x 0.775 mV | ReceiveDie trim steps, larger sign |
| Driver nonlinearity | on each side, the larger of n/4 times the even DC transimpedance (source product term) and half the eye height that the switched conductance costs a wire on PRBS7 with its partner held low or high | 2 x 0.535 mV | TransmitDie curves |
| Rail droop | `droop_line()`: the one's level times the rail's fall plus the zero's level times its rise, over VDRV | 2.52 mV (8.84 mV peak-to-peak) | TransmitDie curves and edges, package and decoupling constants |
| Off units' current | `off_current`: held in the measured levels, printed and not taken again | 0 (ideal units) | TransmitDie curves |
| Crosstalk at the sampling instant | `crosstalk()` at the instant where the height is taken, worst wire | 1.82 mV | TransmitDie curves and edges, bus |
| Random jitter | Q times the rms, each side | 2 ps rms, 14.07 ps | constant |
| Phase error after training | one rx_clock_delay step (largest step of the table) plus 15 ps, each side | 9 + 15 ps | ReceiveDie clock_delay, constant |
| Duty-cycle error | half of 15 ps plus clock_duty_change, each side, because training centres both slicers' mean phase | 9.5 ps | constant, ReceiveDie |
| Slicer aperture | half the aperture, each side | 10 ps | ReceiveDie |
| Timing window of the sampling clock | sum of the clock's items, each side | 57.6 ps (43.5 ps without jitter) | |
| Crosstalk at the threshold | `crosstalk_jitter()`, each side of the width | 7.68 ps (0.031 UI of width) | TransmitDie curves and edges, bus |
| Voltage budget | offset, nonlinearity, droop and noise | 19.21 mV (5.14 mV without noise) | |

The noise and jitter items are taken at the target BER, so the bus eye height is the opening left at a BER of 1e-12 after every deterministic item. The clock's window sets where the height is read, and the crosstalk at the threshold moves the data's edges, not the clock, so it narrows the width and leaves the window alone.

The off units' current is in the curves that the driver bench measures, since the off units' gates sit at VGL in those runs, so the levels and the swing already lose it. The model prints what it costs as its own line and does not take it off again, because the driver's levels come from its simulated DC states.

### 3.1 Bathtub

`bathtub()` reads the BER of every bus wire at instants 2 ps apart over one UI around the eye centre. At each instant a one's margin is half its main cursor, plus the partner's deviation with the victim held quiet high, plus half of every other cursor of its own bit and of the other pairs' six bits, each with either sign, less the one side's offset, nonlinearity and the droop's fall. A zero's margin is the mirror, with the victim held quiet low and the droop's rise. The partner's deviations over its 127 PRBS7 bits are taken as equally likely patterns, and the cursors of 0.025 mV or more are convolved in, each as two equally likely points, on a 0.05 mV grid, which keeps every probability exact down to the smallest that a double holds. The error probability of each side is the sum over the grid of each point's probability times Q(margin / 1 mV), formed in logarithms, the BER is the mean of the two sides, and the curve is then convolved with the Gaussian random jitter of 2 ps rms. The worst wire's BER at the worst instant of the clock's deterministic window (phase error, step, duty cycle and aperture) is `ber_log10`, which the model bench prints as bus_ber_log10.

The bathtub of the characterised tt corner is shown below (`python3 -m lenmodo.plots bathtub tests/cases/model_ci_tt.json --out doc/model_bathtub.png`, the generator `plots.bathtub_plot`, on the parameter file that the model bench wrote in the clean-clone CI run, which a model bench run at tt of this change reproduced byte for byte).

![Bathtub of the bus at tt, link model](../model_bathtub.png)

## 4. Approximations

The model is linear in the line, pads and terminations, and its driver is a Norton source whose conductance either stays at the mean of the four states (linear) or switches with the bits (switched). The switched driver follows a nonlinear triode driver of the same curves within 0.17 mV of crosstalk and 0.02 mV of eye height (section 7). The points below are what the model leaves out.

- Each unit's edge is measured at code zero and moved whole by the code's delay, so a code that changes the shape of the odd units' edges is not followed. The edges come from the deck's near-end load (two pi terminations and pads), not the line, and a unit's edge is chosen by the other data bit alone, so two units of a wire that switch in the same slot keep their separate edges.
- The units' edges are fractions of each state's Norton source and conductance. The gate charge of a unit enters as part of its edge, and the gate charge of the parasitic gate-to-pad capacitances outside the devices is not probed.
- The own-pulse and neighbour cursors of the peak-distortion eye and the bathtub use the linear driver at the trained code, fitted without the product term, and the rest of the driver's nonlinearity is a budget item. The partner's crosstalk comes from the switched driver with every unit's edges, over the partner's PRBS7 pattern with the victim held quiet low and quiet high, so the victim's own switching and the partner's are not taken together.
- The rail droop comes from the pad currents alone through the package's 0.1 ohm and 0.5 nH and eight vdrv_decap at their nominal 250 pF and 4 ohm. The predrivers' gate charge, tx_gate_bias, the straps inside the drivers and the accumulation capacitance's change with the corner are left out, and each level moves in proportion to VDRV. The rail droop reads 7.26, 6.28 and 8.30 mV at tt, ss and ff against the droop bench's 6.26, 6.42 and 6.32 mV in the same CI run, and its test holds it within 35 %. The receiving die's reference and slicers sit on an ideal rail. The receiver load is the pad capacitance alone, because ReceiveDie holds no slicer input capacitance.
- The units' split of the off units' current assumes that the units add at a forced pad voltage (the product term of the curves is about 0.1 mA at tt) and that an off unit's current scales with its on current.
- The slicer decides at an instant, with its aperture in the timing budget, and its noise is a stated constant, as are the jitter, the phase error and the clock path's duty-cycle error.
- The DC point of every transfer is evaluated at 1 Hz, so that a lossless line can be solved. On the lossy line this moves no level by more than 1e-12 of itself.

## 5. Figures of the synthetic set

The figures below are **synthetic**. Every unit of the set switches on mirrored linear ramps, so its figures are those of a driver without an exchange glitch. They come from the model on `tests/cases/model_tt_synthetic.json`, a hand-made typical-corner set for development and tests, and not from a characterisation. The set has four triode NMOS sub-drivers per wire (gate at 1.8 V, drain at 0.40 V, threshold 0.5 V, the even unit's channel 70 ohm at a pad of 0.2 V and the odd unit 7/6 of its conductance), 60 ps edges, 1.16 ps a modal code, 200 fF pads, 76 and 320 ohm pi terminations and 64 ohm on the clock, references of 0.112 and 0.164 V, trim steps of 1.55 mV, a 30 ps slicer delay and 20 ps aperture, a 500 ps receive path, 9 ps a clock code with 4 ps of duty-cycle change, and launches of 700 ps (data) and 400 ps (clock). It is written by `tests/cases/model_tt_synthetic.py`.

| Figure, 30 mm, synthetic tt | Switched driver (default) | Linear driver |
|---|---|---|
| Near-end levels, zero and one (both wires alike) | 173.6, 266.0 mV | 173.6, 266.0 mV |
| Far-end levels, zero and one | 90.7, 139.0 mV | 90.7, 139.0 mV |
| Peak FEXT at code 0, worse victim (both equal) | 4.37 mV | 3.69 mV |
| Code of least FEXT | 7 (0.92 mV) | 11 (0.42 mV) |
| Trained code, its deviation and the dead-aggressor floor | 9, 1.75 and 2 trim codes | 12, 0.5 and 2 trim codes |
| Peak FEXT at the trained code, victim low | 1.68 mV | 0.45 mV |
| fext_ratio, worse quiet level | 0.612 | 0.241 |
| Quadrature code | 2 | 2 |
| Pattern eye height at the centre, worst wire | 42.97 mV | 43.52 mV |
| Pattern eye width, worst wire | 0.954 UI | 0.988 UI |
| Bus eye before the voltage budget, worst wire (interior) | 42.03 mV | 41.80 mV |
| Crosstalk at the sampling instant, worst wire | 1.82 mV | 2.04 mV |
| Bus eye height, at BER 1e-12 after both budgets | 22.82 mV | 22.59 mV |
| Crosstalk at the threshold, each side | 7.3 ps | 4.6 ps |
| Bus eye width after both budgets (before the crosstalk) | 0.657 UI (0.686 UI) | 0.668 UI (0.686 UI) |
| Rail droop, peak-to-peak, and its line | 8.84 mV, 2.52 mV | 8.84 mV, 2.52 mV |
| Bathtub BER, worst wire, log10 | -78.2 | -76.7 |
| In-phase clock code, offset from the eye centre | 31, +3.0 ps | 31, +2.4 ps |
| Same-sign far-end part at code 0, victim low | +0.77 mV | 0.00 mV |
| CPU time, all figures | 9.0 s | 6.2 s |

The switched driver's same-sign part with mirrored edges comes from its switched conductance, which makes the rising and falling partner edges unequal (compare the triode driver on the ladder, which left 0.99 mV at its best code, section 7). With the linear driver the tests hold it at zero, and a turn-off 2 ps ahead of every turn-on gives -0.59 mV at code 0 (0.93 of an estimate from the far-end DC transimpedance, 9.68 ohm, and the mean unit source weight).

With the victim held quiet high, the switched driver's crosstalk is least at code 20 (0.255 of its code-zero peak) and keeps 0.722 at code 6 and 0.612 at the trained code 9, while the linear driver's is least at code 11 for both quiet levels (0.114 low, 0.236 high). A wire at its high level has three units on and loads the line with about three times the conductance of a wire at its low level, so its own response to the partner's odd and even modes differs, and the code that cancels one quiet level leaves the other. The ratio of the worse quiet level, which `fext_ratio()` takes, is therefore 0.612 for the switched synthetic driver at its trained code, with no exchange glitch at all, against a least of 0.578 at code 10 (model on the synthetic set, runs outside the tests). The tests hold the worse level's ratio within 0.05 of its least over the codes and the quiet-low ratio, 0.383 at code 9, under 0.45.

The bus's edge wires keep 0.65 mV more height than the interior wires, which carry a neighbouring pair on each side.

The crosstalk pulse of each edge at code 0 is 63 ps wide at half its height (switched driver). Training was repeated over 10 seeds with the quadrature instants moved from the crossing, and the result is given below (switched driver, synthetic tt, the rule of section 2.5, run in a working folder).

| Quadrature instant from the crossing | -75 ps | -50 ps | -25 ps | 0 | +25 ps | +50 ps | +75 ps |
|---|---|---|---|---|---|---|---|
| Trained codes | ten dead-aggressor FAILs | ten dead-aggressor FAILs | 8 to 10 | 8 to 10 | 7 to 9 | 4 to 7 | 1 to 10 |
| Worst fext_ratio, worse quiet level | | | 0.65 | 0.65 | 0.68 | 0.82 | 0.96 |

Training therefore holds within 25 ps of the crossing, and the quadrature code's own step (9 ps here) is well inside that. From 50 ps before the crossing the partner moves the victim by less than the two trim codes of the dead-aggressor rule at every code (1.6 codes at most at -50 ps and 0.5 at -75 ps, without noise), and every seed ends in the dead-aggressor FAIL. Over 20 seeds of the slicer noise, training lands on code 8 six times, 9 eleven times and 10 three times with the switched driver, and on codes 10 to 12 (12 eleven times) with the linear driver.

## 6. Figures of the characterised typical corner

The model bench (`signoff sim signoff/lenmodo.toml model --corner tt`, model on the parameters of its own block runs, with the extracted tx_driver and its straps) gave the figures below. The transistors' figures come from the fext bench on the extracted driver in the release run of the slice, and from the driver notes where the row says so. Their same-sign part was split from that run's waveforms by the definition of section 2.4, with a script in a working folder.

| Figure, 30 mm, tt | Model, extracted driver | Transistors | Model before the units |
|---|---|---|---|
| Peak FEXT at code 0, victim low | 8.68 mV | 10.28 mV (fext bench, extracted) | 4.95 mV |
| Peak FEXT at code 8, victim low | 7.86 mV (0.905 of code 0) | 9.83 mV (0.956, fext bench, extracted) | 0.91 mV |
| Code of least FEXT, victim low | 5 (6.66 mV, 0.767 of code 0) | 4 (0.78 of code 0, 32-code sweep on the drawn driver) | 8 |
| Trained code, fext_ratio | 8, 0.905 | 8 from the logic (fext bench) | 9, 0.186 |
| Same-sign far-end part, code 0, victim low | -6.02 mV | -7.25 and +1.42 mV (fext bench waveforms, extracted) | +0.41 mV |
| Same-sign far-end part, code 8, victim low | -6.37 mV | -7.68 and +1.44 mV (same) | |
| Peak FEXT at code 0 and least, victim high | 7.43 mV, 3.47 mV at code 16 | not run | |
| Modal delay at code 0 and code 31 | 1.23 and 32.89 ps (pads, units) | | 0 and 42.9 ps (gates, schematic, driver notes) |
| Model CPU time, all figures | 3.4 s | | |
| Characterisation CPU time, all block runs | 342 s | | about 190 s |

The model before the units is the release run's parameter file of the same corner and view on the model as it stood then, and its same-sign part was computed from that file by `same_sign`. The model now gives 0.84 and 0.80 of the transistors' crosstalk at codes 0 and 8 and 0.83 of their same-sign part, where before it gave 0.48 and 0.09 of the crosstalk and a same-sign part of the wrong sign. The same-sign part is -6.0 to -7.2 mV at every code, since no code cancels it, and with it the least FEXT sits at code 5, one code above the transistors' 4.

At this corner no victim crosses the MODAL threshold at codes 0 to 17, because the exchange pulls the victim below its quiet level and the rule counts only readings above it. Training therefore keeps the centre of that tie, code 8, rather than the least FEXT (section 8.9).

### 6.1 Gate-low driver

The model bench on the drawn driver with the gate-low stage gave the figures below (clean-clone CI run, extracted driver, model on its own block runs). The fext bench's rows hold the transistors at the codes that the logic trained, with the model's figures at the same codes, and the sweep rows come from the 32-code sweep outside CI, run in parts and merged (datasheet, section 5.2).

| Figure, 30 mm | tt | ss | ff |
|---|---|---|---|
| Model's trained code, worse-level ratio | 9, 0.657 | 7, 0.761 | 11, 0.604 |
| Model's ratio at its code, victim low and high | 0.657, 0.642 | 0.761, 0.682 | 0.529, 0.604 |
| Same-sign far-end part at code 0, victim low, mV | -1.78 | -1.39 | -1.24 |
| fext bench: logic's code, transistors' and model's worse-level ratio | 7, 0.769, 0.721 | 3, 0.865, 0.854 | 7, 0.800, 0.747 |
| fext bench: same-sign part at the logic's code, transistors and model, mV | -2.19, -1.73 | -1.64, -1.36 | -1.55, -1.19 |
| Sweep: largest difference of peak FEXT, victim low and high, mV | 1.30, 0.94 | 0.47, 1.15 | 1.98, 0.78 |
| Sweep: largest difference of the same-sign part, mV | 0.67 | 0.33 | 0.95 |
| Sweep: two best codes of the worse level, transistors and model | 9, 8 and 9, 8 | 5, 6 and 6, 7 | 11, 10 and 12, 11 |
| Sweep: worse level's least ratio, transistors and model | 0.706, 0.657 | 0.784, 0.734 | 0.709, 0.591 |

The model reads low with the victim low at the high codes, where the difference passes 1 mV at tt and ff, and at ss with the victim high. The 1 mV agreement is missed at every corner, by 0.15 to 0.98 mV, while the model's best code for the worse level lies within one code of the transistors' at every corner, which is what training on the model needs.

### 6.2 Budgets, bathtub and training on the gate-low driver

The model bench was run at each corner on this change (`signoff sim signoff/lenmodo.toml model --corner CORNER`, one corner at a time, extracted driver, model on its own block runs). Its block runs wrote parameter files identical byte for byte to those of the clean-clone CI run (tests/cases/model_ci_*.json), so the figures below are the new model on the same dies as section 6.1. The droop bench's rows are from the clean-clone CI run. The training rows were taken again once the model followed MODAL's quarter-code rule (section 2.5), from a model bench run at each corner whose parameter files differ from the CI run's in receive_path alone (by 1.8 to 2.7 ps). The former rule on those files gives the figures in parentheses, which are those of the CI run's files. The crosstalk, eye and CPU rows come from the same runs, since the eye is taken at the trained code, and the CPU times were taken with the machine shared with other work (the model alone on the tt file took 8.5 s, and 10.3 s with the former rule).

| Figure, 30 mm | tt | ss | ff |
|---|---|---|---|
| Trained code and its deviation, trim codes (former rule) | 10, 1.625 (11, 4) | 7, 1.125 (8, 3) | 14, 1.75 (10, 3) |
| fext_ratio, worse quiet level (former rule, section 6.1) | 0.704 (0.790, 0.657) | 0.759 (0.790, 0.761) | 0.748 (0.645, 0.604) |
| Crosstalk at the sampling instant, worst wire, mV | 1.89 | 1.84 | 1.90 |
| Crosstalk at the threshold, each side, ps | 9.2 | 7.3 | 9.4 |
| Width that the crosstalk costs, UI | 0.037 | 0.029 | 0.038 |
| Rail droop, model, peak-to-peak, mV | 7.26 | 6.28 | 8.30 |
| Rail droop, droop bench, peak-to-peak, mV | 6.26 | 6.42 | 6.32 |
| Rail current of the bus, model and droop bench, mA | 34.13, 34.15 | 25.58, 25.61 | 42.85, 42.76 |
| Droop line, mV | 2.01 | 1.66 | 2.24 |
| Off units' line, held in the levels, mV (fraction of an even unit at the low level) | 4.56 (6.3 %) | 3.62 (4.9 %) | 5.26 (7.7 %) |
| Residual offset and nonlinearity lines, mV | 1.68, 1.07 | 1.59, 0.85 | 1.73, 1.16 |
| Voltage budget, mV | 18.82 | 18.17 | 19.20 |
| bus_eye_height_mv (section 6.1 before) | 17.76 (19.86) | 17.06 (18.41) | 16.20 (18.77) |
| Bus eye width, UI (before the crosstalk) | 0.637 (0.674) | 0.599 (0.628) | 0.658 (0.696) |
| bus_ber_log10, bathtub (section 6.1 before, one Q-function) | -59.4 (-65.2) | -55.8 (-60.8) | -53.6 (-60.4) |
| Model CPU time, all figures, s | 8.9 | 11.2 | 11.4 |

The eye lost 1.3 to 2.6 mV against section 6.1, mostly to the droop line, and the partner's crosstalk at the instant, now from the switched units with the victim quiet low and quiet high, is close to what the linear pulses gave. The crosstalk costs more width than height, because its peak and the exchange's dip sit on the partner's edges. The off units take 3.6 to 5.3 mV of the far-end swing, 8 to 13 % of it, about twice what the plan's estimate of 2 % at the low level gives, since they carry 4.9 to 7.7 % of an even unit's current there. The model's rail droop reads 16 % and 31 % high at tt and ff and 2 % low at ss, while its mean current lies within 0.3 % of the droop bench's, so the difference is in the rail's network (section 4).

With the logic's rule the worse level's deviation at the quadrature instant reads least at codes 10 and 11 at tt (1.625 trim codes), 9 at ss (0.875) and 14 at ff (1.75), and the quarter-code tie holds codes 8 to 12, 6 to 9 and 13 to 15. Without noise the deviation at the instant is least at codes 11, 8 and 13. The rule reads the crosstalk at the quadrature instant, while fext_ratio takes each level's peak over the whole period, whose least lies one or two codes lower (0.653 at code 9 at tt, 0.733 at 6 at ss and 0.585 at 12 at ff), so the trained ratio sits 0.03 to 0.16 above it. Over 20 seeds of the slicer noise the rule trains codes 8 to 11 at tt, 6 to 9 at ss and 11 to 14 at ff, with worse-level ratios of 0.653 to 0.790, 0.733 to 0.840 and 0.585 to 0.748 (model on this run's parameter files, in a working folder).

### 6.3 Agreement with the lane

The lane compares the model's PRBS7 pattern eye at the model's own predicted sampling instant (`sampling_offset` of the lane's in-phase code, from the model's eye centre) with the lane's eye at the instants of each slicer phase alone, e slicers on ck and o slicers on ckb, worst wire, signed and positive when the model reads high (`lane.model_error`). The lane prints model_error_e_pct and model_error_o_pct and, as model_error_pct, the phase of larger magnitude with its sign. The agreement row has a lone maximum of 20 %, and signoff holds a negative figure against a lone maximum by its magnitude (a scratch configuration outside the project failed -21 and passed -19 and -5), so the signed figure is judged as the absolute one was. lane30 and lane8 were not run on this change.

## 7. Cross-check against the ladder

The model was checked against the 30 mm pair ladder (`channel_pair_30mm`) in ngspice, in decks run in a working folder and not kept in the project. The pads, pi terminations and far-end return were those of the model. Two drivers were run, the model's own linear Norton sources as PWL current sources with the mean conductance, and a switched triode driver, each sub-driver a behavioural current beta s(t) [(VDD - V - Vt)(VDRV - V) - (VDRV - V)^2 / 2] whose switch s(t) ramps like the model's edges, with the synthetic set's sizes. The figures below are from those runs (synthetic tt).

| Figure | ngspice, linear Norton | model, linear | ngspice, switched triode | model, switched |
|---|---|---|---|---|
| PRBS7 waveform, largest difference, one period, code 12 | 0.10 mV | | | |
| Pattern eye height, wire 0 and wire 1, code 12 | 43.52, 43.87 mV | 43.53, 43.86 mV | 42.95, 43.48 mV | 42.96, 43.49 mV |
| Pattern eye width, wire 0, code 12 | 0.991 UI | 0.993 UI | 0.956 UI | 0.957 UI |

The quiet-victim crosstalk of the switched triode driver, against the model's quiet level, is compared with both driver models below (victim 0, mV).

| Code | 0 | 4 | 6 | 7 | 8 | 9 | 10 | 12 |
|---|---|---|---|---|---|---|---|---|
| ngspice, switched triode | 4.37 | 2.38 | 1.37 | 0.99 | 1.37 | 1.83 | 2.30 | 3.22 |
| model, switched | 4.37 | 2.43 | 1.42 | 0.92 | 1.25 | 1.68 | 2.14 | 3.05 |
| model, linear | 3.69 | 2.47 | 1.85 | 1.54 | 1.23 | 0.92 | 0.61 | 0.45 |

The test `test_switched_driver_follows_the_ladder` holds the model to the crosstalk at codes 0, 7 and 12 within 0.25 mV and to the eye within 0.3 mV.

## 8. Design failures

### 8.1 One output conductance put the crosstalk minimum four codes off

With one output conductance, the mean of the four states, the model put the least crosstalk at code 11 (0.42 mV), close to the channel's 11.5 ps modal skew. A triode driver of the same curves in ngspice put it at code 7 (0.99 mV), and at the linear model's code 12 it left 3.2 mV, a ratio of 0.74. A wire's conductance changes about threefold between one unit on and three, and the odd sub-drivers switch while the pad is still moving, so the conductance itself carries part of each mode's edge. The switched driver splits the conductance from the curves' slopes like the source current and solves the time-varying part by iteration, and it follows the ngspice driver within 0.17 mV at every code run. It is the default for every pattern figure. The linear driver stays for the peak-distortion pulses, which need superposition, and as `driver="linear"`.

### 8.2 Start margin of MODAL

Over-compensated codes leave more crosstalk than code 0 (13.4 mV at code 31 against 4.4 mV), so a start margin above code 0's crosstalk lets only the highest codes hit, and the centre of the zero-hit tie then drifts upward. On the synthetic set over 20 seeds, start margins of 1 to 4 codes gave codes 5 to 8, a start of 5 gave 7 to 9, and a start of 6 gave 9 to 11. The model started at two codes (3.1 mV), and the logic used the same start. The search of section 2.5 has no start margin.

### 8.3 Dead aggressor hidden by noise

A dead aggressor ends training only when no code shows a hit at zero margin. With 1 mV of noise, the victim of a dead aggressor at the start margin (two codes, about 3.3 mV above its quiet level) still gives about 20 noise hits spread over the 32 codes, so training keeps a code picked by the noise (15 to 21 over five seeds) and never reaches zero margin. `test_a_dead_aggressor_fails_training` therefore runs the case without noise. A hit table that noise alone has filled needs its own rule in the logic. MODAL in the logic takes one: a pair shows crosstalk only where its most and least hit codes differ by 128 of 1024 decisions (logic notes, section 2).

The search of section 2.5 reads each flip point from a count of 32 decisions, and an aggressor is dead where its victim stays within two trim codes at every code, the logic's DEAD_DEVIATION. Noise alone moves a flip point by 0.13 to 0.29 code rms, depending on where the level lies between codes (2,000 searches), so the case fails training without noise and with it.

### 8.4 Band limit rang on the ramp corners

With the transfers cut at 50 GHz, the corners of the linear ramps rang through the cut and the crosstalk of a lossless line came out 3.8 % high. On the synthetic set the cut moved the trained crosstalk by 0.03 mV. The transfers now run to 100 GHz, which moves no synthetic figure by more than 0.003 mV from a cut at the Nyquist frequency, and the lossless tests open the band to the Nyquist frequency.

### 8.5 Peak-distortion axis centred on the pulse peak

The first peak-distortion eye spanned one UI centred on the peak of the bus's own pulses. The pulse peaks about 130 ps after the eye centre, because the skin branches keep it rising through the bit, so the span cut the open eye and its width came out 0.46 UI. The heights now span one UI either side of the peak, and the centre is the middle of the open span (470 ps after launch, against 472 ps for the pattern eye).

### 8.6 Receive clock path taken over the wrong trace

The receive_path figure was first measured over the 30 mm clock trace for every run. On the 8 mm channel the clock reaches the pad with more amplitude and the receiver switches sooner (373 ps at 50 mV against 344 ps at 80 mV, rxclock_receiver at tt), so the model put the in-phase code at 13 and lane8 sampled 49.5 ps early at tt (schematic). The deck now takes the clock trace of the run's length, and lane8 at tt then took code 17 and sampled 11.1 ps late (a lane8 run at tt outside CI, and the same figure in the signoff run that the datasheet quotes, schematic). lane30 sampled 38 to 40 ps late at tt and ss at the model's code, with the 30 mm trace in both, and the part of the timing chain that misses there was not found. With the code that PHASE finds on the model, lane30 sampled +8.7 ps from the eye centre at tt (code 14, one UI in codes below the model's 58) and still +40.2 ps at ss (code 25, the model's own), in the signoff run before tx_driver was drawn. On the extracted driver it samples -13.7 ps at tt and +47.6 ps at ss, where the model predicts +8.0 ps (the signoff run that the datasheet quotes). PHASE on the model cannot see a miss of the model itself, so signoff/pending holds the row at ss.

### 8.7 One symmetric ramp hid the exchange glitch

Every sub-driver edge was one linear ramp of the driver's output-current edge, equal for turn-on and turn-off, so the currents of the two units that a quiet wire exchanges always summed to a constant. At tt, code 0, the model's same-sign far-end part was +0.41 mV against the transistors' -7.25 mV, and its trained ratio 0.186 against the transistors' 0.956 (section 6). The driver now enters as four units, each switched by its own measured turn-on and turn-off edge (sections 2.2 and 2.6), and the same-sign part reads -6.0 mV.

### 8.8 Modal delay timed at the gates put the null three codes high

The modal delay per code was the odd sub-driver gate's mid-crossing against the even one's, less its value at code zero, so neither the pads' offset at code zero nor the exchange's skew reached the model, and its least FEXT sat at code 8 against the transistors' 4 at tt (section 6). The delay is now timed at the pads from the units' currents, code zero's offset kept, and the least FEXT sits at code 5.

### 8.9 MODAL's hits do not see the exchange's dip

With the exchange in the model, a victim held low dips 6 mV below its quiet level at every code, and the rule that counts readings above a threshold two trim codes over the quiet code sees no hit at codes 0 to 17 (tt). Training keeps the centre of the tie, code 8, where the FEXT is 0.90 of code zero's, against 0.77 at the least code. The model keeps the rule that the logic runs, so its trained code stays the logic's. A search of the victim's level above and below its quiet level, low and high, would see the dip.

MODAL now searches the victim's level above and below its quiet level, low and high (section 2.5), and the model follows it. The dip then counts as deviation below the quiet level, and an 8 ps early turn-off of every unit on the synthetic set moves the trained code from 8 to 6 without noise and from 9 to 6 with it, and the code of least deviation at the quadrature instant from 10 to 7 (`test_a_same_sign_glitch_moves_the_trained_code`, rule of section 2.5).

### 8.10 Drain probes and ideal inputs halved the glitch

The first unit probes sat in the sub-driver drains, and the units' inputs came from ideal sources through 300 ohm. At tt the same-sign part read -2.8 mV, and -3.6 mV with the probes on the pad side, where the gate charge of each unit's gate-source capacitance enters the pad, against the transistors' -7.25 mV (extracted). The final multiplexers' true and complement outputs do not cross at half (the unit turning off leads on both edges, driver notes), so the units now switch behind tx_final_mux as in the lane, and the part reads -6.0 mV. The block runs cost 342 s of CPU at tt against about 190 s before.

### 8.11 Edge window opened at the clock edge

The first window of each edge opened at its clock edge. On the schematic driver the units switch about 50 ps sooner than on the extracted one, and the kick of O1's gate ahead of its next turn-off reached into the end of the window, so the run stopped with O1's edge still moving 3.3 % over its last 30 ps (tt, a design run of modal_deck outside signoff). The window now opens 150 ps ahead of the clock edge. Both views then pass, and the extracted driver's delays per code moved by 0.01 ps at most.

### 8.12 The driver curves carried tx_gate_bias's current

The driver run draws every curve from VDRV, and tx_gate_bias sits on the same source there, so each curve held about 0.13 mA (tt) that flows in tx_gate_bias and not into the pad. The model put it into every pad, which raised the near-end levels by about 3.5 mV, took the bus's mean rail current to 34.60 mA against the droop bench's 34.15 mA, and lent the off units' line about 0.5 mV. The current common to the four curves with the pad at VDRV, where no unit conducts, is now taken off every curve (section 2.2), and the rail current reads 34.13, 25.58 and 42.85 mA at tt, ss and ff against the droop bench's 34.15, 25.61 and 42.76 mA. The fix moved the trained codes by two (section 6.2), because the edge of the tie of section 2.5 moved by one code.

### 8.13 The model trained on whole codes while the logic read quarter codes

The model's search stepped the trim outward one whole code at a time from the quiet code, 256 decisions a step, and tied every code within one trim code of the least. MODAL in the logic reads each flip point to a quarter code from the count of its last search step and ties within a quarter code. On the characterised corners the model's tie took in codes 5 to 18 at tt, and its centre, code 11, left a worse-level ratio of 0.790, where the logic's rule on the same waveforms keeps code 10 and 0.704 (model bench, tt). The model now runs the logic's searches, windows, interpolation, tie and dead-aggressor floor (section 2.5), and its tests hold each of them.

## 9. Inputs not in the parameter set

The model uses stated constants where the parameter set has no field, as listed below.

| Quantity | Constant | Field that would replace it |
|---|---|---|
| Slicer noise | 1 mV rms | slicer input-referred noise from a noise run of rx_slicer |
| Random jitter of the sampling clock | 2 ps rms | jitter of the clock path |
| Duty-cycle error of the clock path | 15 ps | duty-cycle error of rx_clock_receiver and rx_clock_mux (rxclock_path bench) |
| Phase error after training | 15 ps beyond one step | |
| Receiver input load | none beyond pad_capacitance | input capacitance of two slicers and the clock multiplexer load on the wire |
| Modal delay by direction | one modal_delay table, the mean of eight edges, moving code zero's measured edges | rising and falling delays per code; at code zero at tt they read -3.1 to -4.1 ps (rising) and +5.2 to +6.9 ps (falling) |
| Unit edges away from code zero | code zero's edges, moved whole | each unit's edges at every code |
| Package and decoupling of VDRV | 0.1 ohm and 0.5 nH, eight vdrv_decap of 250 pF with 4 ohm in series | the decoupling's impedance at the corner from a run of vdrv_decap |
| Rail droop's pattern | bus at modal code 0, PRBS7 shifted 16 bits a pair and 64 a wire, as in the droop bench | |
| Levels against VDRV | in proportion to VDRV | driver curves at a second VDRV |
| Off units' share of B | in proportion to each unit's on current | each unit's current probed with its gate at VGL |
