# Lane bench: design notes

## 1. Design

The lane bench (`python3 -m lenmodo.lane --length 30` or `--length 8`, run by signoff as lane30 and lane8) first characterises the blocks it needs at the run's corner. A DC solve of both drivers, pads, terminations and the ladder gives the far-end levels and the pair currents. Both logic halves, trained in Icarus on the link model of block runs at the same corner (lenmodo/dies.py), give the modal code, the in-phase and quadrature rx_clock_delay codes and the trim codes, and the log prints each with the model's own prediction beside it. A run of the shared divider and serializers gives the word-clock edges at which the bench launches its words. The transistor deck then carries PRBS7 on both wires through tx_slice, the ladders and rx_slice, and the deserialized bits are compared with those sent. The eye height and the sampling offset are taken at the slicers' decision instants, each clock edge plus the slicer's sampling delay from its own characterisation run, and model_error_pct compares the model's pattern eye at the lane's own sampling phase with the transistors' eye height.

The words enter the serializers through 1 kohm from PWL sources that change 300 ps after each ck250 edge, like launch flip-flops. The transmitting die's clocks come from pulse sources through kit clock buffers. Every clock of the receiving die comes from its clock pad: before it simulates, the bench follows its own deck from the clock receiver's pad through the receiving die's clock cells, and stops with an Error line if a clock input of one of them lies off that tree or any source touches a net of it. VDRV is fed through 0.5 nH and 0.1 ohm with the decoupling of all eight wires, and the three other pairs draw their PRBS7 pair currents from it as current sources with the measured unit current and edge.

## 2. Design failures

**Words launched before the replica clock ran.** The first runs with the transistor tx_clock_delay released the TX reset at 2 ns, while the replica gave no edges for its first 3 ns. The divider then started on a different edge than the word-clock run predicted, and every word was launched in the wrong place. The TX reset is now released at 8 ns, the first word launched at 9 ns, and the word-clock run checks that its edges are 4 ns apart before the lane uses them.

**Standard-cell netlist expansion.** Including the kit's whole standard-cell netlist for the bench's clock and reset buffers cost about 110 s of subcircuit expansion and parsing in every ngspice run, about 20 minutes over the eleven runs of a lane, and the first lane run under signoff hit its 30-minute limit. The bench now copies the three kit cells it uses into the run folder.

**Simulation cost.** The lane deck has about 12,600 equations, since every sky130 MOSFET brings its body-resistance nodes, and a lane30 run of 144 bits a wire took 26 to 35 minutes of one core on the default sparse solver, which set most of CI's 50 minutes. KLU could not finish the deck at all. The kit's pad diodes (sky130_fd_pr__diode_pw2nd_05v5 and _pd2nw_05v5 at area 60) carry about 1e-11 ohm of series resistance, and the 1e11 S that each of the twelve stamps into the matrix drowns every small conductance near it in rounding. KLU keeps the pivot order of its first factorisation without checking it, so its solutions failed the diode convergence test and the transient stopped at 2.2 ns with "timestep too small"; the default solver survived but needed 59,723 Newton iterations where 41,339 do with the resistance zeroed. The bench now zeroes the series resistance of the twelve pad diodes with altermod, which changes no figure the pads can produce (0.1 mA drops 1e-15 V across it), takes the operating point from the default solver as nodesets (KLU failed every operating-point method at ff), and runs the transient under KLU. On the tt lane30 deck of the first lane the transient then took 559 s of CPU against 969 s, with identical received bits, slicer-input voltages within 0.46 mV at the clock edges and slicer clock edges within 2.6 ps, differences of the same size as two default-solver runs that differ only in rounding (runs outside signoff on that deck, at a machine load of 4 to 7 on 8 cores).

**Seven digits of time.** The waveform file was written with seven significant digits, so two time points a femtosecond apart after a source breakpoint could share one time value, which the waveform check rejects. It is written with twelve.

**Eye labelled at a wrong lag.** With 17 words a wire, the samples of the slicer input inside the measured window overlapped the sent stream by only 125 bits. The alignment search then skipped the true lag, because it tries no lag that compares fewer than 127 bits, and labelled the samples at a lag with 62 of 131 bits wrong. lane30 printed an eye height of -54 mV at tt and ss while every bit was received correctly. The labelling now accepts an overlap of 64 bits, and a lag that leaves more than a quarter of the samples on the wrong side fails the run.

**One slicer's word alone at the end of the run.** Near the end of a run the even slicer's word clock could deliver a last word that the odd slicer's did not. Its four bits, 1 ns apart, were then compared as if they were consecutive bits, and lane30 counted 3 errors at ff where both slicers had decided correctly. The received stream is now cut to the span that both slicers cover, and a run whose bits are not one UI apart fails.

**Zero-volt ammeters under KLU.** The energy groups (section 3) first read each leaf's supply current through a zero-volt source. A nodeset on a supply net that then joined only its bench source and the ammeters stopped KLU with "out of memory" before the first time point, since such a net stamps no conductance and KLU cannot add the matrix element a nodeset needs. With those nodesets left out, the lane30 transient at tt took 3410 s of CPU, against 951 s for the same run with the sense resistors below, and the eye moved from 36.33 to 36.56 mV. In 25 ns copies of the deck run outside signoff, the zero-volt sources cost nothing under the default solver (2482 time points and about 10,700 iterations with and without them), while under KLU the copy with them had not finished after 860 s of CPU where the copy without them took 390 s. The cause was traced no further than the solver: KLU keeps the pivot order of its first factorisation, and the default solver, which pivots again, did not slow down. Each leaf's supply pin now sits behind a 1 mohm resistor whose current ngspice reports as @r[i], which adds no branch equation. Its copy ran the same 2482 time points as the deck without ammeters, in 10,649 iterations against 10,676, and the largest leaf current (a driver's VDRV, about 4 mA) drops about 4 uV across it.

## 3. Energy

### 3.1 Measurement

The lane bench writes run-time copies of tx_slice, tx_serializer, rx_slice and rx_wire into its run folder (lenmodo/ammeters.py), in which every supply pin of a leaf block sits on its own net behind a 1 mohm sense resistor (section 2). blocks/ stays as it is, and the leaves' ports come from the netlist that the corner simulates. Each resistor's current is charged at the voltage and weight of the bench supply that it hangs on, with the clock supplies (vddc of both dies and the clock driver's VDRV) at a quarter, as energy_pj_bit is. The bench prints one figure energy_GROUP_pj_bit for each group of the table in section 3.2 and stops with an Error line when the groups differ from energy_pj_bit, which still comes from the bench's supply sources, by more than 0.5 %. The other three pairs' current sources, the VDRV decoupling and the bench's clock, reset and word sources draw from supplies that energy_pj_bit does not charge, so no group holds them. lane8 prints the same figures and was not run for this section.

### 3.2 Breakdown at tt

The table below gives the energy of each group from one lane30 run at tt (`signoff sim`, extracted driver, every other block from its schematic, modal code 8, both rx_clock_delay codes 18). The run had 0 bit errors and an eye of 36.33 mV by 0.911 UI, and its groups add up to 2.6837 against energy_pj_bit = 2.684.

| Group | Blocks | Supply, weight | pJ/bit | Share, % |
|---|---|---|---|---|
| sub_drivers | tx_driver VDRV, both wires | VDRV, 1 | 0.820 | 30.5 |
| tx_driver_vdd | tx_driver VDD (predrivers, delay banks, code buffers, input dummies), both wires | VDD, 1 | 0.390 | 14.5 |
| rx_slicer | four rx_slicer | VDD, 1 | 0.286 | 10.7 |
| rx_clock_mux | two per-wire rx_clock_mux and the dividers' rx_clock_mux | VDD, 1 | 0.228 | 8.5 |
| tx_final_mux | two tx_final_mux | VDD, 1 | 0.200 | 7.4 |
| tx_clock_driver_vdrv | tx_clock_driver VDRV | VDRV, 1/4 | 0.120 | 4.5 |
| tx_clock_driver_vdd | tx_clock_driver VDD | clock VDD, 1/4 | 0.118 | 4.4 |
| tx_clock_delay | tx_clock_delay | clock VDD, 1/4 | 0.111 | 4.1 |
| rx_clock_delay_in_phase | rx_clock_delay on the in-phase clock | clock VDD, 1/4 | 0.107 | 4.0 |
| rx_clock_delay_quadrature | rx_clock_delay on the quadrature clock | clock VDD, 1/4 | 0.092 | 3.4 |
| tx_clock_divider | tx_clock_divider | VDD, 1 | 0.054 | 2.0 |
| rx_clock_divider | two rx_clock_divider | VDD, 1 | 0.049 | 1.8 |
| rx_clock_receiver | rx_clock_receiver | clock VDD, 1/4 | 0.041 | 1.5 |
| rx_deserializer | four rx_deserializer | VDD, 1 | 0.036 | 1.3 |
| tx_latch_mux | twelve tx_latch_mux | VDD, 1 | 0.024 | 0.9 |
| rx_trim_dac | four rx_trim_dac | VDD, 1 | 0.008 | 0.3 |
| rx_reference | rx_reference, VDRV and VDD | VDRV and VDD, 1 | 0.002 | 0.1 |
| tx_pads, rx_pads | six pad_esd | VDD and clock VDD | 0.000 | 0.0 |

The driver of one wire costs 1.21 pJ/bit (0.82 from VDRV and 0.39 from VDD), against the plan's 0.9 for VDRV alone. The clock path, charged at a quarter, costs 0.588 pJ/bit (22 %), and the receiving die's blocks on the data supplies 0.608 pJ/bit (23 %). Both rx_clock_delay blocks run at code 18 here and draw 0.95 and 0.82 mA, against 0.77 mA at code 0 in the rxclock_path bench.

### 3.3 tx_driver VDD split (estimate)

The predrivers and the delay banks share tx_driver's VDD pin, so their split is an estimate. It comes from design decks run in a working folder at tt on the extracted driver of this run with its straps: two drivers with their partner inputs exchanged, PRBS7 on both wires (the second shifted by 64 bits) through 300 ohm with 75 ps linear edges, ideal 1.8 V and 0.4 V supplies, and pads and pi terminations at both ends of the 30 mm pair ladder. A copy of the extracted netlist put the PMOS of each predriver stage on its own supply, and a second copy dropped the bank switches and the wiring capacitance of their far nodes. The table below gives the energy per bit of one wire.

| Part | Code 8 | Code 0 | Banks removed |
|---|---|---|---|
| Input stages and the four input dummies, pJ/bit | 0.077 | 0.077 | 0.077 |
| Bank driver (stage 2), pJ/bit | 0.140 | 0.127 | 0.075 |
| Edge restore (stage 3), pJ/bit | 0.066 | 0.067 | 0.067 |
| Gate driver (stage 4), pJ/bit | 0.109 | 0.110 | 0.110 |
| Code buffers and bank wells, pJ/bit | 0.000 | 0.000 | 0.000 |
| VDD in all, pJ/bit | 0.393 | 0.380 | 0.329 |
| VDRV, pJ/bit | 0.844 | 0.844 | 0.844 |

At code 8 the decks give 0.393 pJ/bit for VDD against the lane's 0.390, so their split is applied to the lane's figure. The delay banks take about 0.063 pJ/bit (16 %) and the predrivers with the input dummies about 0.327 (84 %). Of the banks' share, 0.050 is the idle load of the units that are off, on all four predrivers, and 0.013 the eight units that code 8 turns on in each odd bank.

### 3.4 Largest terms

**Sub-drivers, 0.820 pJ/bit.** This is static current. A wire has one unit on for a zero and three for a one, so its pad never returns to ground, and the wires drew 4.11 and 4.17 mA from the rail at 0.396 V. A DC solve of the pair in design decks run in a working folder (tt, the schematic tx_driver with the drawn driver's strap resistors, pads, both pi terminations and the 30 mm ladder) puts the near-end pads at 166 to 168 mV and 252 to 255 mV, about 210 mV on average, into about 49 ohm (the near-end shunt of 76 ohm in parallel with 58 ohm of line and the far-end shunt). Its far-end levels are the lane's, 87.7 and 131.6 mV. The swing of n units against the load peaks where a unit's conductance is 1/sqrt(3) of the load's (Lenmodo architecture, section 1), and it is flat there, while the current keeps growing with the width. The drawn units, about 70 ohm even and 60 ohm odd against 49 ohm, sit at about 0.7 to 0.8 of the load's conductance, above that peak. The same DC solve with narrower units gave the figures below (four states of the pair, each wire's worst level over its partner's bit).

| Sub-driver fingers, even and odd | 12, 14 (drawn) | 9, 10 | 7, 8 | 6, 7 |
|---|---|---|---|---|
| Pair current from VDRV, mean of four states, mA | 8.43 | 7.37 | 6.57 | 6.09 |
| Change of current, % | 0 | -12.5 | -22.0 | -27.7 |
| Far-end DC swing, worst case, mV | 43.9 | 43.4 | 42.6 | 41.7 |
| Far-end mid-level, mV | 109.6 | 95.9 | 85.4 | 79.1 |
| Near-end level change when the partner flips, largest, mV | 3.1 | 5.1 | 4.9 | 4.7 |

At three quarters of the width the current falls by 12.5 % for 1.1 % of DC swing (0.5 mV), which saves about 0.10 pJ/bit on the sub-drivers and about 0.03 on the gate drivers, whose load shrinks with the units. At 60 % it saves about 0.18 and 0.04 for 3 % of swing (1.3 mV), a third of the ff eye's 3.8 mV margin. Either width needs the odd-to-even ratio swept again, since the static crosstalk reached 4.7 to 5.1 mV with the ratios above, the reference tap moved to the new mid-level, and the driver, fext and lane benches run again. VDRV itself is the specification's 0.4 V rail. The one change large enough to reach the stretch figure alone lies in the termination, outside the specification, which asks for a pi termination at each end. Without the near-end shunts, units at about a third of their width would hold the same DC levels at both ends with about a third of the current, which saves about 0.5 pJ/bit. The near end would then no longer absorb reflections and near-end crosstalk, so this is a DC estimate that no model or lane run has checked.

**tx_driver VDD, 0.390 pJ/bit.** This is switched capacitance at the data's activity (half a transition a bit), with the crowbar current of each stage. By section 3.3 the gate driver takes 28 %, the bank driver with its bank 36 %, the input stages with their dummies 20 % and the edge restore 17 %. The last stage between VDD and VGL, the plan's candidate against the exchange glitch, charges the sub-driver gates over 0.8 V instead of 1.8 V, which saves about 0.06 pJ/bit of the gate driver's 0.109. The input dummies balance the true and complement nets of the pair: q of a final multiplexer carries four stage inputs (a of its own driver, b and its dummy of the partner's) and qb four (the two dummies on ab, bb and its dummy of the partner's). Without the dummies on b and bb, q and qb each carry three, still equal, which saves two of the eight input stages a wire (about 0.019 pJ/bit) and about an eighth of the final multiplexer's output load (about 0.01). The banks' idle load sets code zero equal on all four predrivers and is not a candidate.

**Slicers, 0.286 pJ/bit.** Each slicer draws about 158 uA at one decision a nanosecond, 0.28 pJ a decision. A design deck run in a working folder (one slicer at tt, 1 GHz clock, ±22 mV around the reference in PRBS7) split it into the regenerative latch 74 uA (47 %), the preamplifier 43 uA (27 %), the output latch 28 uA (17 %) and the clock inverter 14 uA (9 %). The preamplifier charges both integration nodes to the rail every cycle, as a double-tail does. Part of the latch's figure is crowbar current: when the clock falls, the latch's reset PMOS pull its outputs up while the integration nodes, reset through 0.42 um devices, still hold the latch's NMOS stack on. With 2 um reset devices the latch drew 18 uA less, but the clock inverter 9 uA and the preamplifier 3 uA more. A reset that holds the latch's pull-ups until the integration nodes have fallen would save up to 18 uA a slicer, about 0.03 pJ/bit.

**Receive multiplexers, 0.228 pJ/bit.** The three rx_clock_mux draw 168 to 170 uA each at 1 GHz from the data VDD, so they are charged in full. The slicers' clock pins are their load, so the slicers' clock charge is in this figure. A design deck (one multiplexer driving two slicers at tt) split it into the output drivers 73 uA (43 %), the edge restore 65 uA (39 %), the phase split 25 uA (15 %) and the output cross-couple 5 uA. The dividers' multiplexer in rx_slice drives only the clock inputs of the two dividers, and it is a full copy only so that the word clocks keep the slicers' phase. A copy at half width would save about 0.04 pJ/bit and move the word clocks by a few picoseconds against a capture window of about 1 ns. The edge restore drives one node and draws nearly as much as both output drivers, which points at crowbar current from the pass gates' slower edges. It is the next place to look, with the duty-cycle and skew figures of the rxclock_mux bench.

**Final multiplexers, 0.200 pJ/bit.** A design deck (one tx_final_mux at tt, PRBS7 at 2 Gb/s, 20 fF on q and qb) drew 191 uA, against 217 to 226 uA in the lane: output stage 83 uA (43 %), mid buffers with their cross-coupled pair 57 uA (30 %), local clock 23 uA (12 %), latches 14 uA (8 %) and tristates 14 uA (7 %). With the data held, the block drew 24 uA, so 88 % follows the data. The output and mid stages are sized for 40 to 50 ps edges and for the q and qb crossing that the modal delay needs, and the cross-coupled pairs fight each edge. The fewer input dummies above are the cut that keeps those edges.

**Clock path, 0.588 pJ/bit at a quarter.** The forwarded clock's driver is a copy of a data driver that toggles every UI, so its VDRV draws 4.83 mA, more than a data wire's 4.1 mA, and its predrivers switch at twice a data wire's activity. tx_clock_delay draws 0.98 mA, the static current of the receiver copy's self-biased inverters (the receiver itself draws 0.36 mA) and the switching of the three-wide multiplexer copy that drives the divider and both final multiplexers. The in-phase rx_clock_delay draws 0.95 pC a period, about 0.53 pF at 1.8 V, because eighteen of its nodes carry eight units each, on or held off. The quadrature rx_clock_delay serves only CROSSING, since no receiver selects the quadrature clock once trained. Stopping its clock after training, and starting it again for retraining, saves its whole 0.092 pJ/bit with no effect on the eye or the sampling instant, and needs an enable from rx_half. The replicas stay, since they keep the trained sampling instant against supply and temperature drift.

### 3.5 Candidate reductions

The table below collects the reductions of section 3.4 with their estimated savings at tt. Only the narrower sub-drivers take any swing, 0.5 mV at DC, and none of the changes has been built or simulated in the lane.

| Change | Group | Saving, pJ/bit | Basis | Check before use |
|---|---|---|---|---|
| Stop the quadrature rx_clock_delay after CROSSING | rx_clock_delay_quadrature | 0.09 | its figure in this run | logic enable, retraining |
| Sub-drivers at three quarters of their width, odd ratio swept again | sub_drivers, tx_driver_vdd | 0.13 | DC solve, gate driver share | static crosstalk, reference tap, driver, fext and lane benches |
| Last predriver stage between VDD and VGL | tx_driver_vdd | 0.05 | gate driver share after the narrower units | the plan's driver bench rows |
| Input dummies only on ab | tx_driver_vdd, tx_final_mux | 0.03 | input stage share, final multiplexer load | q and qb skew in the serializer decks |
| Dividers' multiplexer at half width | rx_clock_mux | 0.04 | half of its 0.077 | word clock phase against the slicers |
| Slicer latch pull-ups held until the integration nodes fall | rx_slicer | 0.03 | crowbar in the slicer deck | slicer_timing and hysteresis |

Together they save about 0.37 pJ/bit, which would bring lane30 at tt to about 2.3 pJ/bit, with 0.5 mV less DC swing from the narrower units. Units at 60 % of their width would save about 0.09 more for 0.8 mV more swing. The stretch figure of 2.0 then needs the termination change of the sub-drivers' paragraph, which the specification does not allow as it stands.

## 4. Quadrature clock

### 4.1 Design

Both coded delays of rx_slice take the restored forwarded clock, so the quadrature clock carries the forwarded path's own timing as the in-phase clock does, and the bench's check of section 1 finds no source on any of the 16 nets of the receiving die's clock tree. The link model and the logic's front take the quadrature instant of a code from the same delay table as the in-phase instant, with no offset of their own. The quadrature delay carries a twin of the dividers' multiplexer as load, so that both delays drive the same load whenever both wires of a pair select the quadrature clock (Forwarded clock path: design notes, section 5.5).

`make lane-quadrature` runs lane30 at tt with LENMODO_LANE_QUADRATURE set. The bench trains every code on the logic as for a PRBS run, then sends 10 words a wire with wire 0 steady low on its quadrature clock (sel0 high) and wire 1 toggling 1010 on its in-phase clock, as one victim and its aggressor in MODAL. Each rising edge of wire 0's ck and ckb, plus the slicer's decision delay, is a quadrature instant. quadrature_offset_ps is the mean of each instant less the nearest crossing of wire 1's far-end voltage through its mid-level, positive when the instant is late, and quadrature_spread_ps the largest less the smallest. The bench prints the model's offset for the same code beside it and writes its figures to quadrature_offset.txt in the run folder, because signoff judges no row on this run.

### 4.2 Figures at tt

The table below gives the quadrature run (lane30 deck with the victim on the quadrature clock, tt, extracted driver and every other block from its schematic, `make lane-quadrature`) before and after the quadrature delay got its load. Both runs trained the in-phase code 18, the quadrature code 39 and the modal code 7, a UI being 44 codes. The last three rows come from the same waveforms.

| Figure | Without the load | With the load |
|---|---|---|
| quadrature_offset_ps | -48.0 | -25.2 |
| quadrature_spread_ps | 24.1 | 24.7 |
| The model's offset for code 39, ps | +0.9 | +0.9 |
| Partner's in-phase instants less its crossings, less half a UI, ps | -14.4 | -14.6 |
| Victim's quadrature clock less partner's in-phase clock at the slicers, ps | 217.7 | 240.2 |
| The same from the delay table, codes 39 and 18, ps | 240.4 | 240.4 |

With its load the quadrature delay follows the table within 0.3 ps of the in-phase delay in this run, where each delay drives one selected and one idle input of a wire's multiplexer besides the dividers' multiplexer or its twin. Without it the quadrature clock ran 22.7 ps early. The 25.2 ps that remain are the forwarded path's own error against the model, which the in-phase clock carries too: the model puts code 18 at 260.6 ps after the crossing, and the partner's slicers sampled 235.4 ps after it, 25.2 ps early, as the PRBS run's sampling offset of -15.1 ps against the model's +5.6 ps shows for the eye. The victim's instants at the partner's rising edges sat at -18.7 ps and those at its falling edges at -31.9 ps, which makes the spread. On silicon CROSSING trains the quadrature code on this path, so the error is trained out there, while in the lane, whose codes come from the model, it stays, about as far from the crossing as the 25 ps within which MODAL holds its code (Link model, section 5).

The codes of both runs came from the logic with two changes that the project's logic does not hold yet. As the logic stands, PHASE takes the UI in codes from the quadrature scan when the in-phase scan shows one error region, which it does at tt, and that scan relied on a quadrature clock half a UI after the in-phase clock of the same code. With both clocks through one table the two maps are equal, and the logic ended in FAIL with the cause "no eye" in PHASE on this corner's model. CROSSING likewise starts its search half a UI from the PHASE code, which is now the crossing itself. For these runs CROSSING started at the PHASE code, and the link model gave PHASE's quadrature scan alone the clock half a UI late, which sets the UI in codes and leaves every code that the lane uses as a logic of the new clocking would find it.

A lane30 PRBS run at tt with the same codes (`signoff sim signoff/lenmodo.toml lane30 --corner tt`, same driver view) received both wires with no bit error. The table below sets it against the project's lane30 run at tt before this change.

| Figure | Before | With the restored quadrature clock |
|---|---|---|
| bit_errors | 0 | 0 |
| eye_height_mv | 34.69 | 34.14 |
| eye_width_ui | 0.937 | 0.941 |
| sample_offset_ps | -15.0 | -15.1 |
| energy_pj_bit | 2.95 | 2.997 |
| energy_rx_clock_delay_quadrature_pj_bit | 0.0925 | 0.1215 |
| energy_rx_clock_mux_pj_bit | 0.2289 | 0.2452 |
| energy_rx_clock_receiver_pj_bit | 0.0411 | 0.0426 |

The energy rises by 0.047 pJ/bit, and these three groups hold all of it. The quadrature delay now runs at code 39 where it ran at 18, and its new load adds one multiplexer on the clock supply, which is charged at a quarter. The receiver drives the second delay's input. The eye lost 0.55 mV. This run's modal code, 7, was trained at the new quadrature instant, and the earlier run's codes are not recorded beside its figures, so the cause was not traced.
