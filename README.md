# lenmodo

Lenmodo is a 2 Gb/s per-wire, low-swing, single-ended die-to-die transmit and receive slice in SKY130 (sky130A). A bus carries eight data wires as four coupled microstrip pairs on an organic package, 8 mm or 30 mm long, and a 1 GHz forwarded clock on its own shielded trace. The transmitter cancels far-end crosstalk at its source with multi-mode encoding: each wire has four NMOS pull-up sub-drivers on a 0.4 V rail carrying the even and odd parts of both bits of its pair, and the odd-mode sub-drivers are delayed by a trained 5-bit code so that both modes arrive together. The far end sees plain binary and needs no decoder. Each wire is received by two PMOS-input double-tail slicers with 7-bit offset trim, one on each edge of the forwarded clock, and 1:4 deserializers.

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
 CKI -------> tx_clock_driver -> pad_esd, clock_termination  ==  30 mm trace  ==  pad_esd -> rx_clock_receiver
```

## 2. Results

The figures below come from the schematic (no block is laid out yet). The lane and driver figures are those of one whole `signoff run signoff/lenmodo.toml` (benches lane30, lane8 and driver), and the trim reach is printed by the lane benches and judged by two rows of the project's own (trim_reach30, trim_reach8). The eye of lane30 at tt, which the lane bench writes into its run folder as eye_lane30.png, is shown below.

![lane30 eye at tt](doc/lane30_eye_tt.png)

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors, both wires, 30 mm | lane30 | 0 | 0 | 0 | 0 (max) |
| Bits compared on each wire, 30 mm | lane30 | 136 | 136 | 137 | at least 127 |
| Eye height at the slicer input, worst wire, 30 mm, mV | lane30 | 37.6 | 34.6 | 36.1 | at least 30 (extracted driver) |
| Eye width at the threshold, worst wire, 30 mm, UI | lane30 | 0.918 | 0.893 | 0.928 | at least 0.55 (extracted driver) |
| In-phase clock edge from the eye centre, 30 mm, ps | lane30 | -82.6 | -100.6 | -53.2 | 50 in the plan |
| Energy per bit, TX and RX of both wires and a quarter of the clock path, pJ/bit | lane30 | 2.47 | 2.07 | 2.98 | 2.0 (stretch) |
| Trim reach left after the search, 30 mm, codes | lane30 | 46 | 46 | 48 | at least 30 (own row) |
| PRBS7 bit errors, both wires, 8 mm | lane8 | 0 | | | 0 (max) |
| Bits compared on each wire, 8 mm | lane8 | 136 | | | at least 127 |
| Eye height at the slicer input, 8 mm, mV | lane8 | 69.1 | | | |
| Trim reach left after the search, 8 mm, codes | lane8 | 42 | | | at least 30 (own row) |
| Modal delay range, ps | driver | 34.4 | 42.5 | 28.3 | at least 20 |
| Largest modal step, ps | driver | 1.32 | 1.71 | 1.07 | at most 3 |
| Smallest modal step, ps | driver | 0.98 | 1.30 | 0.86 | at least 0 |
| Static mode crosstalk, mV | driver | 2.47 | 3.01 | 2.47 | at most 5 (plan) |

The eye rows of the specification hold the extracted driver. They are met here with the schematic driver, and the extracted driver is pending. Each lane run simulates 288 bits (144 a wire); a run this short proves no low error rate, and ngspice's devices are noiseless in transient. The model, the logic, the fext, droop and offset benches and the layout are not built yet.

Figures not met yet, and every row, part and fault of the specification that is not built yet, are listed in signoff/pending, which CI prints.

## 3. Use

The project needs ngspice, Python 3 with venv, GNU make, patch, the sky130A kit under $PDK_ROOT and the sign-off command `signoff`. `signoff` judges what the project has built. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

| Command | Does |
|---|---|
| `make lane` | builds the Python environment and runs lane30 at the typical corner (about 30 to 45 minutes on one core) |
| `make check` | rebuilds the channel ladders and the clock replica, runs the unit tests, prints signoff/pending and runs `signoff run signoff/lenmodo.toml` whole; this is the test command of CI, and took 50 minutes on eight cores, most of it the four lane runs side by side |

`make block-benches` runs the block design benches of benches/blocks at every corner (outside CI) and writes their figures to build/block-benches/figures.txt.

## 4. Files

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block; tx_clock_driver.spice is generated by lenmodo/replica.py |
| channel/ | coupled RLGC ladders, generated by lenmodo/channel.py |
| benches/ | the driver bench deck, and the block design benches in benches/blocks |
| lenmodo/ | the channel generator, PRBS and eye measurement, block characterisation and the lane bench |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | unit tests of the measurement code, and the planted faults in tests/faults |
| doc/ | the datasheet, the design review table and the design notes |
