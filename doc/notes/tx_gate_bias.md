# tx_gate_bias

## 1. Design

tx_gate_bias makes the gate-low rail VGL of the sub-drivers' last predriver stages, once for the bus (eight data drivers and the forwarded clock's driver). VGL sits at the gate voltage where one sub-driver finger carries 2 % of its on-current with its source at the low pad level, so the off units of a wire at its low level each carry about 2 %.

The ports are given below.

| Port | Direction | Use |
|---|---|---|
| vgl | output | gate-low rail, sinks the predrivers' discharge current |
| vdrv | supply | 0.4 V driver rail, feeds the two replica fingers |
| vdd | supply | 1.8 V |
| vss | ground | |

Three parts make the rail.

1. Low-level replica. A narrow finger (0.69/0.15, about half a 1.24 um sub-driver finger) with its gate at VDD and its drain on VDRV drives a 1.23 kohm high-resistance poly unit. It sits at the low pad level of a wire (one 14-finger odd unit on against about 50 ohm of termination and line), so the level follows VDRV, the device corner and the termination poly's corner.
2. Replica finger and amplifier. A true 1.24/0.15 sub-driver finger has its gate on VGL, its drain on VDRV and its source on a string of 25 of the same poly units. A two-stage amplifier with an lvt PMOS input pair holds that source at the replica low level, so the finger carries 1/25 of the low-level replica's current through one unit, which is 2 % of a full finger's on-current. The amplifier sets the gate of the follower below, and since the finger's gate is VGL itself, the follower's own offset and load drop out at DC. The first stage works at its own diode voltage and the second stage is a copy of its load at twice the current, which removes the systematic offset of a single stage whose output would have to sit 0.25 V away from its diode.
3. Flipped follower and decoupling. An lvt PMOS common-gate device (well on its own source) senses VGL against the amplifier's output, and its drain drives the gate of a wide lvt NMOS sink on VGL. This local loop carries the predrivers' discharge current, a PMOS mirror feeds the quiescent current into VGL, and about 1.15 nF of accumulation-mode PMOS decoupling holds VGL above a few MHz and takes each edge's charge.

The bias current comes from an lvt PMOS diode on a 80 kohm extra-high poly resistor (about 10 uA at tt).

## 2. Sizes and reasons

The sizes that set the figures are given below.

| Device | Size | Reason |
|---|---|---|
| XREP replica finger | nfet_01v8 1.24/0.15 | the sub-driver's own finger, so its 2 % point is the units' |
| XON low-level replica | nfet_01v8 0.69/0.15 into 1.23 kohm | 136 uA instead of 260 uA for a full finger; the narrow finger's level was set to the bench's pad level at tt |
| XRB string | 25 x high_po 0.69/1.71 | same unit as the load, heads included, so the 1/50 ratio holds at every poly corner |
| XPA, XPC pair | pfet_01v8_lvt 8/2 | input near 0.14 to 0.19 V, long for offset |
| XM1 sense | pfet_01v8_lvt 320/1.5, 90 uA | its gate must sit above 0.3 V for the amplifier, and the wide long device keeps it in saturation with 0.26 to 0.35 V across it |
| XM2 sink | nfet_01v8_lvt 64/0.15, about 180 uA at tt | weak inversion for gm, low gate voltage for the sense device's headroom |
| XDC decoupling | 6400 x pfet_01v8 5/5, about 1.15 nF | with a few hundred uA the local loop holds about 10 ohm only to a few MHz, so the capacitor carries the band up to 16 MHz |
| XCM Miller | MIM 100 x 100, 20 pF | outer loop near 200 kHz, below the local loop, with no peaking at 1 MHz |
| XCC | MIM 70 x 70, 10 pF | holds the sense device's gate still against its 4 pF of gate capacitance |

The decoupling is far larger than the 80 pF that a 5 mV step needs. A 100 pF rail would need the local loop to cross over near 160 MHz, which takes several mA in the sense and sink devices. With 1.15 nF the local loop crosses near 15 MHz on about 300 uA. The gate area of the decoupling is 0.16 mm² (6400 devices of 25 um²), and the two MIM capacitors (0.015 mm²) can lie over it.

## 3. Figures

All figures below come from the design bench gate_bias (benches/blocks/gate_bias.sp) on the schematic, at the locked corners. The bench finds the low pad level from a DC operating point of a pair with both wires low (14-finger odd units, both pi terminations, the 30 mm ladder), sweeps the gate of a 12-finger unit with its source at that level for the 2 % point, measures the impedance with an AC current into VGL, and loads VGL with trapezoid current pulses of 96 fC (30/60/30 ps, three units of 40 fF swinging 0.8 V) for each falling wire: the forwarded clock every 1 ns throughout, all eight wires at once at 3 us, then PRBS7 on all eight wires (wire k from bit 16k) from 3.2 us. The steady mean is taken over 2 to 3 us with the clock running, the PRBS figures over the last ten pattern periods up to 6.2 us. A second copy of the block starts from 0 V rails ramped in 1 us, with no load.

The figures per corner are given below. The ss column ran from a copy of the design configuration under another name, so that two corners could run at once, with the same deck and cells.

| Figure | tt | ss | ff |
|---|---|---|---|
| VGL (mV) | 958.2 | 887.3 | 979.0 |
| 2 % point of a 12-finger unit at the low pad level (mV) | 956.2 | 887.3 | 974.3 |
| VGL error (mV) | 2.0 | 0.04 | 4.7 |
| Unit current at VGL, share of its on-current (%) | 2.07 | 2.00 | 2.16 |
| Low pad level, bench pair (mV) | 167.6 | 135.4 | 190.0 |
| Replica low level (mV) | 169.2 | 136.1 | 192.9 |
| Output impedance at 1 MHz (ohm) | 8.4 | 18.5 | 6.0 |
| Output impedance at 16 MHz (ohm) | 10.2 | 9.5 | 8.0 |
| Peak output impedance, 10 kHz to 1 GHz (ohm at MHz) | 10.4 at 14.1 | 19.1 at 0.56 | 8.3 at 18.8 |
| Quiescent current, VDD plus VDRV (uA) | 296 + 132 = 428 | 245 + 92 = 337 | 383 + 174 = 557 |
| Largest move at the all-falling step (mV) | 0.59 | 0.46 | 0.61 |
| Peak-to-peak under PRBS7 (mV) | 0.55 | 0.86 | 0.53 |
| Mean shift, steady to PRBS7 after 2.4 us (mV) | -0.04 | 0.28 | -0.02 |
| Mean shift, first PRBS7 period (mV) | 1.6 | 4.0 | 1.2 |
| Start-up peak of VGL (mV) | 1416 | 1226 | 1458 |
| Start-up error after 20 us (mV) | 0.0 | 0.0 | 0.0 |

The same bench at slow transistors and 0 C (1.71 V, VDRV 0.38 V, passives high, run with `--at temp=0` at ss) gave VGL 981.9 mV against a 2 % point of 984.3 mV (error -2.4 mV, 1.92 % of the on-current), a pad level of 154.8 mV against a replica of 153.8 mV, 9.8 ohm at 1 MHz, 11.1 ohm at 16 MHz with a peak of 12.4 ohm at 12.6 MHz, 214 + 109 = 323 uA, a step of 0.56 mV, 0.56 mV peak-to-peak under PRBS7, a settled shift of -0.06 mV (1.7 mV in the first period) and a start-up peak of 1493 mV.

## 4. Design failures

| Failure | Cause | Fix |
|---|---|---|
| VGL at 1.10 V, 146 mV above the 2 % point | the standard PMOS sense device has about 1 V of threshold, so its gate hit the amplifier's floor | low-threshold PMOS with its well on its own source, and lvt bias mirrors |
| Amplifier input pair starved | an NMOS diode load at 0.74 V left the PMOS pair at 0.13 V across it with inputs near 0.17 V | lvt NMOS load, wide and long |
| 15 mV of offset at the replica's source | a one-stage amplifier whose output sat 0.25 V below its diode had a gain near 40 | second stage, copy of the load at twice the current |
| Output impedance 150 to 190 ohm at 1 MHz | the sense device at 0.15 to 0.5 um length had an output conductance of 50 to 135 uS, and 0.3 V across it put it near triode | 1.5 um length, 320 um width, wider sink to lower the fold node |
| Impedance peak at the outer loop's crossover (31 to 41 ohm near 1.3 MHz) | outer loop at 1 MHz against a local loop near 20 ohm | 20 pF Miller, outer loop near 200 kHz |
| Replica level 12.7 mV high with a 700 ohm load | the load was sized for 50 ohm of pad load, and the bench pair gives 44 ohm | load set from the bench's pad level |

Open items stand below. The output impedance misses the 10 ohm target at ss (18.5 ohm at 1 MHz), at tt by a little (10.2 ohm at 16 MHz, peak 10.4 ohm) and at ss at 0 C (11.1 ohm at 16 MHz). At ss (100 C) the local loop's DC impedance is 17.5 ohm, so the rail is 18.5 ohm at 1 MHz against the 10 ohm target. The sense device has only 0.26 V across it there and its output conductance rises to 24 uS. A bias that holds gm over temperature in place of the resistor reference, or a lower fold node, is the next step. The mean shift under PRBS7 is 4 mV at ss in the first 63.5 ns period, before the outer loop corrects it, and under 0.3 mV once settled. The resistor reference lets the quiescent current run from 337 uA at ss to 557 uA at ff, above the few hundred uA aimed at. At start-up VGL overshoots to 1.42 V at tt (1.49 V at ss, 0 C) for a few microseconds, because the amplifier drives the sense device's gate to the top while the rail charges, and it settles within 20 us. A clamp of that gate to VGL less one threshold would remove it.

## 5. What was not run

The droop bench with eight real drivers on VGL was not run, nor the driver bench with the new last stage. Phase margin was not measured by breaking a loop, because the block holds no probe source. The impedance curve with no peaking above 1.1 times its mid-band value at tt, and the settled step and start-up responses, stand in for it. Mismatch samples, the crossed corners other than slow transistors at 0 C, extraction and layout were not run. The load is a bank of current pulses, not predriver stages.
