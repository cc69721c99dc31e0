# Lane bench: design notes

## 1. Design

The lane bench (`python3 -m lenmodo.lane --length 30` or `--length 8`, run by signoff as lane30 and lane8) first characterises the blocks it needs at the run's corner. A DC solve of both drivers, pads, terminations and the ladder gives the far-end levels and the pair currents. The link model, on block runs at the same corner (lenmodo/dies.py), gives the modal code by the rule of modal training, the in-phase rx_clock_delay code at the model's eye centre and the quadrature code at its crossing, since the logic that trains them is not built; the log says so. A seven-step search on the slicer and trim DAC at each data level gives the trim codes, and a run of the shared divider and serializers gives the word-clock edges at which the bench launches its words. The transistor deck then carries PRBS7 on both wires through tx_slice, the ladders and rx_slice, and the deserialized bits are compared with those sent. The eye height and the sampling offset are taken at the slicers' decision instants, each clock edge plus the slicer's sampling delay from its own characterisation run, and model_error_pct compares the model's pattern eye at the lane's own sampling phase with the transistors' eye height.

The words enter the serializers through 1 kohm from PWL sources that change 300 ps after each ck250 edge, like launch flip-flops. The clocks come from pulse sources through kit clock buffers. VDRV is fed through 0.5 nH and 0.1 ohm with the decoupling of all eight wires, and the three other pairs draw their PRBS7 pair currents from it as current sources with the measured unit current and edge.

## 2. Design failures

**Words launched before the replica clock ran.** The first runs with the transistor tx_clock_delay released the TX reset at 2 ns, while the replica gave no edges for its first 3 ns. The divider then started on a different edge than the word-clock run predicted, and every word was launched in the wrong place. The TX reset is now released at 8 ns, the first word launched at 9 ns, and the word-clock run checks that its edges are 4 ns apart before the lane uses them.

**Standard-cell netlist expansion.** Including the kit's whole standard-cell netlist for the bench's clock and reset buffers cost about 110 s of subcircuit expansion and parsing in every ngspice run, about 20 minutes over the eleven runs of a lane, and the first lane run under signoff hit its 30-minute limit. The bench now copies the three kit cells it uses into the run folder.

**Simulation cost.** The lane deck has about 12,600 equations, since every sky130 MOSFET brings its body-resistance nodes, and a lane30 run of 144 bits a wire took 26 to 35 minutes of one core on the default sparse solver, which set most of CI's 50 minutes. KLU could not finish the deck at all. The kit's pad diodes (sky130_fd_pr__diode_pw2nd_05v5 and _pd2nw_05v5 at area 60) carry about 1e-11 ohm of series resistance, and the 1e11 S that each of the twelve stamps into the matrix drowns every small conductance near it in rounding. KLU keeps the pivot order of its first factorisation without checking it, so its solutions failed the diode convergence test and the transient stopped at 2.2 ns with "timestep too small"; the default solver survived but needed 59,723 Newton iterations where 41,339 do with the resistance zeroed. The bench now zeroes the series resistance of the twelve pad diodes with altermod, which changes no figure the pads can produce (0.1 mA drops 1e-15 V across it), takes the operating point from the default solver as nodesets (KLU failed every operating-point method at ff), and runs the transient under KLU. On the tt lane30 deck of the first lane the transient then took 559 s of CPU against 969 s, with identical received bits, slicer-input voltages within 0.46 mV at the clock edges and slicer clock edges within 2.6 ps, differences of the same size as two default-solver runs that differ only in rounding (runs outside signoff on that deck, at a machine load of 4 to 7 on 8 cores).

**Seven digits of time.** The waveform file was written with seven significant digits, so two time points a femtosecond apart after a source breakpoint could share one time value, which the waveform check rejects. It is written with twelve.

**Eye labelled at a wrong lag.** With 17 words a wire, the samples of the slicer input inside the measured window overlapped the sent stream by only 125 bits. The alignment search then skipped the true lag, because it tries no lag that compares fewer than 127 bits, and labelled the samples at a lag with 62 of 131 bits wrong. lane30 printed an eye height of -54 mV at tt and ss while every bit was received correctly. The labelling now accepts an overlap of 64 bits, and a lag that leaves more than a quarter of the samples on the wrong side fails the run.

**One slicer's word alone at the end of the run.** Near the end of a run the even slicer's word clock could deliver a last word that the odd slicer's did not. Its four bits, 1 ns apart, were then compared as if they were consecutive bits, and lane30 counted 3 errors at ff where both slicers had decided correctly. The received stream is now cut to the span that both slicers cover, and a run whose bits are not one UI apart fails.
