# Logic notes

## 1. Design

The logic is split between the dies. tx_half runs on the transmitting die's 125 MHz reference clock and owns the TX dividers' reset, the pattern of every wire and the modal code of every pair. rx_half runs on the receiving die's reference clock and owns the RX dividers' reset, the trim codes, both rx_clock_delay codes, the clock selects, the checkers and the RX gearbox. rx_half leads the training and commands tx_half over the sideband.

The sideband has three wires from rx_half to tx_half (request and two data bits) and two back (ready and acknowledge). A command is one byte, opcode in bits 7 to 5, sent as four two-bit symbols, each with its own four-phase handshake. Each end samples the other's wires through two flops. rx_half holds the data two cycles ahead of the request. A break (request low, data 11 for 16 cycles) restarts the symbol count in tx_half, and rx_half sends one before the LINK handshake, so a command cut short by a restart never shifts the next one. tx_half acknowledges a pattern command only once the word-clock domain has taken it, so rx_half can measure as soon as the acknowledge arrives.

Measurements are made in the RX word-clock domain by rx_meter. A request (window length and a clear flag) crosses from the reference clock by a four-phase handshake, the meter counts each slicer's ones over the window, and the counts and the eight saturating PRBS7 error counters return by a second handshake. The error counters run in every state. The checkers run on the 8-bit deserializer words at 250 MHz, so PHASE counts 128 word-clock cycles (64 user words) a code.

## 2. Rules beyond the training table

The training follows the plan's table of states. These rules were added or made exact while it was built:

- PHASE takes the UI in codes from two error edges of one kind in the in-phase scan. Where the scan holds only one error region (the range at ff is about 1.1 UI), it scans the quadrature code too. The quadrature clock samples half a UI later, so an in-phase edge and a quadrature edge of the same kind lie half a UI apart in codes.
- The error-free codes are folded onto one UI (a code passes only if every code equal to it modulo the UI passes), and the centre of the longest circular run is kept, as a code below the UI in codes.
- CROSSING runs the four pairs at once, each wire of a pair in turn. The search starts half a UI from the PHASE code and steps the quadrature code upwards modulo the UI in codes. Past the wrap the clock sits one UI earlier, so the toggling wire's slicer reads the opposite bit there, and its reading is inverted before it is compared.
- OFFSET fails with the dead-wire cause where a slicer's two searches lie fewer than 8 codes apart (a wire without swing), and with the trim-range cause where a search ends at code -63 or below, or 63 or above.
- MODAL counts a code's hits over both victims and both of each victim's slicers, 1024 decisions a code. With 1 mV rms of slicer noise a victim at its quiet level plus zero margin always shows hits, so "no hit" is taken as no crosstalk above the noise spread: fewer than 128 hits between the most and the least hit code. The margin then shrinks by one trim code, and at zero margin the pair fails with the dead-wire cause (dead aggressor).

## 3. Failures met and their fixes

The failures below were met in runs of the logic bench, its train case and the synth bench in a working folder while the logic was built, on the link model of the recorded tt, ss and ff block runs (tests/cases/dies). The times and cell counts are from those runs.

| Failure | Cause | Fix |
|---|---|---|
| At tt every wire's crossing was found at the wrap (k = 8 of 44), and MODAL then failed for a dead aggressor | a 1010 toggle is two UI long, so the one-UI jump at the wrap inverts the reading of one slicer | the reading is inverted past the wrap |
| After a PHASE repeat that needed the quadrature scan, the trained quadrature code was left at 63 | the scan writes the quadrature code | the crossing code is put back when the scan ends |
| A slicer offset beyond the trim's reach ended with the dead-wire cause | both checks of OFFSET called FAIL in one cycle and the later one won | both are decided first, the trim range ahead of the swing |
| Yosys took 7 minutes on rx_half, with 32,000 cells before mapping | the code of fewest hits was picked in one cycle for a pair chosen at run time | the hits of one pair are scanned over 32 cycles for their extremes and then for the longest tie; rx_half now maps in about 25 s |
| The testbench lost user words after the second restart | the front's word boundary moved forward at every divider restart and never back, so after a few restarts the receiver sampled bits not yet sent | the testbench places each new boundary at 0, 2, 4 or 6 bits from the first, and the front takes offsets in both directions |
| The front trained towards code 12 at tt, five codes from the transistors' best | pulses of the linear driver put the least crosstalk at 12, where the switched driver, which follows the ladder, puts it at 7 | the logic bench uses the front's switched crosstalk pulses |
| Icarus took about 180 us a word-clock cycle, 620 us with the front | loops over bits in functions and over wires in one process, and one Python call a cycle | PRBS7 generator and checker in closed form, one process a wire, and the front called once every eight cycles; about 185 us a cycle now, with the front |
