# lenmodo

Lenmodo is a 2 Gb/s per-wire, low-swing, single-ended die-to-die transmit and receive slice in SKY130 (sky130A). A bus carries eight data wires as four coupled microstrip pairs on an organic package, 8 mm or 30 mm long, and a 1 GHz forwarded clock on its own shielded trace. The transmitter cancels far-end crosstalk at its source with multi-mode encoding: each wire has four NMOS pull-up sub-drivers on a 0.4 V rail carrying the even and odd parts of both bits of its pair, and the odd-mode sub-drivers are delayed by a trained 5-bit code so that both modes arrive together. The far end sees plain binary and needs no decoder. Each wire is received by two PMOS-input double-tail slicers with 7-bit offset trim, one on each edge of the forwarded clock, and 1:4 deserializers. A 6-bit coded delay on the received clock sets the sampling phase, and a second one the quadrature clock. A Python link model, run on block simulations at each corner, predicts the bus's eyes, crosstalk and error rate. The SystemVerilog logic, in a transmit half and a receive half joined by a five-wire sideband, trains every code on that model (slicer offset trim, sampling phase, crossing, modal code and word alignment), and the transistor lane runs on the codes that it finds.

## 1. Block diagram

The diagram below shows one pair and the clock path as the lane benches simulate them. Every box is a leaf block in blocks/, except the parents named in brackets.

```
 TX die                                                  package        RX die
 -------------------------------------------------------------------    ------------------------------------------------
 8 b words    [tx_serializer] x2                    [tx_slice]           [rx_slice]          [rx_wire] x2
 at 250 MHz   tx_latch_mux x6 -> tx_final_mux -> tx_driver -> pad_esd  ==  30 mm  ==  pad_esd -> rx_slicer x2 -> rx_deserializer x2
                  ^                  ^            (code[4:0])  pi_termination  pair   pi_termination    ^  ^ rx_trim_dac x2
                  |                  |              vdrv_decap                        rx_reference -----+  |
              tx_clock_divider       |                                                                      |
                  ^                  |                                                rx_clock_mux ---------+
 CKQ -------> tx_clock_delay --------+                                                    ^      rx_clock_divider x2
                                                                                          |
 CKI -------> tx_clock_driver -> pad_esd, clock_termination  ==  30 mm trace  ==  pad_esd -> rx_clock_receiver -+-> rx_clock_delay (ci[5:0])
                                                                                                               +-> rx_clock_delay (cq[5:0]) -> rx_clock_mux
```

The logic (rtl/) sits on either side of the analog slices: tx_half feeds the serializers 8-bit words at 250 MHz and sets the modal codes, and rx_half takes the deserializer words and sets the trim codes, both rx_clock_delay codes, the clock selects and the reference tap. The two halves talk over the sideband only.

```
 TX die                                                                    RX die
 user words 16 b   tx_half: FIFO, TX gearbox, PRBS7, patterns    sideband    rx_half: sequencer, registers, RX gearbox,
 at 125 MHz  ----> modal codes -> tx_driver code[4:0]           <=======>   PRBS7 checkers and counters  ----> user words
                   8 b at 250 MHz -> serializers                              <- deserializers, trims, ci/cq codes, sel, short
```

## 2. Results

The figures below come from the clean-clone CI run of this version. That run is `bash .ci/run`, which runs `make check` and with it `signoff run` of both configurations (datasheet, section 12). tx_driver is drawn in Magic with its gate-low last stage, and every bench that instantiates it simulates its extraction with the resistance of its straps and diffusion contacts in series ("extracted driver" below); every other block is simulated from its schematic. The first drawn driver's figures, from its release run, stand beside the rows that moved. The datasheet gives every figure with its bench and corner, and the project's design targets in its section 3. The model figures come from the link model on block simulations at the same corner. The eye of lane30 at tt, which the lane bench writes into its run folder as eye_lane30.png, is shown below.

![lane30 eye at tt](doc/lane30_eye_tt.png)

| Figure | Bench, source | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors, both wires, 30 mm | lane30, extracted driver | 0 | 0 | 0 | 0 (max) |
| Bits compared on each wire, 30 mm | lane30, extracted driver | 136 | 136 | 137 | at least 127 |
| Eye height at the slicer input, worst wire, 30 mm, mV | lane30, extracted driver | 34.07 | 35.67 | 31.61 | at least 30 |
| Eye height, 30 mm, first drawn driver, mV | lane30, release run | 36.33 | 38.57 | 33.77 | |
| Eye width at the threshold, worst wire, 30 mm, UI | lane30, extracted driver | 0.936 | 0.869 | 0.946 | at least 0.55 |
| Model's eye against the transistors', 30 mm, % | lane30, model and extracted driver | 4.18 | 1.77 | 3.32 | at most 20 |
| Sampling instant from the eye centre, 30 mm, ps | lane30, extracted driver | -29.1 | +25.1 | -10.6 | one rx_clock_delay step plus 15 ps after training (design target, missed at tt) |
| Energy per bit, TX and RX of both wires and a quarter of the clock path, pJ/bit | lane30, extracted driver | 3.02 | 2.62 | 3.59 | 2.0 (stretch) |
| Trim reach left after the search, 30 mm, codes | lane30, extracted driver | 49 | 46 | 50 | at least 30 (own row) |
| PRBS7 bit errors, both wires, 8 mm | lane8, extracted driver | 0 | | | 0 (max) |
| Bits compared on each wire, 8 mm | lane8, extracted driver | 136 | | | at least 127 |
| Eye height at the slicer input, 8 mm, mV | lane8, extracted driver | 58.58 | | | |
| Sampling instant from the eye centre, 8 mm, ps | lane8, extracted driver | -15.2 | | | as 30 mm |
| Trim reach left after the search, 8 mm, codes | lane8, extracted driver | 41 | | | at least 30 (own row) |
| Trained FEXT over code zero, worse quiet level | fext, extracted driver | 0.825 | 0.744 | 0.803 | at most 0.35 |
| Trained FEXT over code zero, victim quiet high | fext, extracted driver | 0.649 | 0.731 | 0.662 | |
| Trained FEXT over code zero, first drawn driver, victim low | fext, release run | 0.956 | 1.047 | 1.009 | |
| Same-sign far-end part of the quiet wire's glitch at the trained code, mV | fext, extracted driver | -2.14 | -1.48 | -1.91 | 0.7 (design target) |
| Trained FEXT over code zero, worse quiet level | model | 0.888 | 0.732 | 0.722 | at most 0.35 |
| Eye of the worst bus wire after the budget, mV | model | 17.77 | 17.08 | 16.20 | at least 30 (stretch) |
| BER of the worst bus wire, log10 | model | -59.5 | -55.9 | -53.8 | at most -12 |
| Modal delay range, least of eight edges, ps | driver, extracted driver | 26.11 | 35.41 | 20.37 | at least 20 |
| Largest modal step, ps | driver, extracted driver | 2.309 | 2.941 | 1.959 | at most 3 |
| Largest modal step behind the final multiplexers, ps | driver_mux, extracted driver | 2.310 | 2.817 | 1.997 | at most 3; 3.59 at the crossed corner ss_cold, missed (datasheet section 6.1) |
| Smallest modal step, ps | driver, extracted driver | 0.624 | 0.688 | 0.499 | above 0 |
| Static mode crosstalk, mV | driver, extracted driver | 2.71 | 3.06 | 2.62 | at most 5 (design target) |
| VDRV droop at the drivers' pins, eight drivers on PRBS7, mV | droop, extracted driver | 6.25 | 6.42 | 6.22 | at most 60 (target 10) |
| VGL peak-to-peak and its shift from steady patterns to PRBS7, mV | droop, extracted driver | 2.06, +2.47 | 4.78, +8.45 | 2.02, +1.80 | |
| Slicer offset after the trim search, worst of 16 mismatch samples, mV | offset, schematic with mismatch | 2.38 | 1.88 | 2.38 | at most 10 |
| Strap resistance of VDRV, ground and pad, ohm (no corner); VGL path, printed | layout, drawing | 0.185, 0.044, 0.150; 1.156 | | | 0.2, 0.2, 0.5 (own rows) |
| Design rules, layout against schematic, layout fault | tx_driver configuration | clean, match, caught | | | |
| Failed checks of the closed-loop logic bench (no corner) | logic, RTL on the model | 1 of 126 (pending) | | | 0 (max) |
| Cases run by the logic bench (no corner) | logic, RTL on the model | 14 | | | at least 6 |
| Outputs unknown after reset, word clocks stopped (no corner) | reset, RTL | 0 | | | 0 (max) |
| Latches in both halves after synthesis (no corner) | synth, RTL | 0 | | | 0 (own row) |
| Setup and hold slack, slow Liberty corner, worse die, ns (no transistor corner) | flow, outside CI | -5.51, +0.28 | | | at least 0 |
| Setup and hold slack, fast Liberty corner, worse die, ns | flow, outside CI | +0.81, +0.14 | | | at least 0 |
| Detailed-route violations, both dies | flow, outside CI | 0 | | | 0 (max) |
| Energy by block at tt, largest terms, pJ/bit | lane30, extracted driver | sub-drivers 0.83, driver VDD 0.60, slicers 0.29 | | | |
| CPU seconds a bit, 30 mm | lane30, extracted driver, loaded machine | 7.46 | 7.72 | 8.33 | 1 (design target) |

The eye rows of the specification hold the extracted driver and are met on it. The driver's last predriver stage swings each sub-driver gate between VDD and a gate-low rail VGL from tx_gate_bias, near the gate voltage where a unit at the low pad level carries 2 % of its current, so that the quiet wire's own exchange of two sub-drivers on every partner edge keeps its current sum. This cut the same-sign part of the quiet wire's glitch from about 7 mV to 1.5 to 2.1 mV at the far end, but the trained ratio of the worse quiet level stays at 0.74 to 0.83 against the 0.35 of the specification. A wire at its high level has three units on, so the code that cancels one quiet level leaves the other (datasheet, section 5.2). For the same reason the odd mode follows the modal code only about half as far on an edge whose partner wire is high, and the delay bank is sized so that those edges reach 20 ps at ff while the partner-low edges keep their steps within 3 ps at ss (driver notes, section 5.9). The off-current of the off units at VGL costs about 2 mV of the far-end swing. Each lane run simulates 288 bits (144 a wire); a run this short proves no low error rate, and ngspice's devices are noiseless in transient, so the error rate is the model's, with 1 mV rms of slicer noise and 2 ps rms of clock jitter. Every code of the lane and fext benches (modal, in-phase and quadrature clock, and trim codes) comes from one bring-up of both logic halves on the link model of the bench's own block runs at its corner. The flow rows come from one run of the flow bench outside CI (flow notes), since it costs more CPU time than CI can carry beside the transistor benches.

Figures not met yet, and every row, part and fault of the specification that is not built yet, are listed in signoff/pending, which CI prints.

## 3. Use

The project needs ngspice, Icarus Verilog (iverilog and vvp), Yosys with read_slang, Magic, Python 3 with venv, GNU make, patch, the sky130A kit under $PDK_ROOT and the sign-off command `signoff`, which runs KLayout, Magic and Netgen on the drawn driver. The Python environment takes numpy, matplotlib, pytest, cocotb and find_libpython from PyPI. `signoff` judges what the project has built. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

| Command | Does |
|---|---|
| `make lane` | builds the Python environment, draws tx_driver and runs lane30 at the typical corner (about 15 to 20 minutes on one core) |
| `make check` | rebuilds the channel ladders, the clock replica and the drawn driver, runs the unit tests, prints signoff/pending and runs `signoff run` on signoff/tx_driver.toml and signoff/lenmodo.toml whole; this is the test command of CI; it prints its total CPU minutes as its last line; on a clean clone of b385542 with eight cores and no other run on the machine it printed 196.5 CPU minutes in 34.3 minutes of wall time, above the budget of 150 CPU minutes (datasheet, section 10) |

`make layout` draws tx_driver in Magic (layout/tx_driver.tcl) into build/layout with its strap figures, extracts it and merges its parallel fingers, and `make driver` runs the drawn driver's own sign-off (design rules, layout against schematic, extraction, its alone row and its layout fault). `make model` runs the model bench at the typical corner (block characterisation and the model, about ten minutes on one core). `make fext-sweep` runs the fext bench over all 32 modal codes with both quiet levels at tt, ss and ff on transistors, holds the model's FEXT against it and redraws doc/fext_vs_code.png (outside CI, about an hour of CPU a corner). `make flow` takes both sequencer halves through the kit's stock OpenROAD flow (sky130hd) to detailed route and times them at the slow and fast Liberty corners; it costs about 80 CPU minutes and runs outside CI (flow notes). `make logic` runs the closed-loop logic bench (about 2 minutes on four cores), the reset test and the synthesis of both halves. `python3 -m lenmodo.model FILE [--receive FILE]` prints the model's figures for a parameter file that a model, lane or fext run wrote into its run folder, and with `--receive` takes the receiving die from another corner's file. `make block-benches` runs the block design benches of benches/blocks at every corner (outside CI) and writes their figures to build/block-benches/figures.txt, and `make crossed-corners` runs each block's shortest design bench at the crossed corners of the corner notes (outside CI).

## 4. Files

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block; tx_clock_driver.spice is generated by lenmodo/replica.py, and tx_driver_straps.spice (the drawn driver with its strap resistance) by layout/tx_driver.tcl |
| layout/ | the Magic script that draws tx_driver, and the script of its picture |
| channel/ | coupled RLGC ladders, generated by lenmodo/channel.py |
| rtl/ | the logic: both sequencer halves, gearboxes, PRBS7 generator and checker, register block and clock-domain crossings |
| flow/ | the OpenROAD flow settings and constraints of each die |
| benches/ | the driver, alone and droop bench decks, the block design benches in benches/blocks, and the logic testbench and reset test in benches/logic |
| lenmodo/ | the channel generator, the link model and its parameters, block characterisation and timing decks, PRBS and eye measurement, the analog front of the logic bench, the layout bench and the merging of the extracted driver's fingers, and the lane, model, fext, logic, reset and synthesis benches |
| signoff/ | the sign-off configurations of the slice and of the drawn driver, the copy of the locked limits and the pending list |
| tests/ | unit tests of the model and measurement code, their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | the datasheet, the design review table and the design notes |
