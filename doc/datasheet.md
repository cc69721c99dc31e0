# lenmodo datasheet

## 1. Description

Lenmodo is a 2 Gb/s per-wire, low-swing die-to-die transmit and receive slice in SKY130 (sky130A, 1.8 V core devices and a 0.4 V driver rail). A bus has eight data wires on four coupled microstrip pairs and a 1 GHz forwarded clock on a shielded trace. Each wire carries a 2 Gb/s NRZ stream, serialized from 8-bit words at 250 MHz and deserialized into two 4-bit words at 250 MHz, one for each clock edge.

Far-end crosstalk is cancelled at the transmitter. For a pair carrying bits a and b, each wire has four NMOS pull-up sub-drivers: E0 and E1 carry the even parts of a and b, and O0 and O1 the odd parts, with the complement realising the negative odd weight on the partner wire. The odd sub-drivers are delayed by a 5-bit modal code of switched transmission-gate loads on their predrivers, so the odd mode, which is faster on microstrip, arrives with the even mode. The far end sees plain binary.

A pi termination at each end of a pair matches the lossy line's even and odd impedances at 1 GHz. At the receiver each wire feeds two PMOS-input double-tail slicers, one on each edge of the forwarded clock, each with a 7-bit offset-trim DAC. The reference is a poly divider from the driver rail with one tap for each channel length.

Every circuit figure in this datasheet comes from schematic simulation (no block is laid out yet), and the channel figures of section 7 come from the channel model. The corners are given below.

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
| sel0, sel1 | RX | clock select of each wire, low for the in-phase clock |
| short | RX | reference tap, high for the 8 mm channel |
| t0e6 to t1o0 | RX | trim codes of the four slicers, sign in bit 6 |
| q0e3 to q1o0 | RX | deserialized bits, even and odd slicer of each wire |
| ck250e, ck250o | RX | 250 MHz receive word clocks of the even and odd slicers |
| vdrv, vdd, vddc, vss, vssc | TX, RX | 0.4 V driver rail, 1.8 V core, clock-path supply and grounds |

## 3. Lane performance

The table below gives the lane benches' figures. Each run carries PRBS7 on both wires through the transistor blocks, pads and channel ladder and compares the deserialized bits with those sent. The modal and trim codes come from block runs at the same corner, as section 5 describes.

The figures come from one whole `signoff run signoff/lenmodo.toml` (benches lane30 and lane8, schematic).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bit errors, both wires, 30 mm | 0 | 0 | 0 | 0 |
| Bits compared on each wire, 30 mm | 136 | 136 | 137 | at least 127 |
| Eye height, worst wire, 30 mm, mV | 37.6 | 34.6 | 36.1 | at least 30 |
| Eye width, worst wire, 30 mm, UI | 0.918 | 0.893 | 0.928 | at least 0.55 |
| In-phase clock edge from the eye centre, 30 mm, ps | -82.6 | -100.6 | -53.2 | |
| Energy, pJ/bit | 2.47 | 2.07 | 2.98 | 2.0 (stretch) |
| Modal code | 10 | 8 | 12 | |
| PRBS7 bit errors, both wires, 8 mm | 0 | | | 0 |
| Bits compared on each wire, 8 mm | 136 | | | at least 127 |
| Eye height, worst wire, 8 mm, mV | 69.1 | | | |
| Modal code, 8 mm | 3 | | | |

The eye height is taken at the slicer input at the in-phase sampling instants, worst wire, and the width at the decision threshold. The energy is the plan's figure: the TX and RX of both wires and a quarter of the clock path, over 4 Gb/s. A run of 144 bits a wire (288 simulated) proves no low error rate, and ngspice's devices are noiseless in transient. The specification's eye rows hold the extracted driver, which is not built yet, so these eye figures are those of the schematic driver.

## 4. Driver

The figures below come from the driver bench (benches/driver.sp), with the 30 mm ladder, pads and pi terminations at both ends, and VDRV through 0.5 nH and 0.1 ohm.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Modal delay range, ps | 34.4 | 42.5 | 28.3 | at least 20 |
| Largest modal step, ps | 1.32 | 1.71 | 1.07 | at most 3 |
| Smallest modal step, ps | 0.98 | 1.30 | 0.86 | |
| Near-end low level, mV | 173.5 | 140.7 | 196.6 | |
| Near-end high level, mV | 265.8 | 227.3 | 293.2 | |
| Static mode crosstalk, mV | 2.47 | 3.01 | 2.47 | at most 5 |
| Mean VDRV current a wire, mA | 4.41 | 3.26 | 5.58 | |

## 5. Training and calibration in the lane bench

Until the logic and the model exist, the lane bench finds its codes from the blocks at the run's corner and prints where each came from. The modal code is the one whose odd-minus-even predriver delay is nearest the channel's modal skew (11.46 ps at 30 mm and 1 GHz, from the channel model). Each slicer's trim code is the mean of its flip codes with the pair's far-end level held low and then high, found by a seven-step search on the slicer and trim DAC. The trim DAC moves the threshold by about 1.5 to 1.65 mV a code and reaches 92 to 104 mV each way over the three corners (slicer_trim design bench at tt, ss and ff, schematic).

## 6. Receiver blocks

The figures below come from the block design benches in benches/blocks (`make block-benches`), on the schematic.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Slicer clock to q, 2 mV input, ps | 271 | 361 | 220 | slicer_timing |
| Forwarded clock, receive path minus replica, ps | -24.1 | -20.0 | -16.0 | rxclock_path |
| Slicer clock duty-cycle error, ps | -2.4 | 0.0 | -3.2 | rxclock_path |
| Serializer q/qb skew, PRBS7, largest, ps | 2.00 | 1.44 | 1.00 | serializer_prbs |
| Serializer energy, PRBS7, pJ/bit | 0.297 | 0.272 | 0.334 | serializer_prbs |

## 7. Channel

The channel is the project's own coupled RLGC model, written as ladders by lenmodo/channel.py and held against the exact RLGC by tests/test_channel.py. From the channel model, the loss at 1 GHz is 1.5 dB at 8 mm and 5.0 dB at 30 mm, the modal skew at 30 mm is 11.46 ps, and the modal loss ratio at 30 mm is 0.991. No compliance with a standard is claimed.

![Channel loss](channel_loss.png)

## 8. Limitations

The slicers sample at the instant that the forwarded clock and its replica set. The replica sits on the transmitting die, so dies at opposite corners move the sampling instant by up to 320 ps (rxclock_path design bench at ss and ff, schematic), and the trained clock delay that fixes it is not built. Every figure not met and every part not built are listed in signoff/pending.
