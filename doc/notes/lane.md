# Lane bench: design notes

## 1. Design

The lane bench (`python3 -m lenmodo.lane --length 30` or `--length 8`, run by signoff as lane30 and lane8) first characterises the blocks it needs at the run's corner. A DC solve of both drivers, pads, terminations and the ladder gives the far-end levels and the pair currents. A 32-code run of the driver gives the modal delay per code, and the code nearest the channel's modal skew is taken. A seven-step search on the slicer and trim DAC at each data level gives the trim codes, and a run of the shared divider and serializers gives the word-clock edges at which the bench launches its words. The transistor deck then carries PRBS7 on both wires through tx_slice, the ladders and rx_slice, and the deserialized bits are compared with those sent.

The words enter the serializers through 1 kohm from PWL sources that change 300 ps after each ck250 edge, like launch flip-flops. The clocks come from pulse sources through kit clock buffers. VDRV is fed through 0.5 nH and 0.1 ohm with the decoupling of all eight wires, and the three other pairs draw their PRBS7 pair currents from it as current sources with the measured unit current and edge.

## 2. Design failures

**Words launched before the replica clock ran.** The first runs with the transistor tx_clock_delay released the TX reset at 2 ns, while the replica gave no edges for its first 3 ns. The divider then started on a different edge than the word-clock run predicted, and every word was launched in the wrong place. The TX reset is now released at 8 ns, the first word launched at 9 ns, and the word-clock run checks that its edges are 4 ns apart before the lane uses them.

**Standard-cell netlist expansion.** Including the kit's whole standard-cell netlist for the bench's clock and reset buffers cost about 110 s of subcircuit expansion and parsing in every ngspice run, about 20 minutes over the eleven runs of a lane, and the first lane run under signoff hit its 30-minute limit. The bench now copies the three kit cells it uses into the run folder.

**Simulation cost.** The lane deck has about 12,600 equations, since every sky130 MOSFET brings its body-resistance nodes, and it takes about 10 s of CPU a nanosecond at tt with about six Newton iterations a time point. KLU was slower than the default sparse solver on this deck, and no tolerance was loosened. A lane30 run of 144 bits a wire therefore takes 26 to 35 minutes of one core when it runs alone, and about 45 minutes when CI runs its four lane runs side by side, which sets most of CI's 50 minutes.

**Eye labelled at a wrong lag.** With 17 words a wire, the samples of the slicer input inside the measured window overlapped the sent stream by only 125 bits. The alignment search then skipped the true lag, because it tries no lag that compares fewer than 127 bits, and labelled the samples at a lag with 62 of 131 bits wrong. lane30 printed an eye height of -54 mV at tt and ss while every bit was received correctly. The labelling now accepts an overlap of 64 bits, and a lag that leaves more than a quarter of the samples on the wrong side fails the run.

**One slicer's word alone at the end of the run.** Near the end of a run the even slicer's word clock could deliver a last word that the odd slicer's did not. Its four bits, 1 ns apart, were then compared as if they were consecutive bits, and lane30 counted 3 errors at ff where both slicers had decided correctly. The received stream is now cut to the span that both slicers cover, and a run whose bits are not one UI apart fails.
