# Serializer

## 1. Design

The serializer of one wire (`tx_serializer`) turns one 8-bit word per ck250 cycle into a 2 Gb/s stream on q and its complement on qb. It is a tree of half-rate latch-muxes. Four `tx_latch_mux` on ck250 make four 500 Mb/s streams, two more on ck500 make two 1 Gb/s streams, and `tx_final_mux` on the 1 GHz clock makes the output. `tx_clock_divider` derives ck500 and ck250 from the same ck and ckb that time the final stage. One divider in tx_slice serves both serializers of a pair, so their words are launched on the same ck250 edge. The word bits enter the first stage in bit-reversed pairs (d0 with d4, d2 with d6, d1 with d5, d3 with d7), so q sends d0 first and d7 last.

Every latch is a static clocked-inverter latch with a clocked keeper. In a latch-mux, latch 0 is transparent while its clock is high and latch 1 while it is low, and each tristate of the output mux is enabled only while its own latch is opaque. Inputs that change shortly after a rising clock edge therefore leave as d0 during the following low phase and d1 during the next high phase, and the mux never passes a changing input.

The final mux rebuilds its clock pair locally (cki from ckb, ckib from ck) and drives two identical muxes, one from each side of the same latches. Each latch output is buffered twice (y, z) so that the storage node drives only its own inverter and keeper. Both mux outputs pass a mid buffer with a cross-coupled pair and an output inverter with a weaker cross-coupled pair, so qb never comes from an inverter after q. No low-threshold device is used.

The divider is a 2-bit synchronous counter of master-slave flops clocked by ck. ck500 toggles on every rising ck edge and ck250 toggles when ck500 rises, so every output edge follows a rising ck edge through the same slave stage and output inverter. The slave of each counter flop has a clocked stage for each phase, which keeps the true and complement outputs within 12 ps. rst passes a two-flop synchroniser on ck; the synchronised reset forces both counter inputs low, so ck500 and ck250 are held low (complements high) while rst is asserted.

## 2. Ports and timing

The ports are listed below in subcircuit order.

| Block | Ports |
|---|---|
| tx_serializer | d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck500 ck500b ck250 ck250b q qb vdd vss |
| tx_clock_divider | ck ckb rst ck500 ck500b ck250 ck250b vdd vss |
| tx_latch_mux | d0 d1 ck ckb q vdd vss |
| tx_final_mux | d0 d1 ck ckb q qb vdd vss |

The word is launched by flip-flops on the rising edge of ck250. After rst falls, the first rising ck edge that samples rst low counts as edge 1, and ck500 and ck250 both rise on edge 3. rst should therefore fall well away from a rising ck edge for the phase to be predictable; a release inside the synchroniser's aperture can land one ck cycle later. Bit d0 of a word starts at q one final-stage delay after the ck falling edge 3.5 ck cycles after the ck edge that raised ck250. Even bits follow falling ck edges and odd bits rising ck edges.

The sizes of the main devices are given below (um, all at l = 0.15 um, single finger).

| Block | Stage | NMOS | PMOS |
|---|---|---|---|
| tx_latch_mux | latches and keepers | 0.42 | 0.42 |
| tx_latch_mux | output tristates (stacked) | 0.5 | 1.2 |
| tx_final_mux | local clock inverters | 0.5 | 1.2 |
| tx_final_mux | latch input stage (stacked) | 0.42 | 0.84 |
| tx_final_mux | latch buffers y and z | 0.42 | 1.0 |
| tx_final_mux | mux tristates (stacked) | 0.5 | 1.2 |
| tx_final_mux | mid buffer and its cross-coupled pair | 0.8, 0.82 | 2.1 |
| tx_final_mux | output inverter | 2.5 | 6.6 |
| tx_final_mux | output cross-coupled pair | 0.85 | 2.44 |
| tx_clock_divider | flops, synchroniser, logic | 0.42 to 0.84 | 0.42 to 0.84 |
| tx_clock_divider | counter slave stages (stacked) | 0.84 | 2.0 |
| tx_clock_divider | ck500 and ck500b inverters | 1.2 | 3.0 |
| tx_clock_divider | ck250 inverter, ck250b inverter | 1.5, 1.0 | 3.6, 2.4 |

A wire's serializer holds 228 transistors, 28 in each latch-mux and 60 in the final mux, and the shared divider holds 112.

## 3. Figures

All figures come from the schematic. The serializer decks feed ck and ckb from a 40 ps pulse through kit buffers with cross-coupled kit inverters, launch the words with kit flip-flops on ck250, and load q and qb with 20 fF each for the inputs of two tx_driver blocks, beside the 5 fF wire estimate inside the final mux. The PRBS figures come from `serializer_prbs` (seed word 1111 1110, then x^7 + x^6 + 1 for 16 words, compared in a script kept outside the project), the 1010 figures from `serializer_dcd`, the divider figures from `serializer_divider`, and the latch requirements from `serializer_latch`.

| Figure | tt | ss | ff |
|---|---|---|---|
| PRBS7 bits compared, errors | 128, 0 | 128, 0 | 128, 0 |
| ck250 and ck500 first rise, ck edge after rst falls | 3 | 3 | 3 |
| Same after a second reset while running | 3 | 3 | 3 |
| ck500 rise after ck rise, ps | 111 | 153 | 86 |
| ck250 rise after ck rise, ps | 141 | 191 | 110 |
| Latency, ck250 rise to start of d0 at q, ps | 3644 | 3694 | 3613 |
| q/qb skew at vdd/2, PRBS, largest, ps | 2.00 | 1.44 | 1.00 |
| q/qb skew at vdd/2, 1010, q rising and q falling, ps | +1.85, -1.23 | +1.24, -0.16 | -0.53, +0.88 |
| q edge 20-80 %, rise and fall, ps | 45, 43 | 55, 57 | 39, 34 |
| q edge 10-90 %, rise and fall, ps | 69, 63 | 83, 85 | 60, 51 |
| 1010 at q, high and low time, ps | 495.8, 504.6 | 497.4, 503.0 | 498.0, 502.4 |
| ck high time in the same run, ps | 491.0 | 494.8 | 487.1 |
| Energy, PRBS7 at 2 Gb/s, pJ/bit | 0.297 | 0.272 | 0.334 |
| Energy, 1010 at 2 Gb/s, pJ/bit | 0.381 | 0.348 | 0.433 |
| Input capacitance of ck and ckb, fF | 11.1, 14.9 | 10.9, 14.7 | 11.4, 15.3 |

The energy is the mean current of the serializer's own supply times vdd over 2 Gb/s. It includes the ck250 load of the eight launch flops and excludes the charge of the ck and ckb inputs, which the clock source supplies. The input capacitance is the charge drawn on each rising edge divided by vdd. The PRBS deck runs with a 5 ps step limit; a run at tt with a 1 ps limit gave the same skew within 0.05 ps, and the skew of single transitions spreads by up to 1 ps with the pattern.

The timing slack of each latch is its measured window in the PRBS run less its requirement from `serializer_latch`, taken at the worse data polarity. Setup is the time from the last input change to the closing edge and hold the time from the closing edge to the next change; a negative requirement means the input may change before the edge. The latch-mux requirement was measured at 500 MHz and is applied to both of its stages.

| Latch | tt | ss | ff |
|---|---|---|---|
| 8:4 latch 0 setup slack, ps | 1497 | 1317 | 1619 |
| 8:4 latch 1 hold slack, ps | 318 | 454 | 250 |
| 4:2 latch 0 setup slack, ps | 672 | 547 | 760 |
| 4:2 latch 1 hold slack, ps | 211 | 296 | 167 |
| 2:1 latch 0 setup slack, ps | 216 | 126 | 276 |
| 2:1 latch 1 hold slack, ps | 219 | 321 | 165 |
| Latch-mux setup and hold requirement, ps | 219, -117 | 297, -169 | 151, -97 |
| Final-mux setup and hold requirement, ps | 132, -91 | 182, -136 | 104, -68 |

## 4. Design failures

**Skew of tens of picoseconds between q and qb.** The first final mux used ck and ckb directly, so q switched on ck and qb on ckb, and the kit buffers of the testbench delivered the two clocks 20 to 36 ps apart. The skew at q and qb followed the clock skew almost one for one. The fix rebuilds the clock pair inside the block and adds cross-coupled pairs at the mid buffers and the outputs, which brought the skew down to the figures of section 3 and made it almost insensitive to the input clock skew.

**Skew measured at the wrong threshold.** The first skew figures took half the peak of q as the threshold, but q overshoots vdd by about 25 mV, so the threshold sat about 12 mV high. That moved the skew by about 0.7 ps and steered the first sizing to a wrong optimum. The threshold is now vdd/2 taken from the supply or the settled high level of q.

**Setup failure of the final latch at ss.** The first serializer at ss repeated the previous value on 23 of 128 even bits. The latch-mux tristates were minimum size, so their outputs rose 170 to 220 ps after the clock edge against 60 to 100 ps when falling, and the storage node of the final latch also drove the large mux gates. Wider tristate pull-ups, a wider latch input stage and two buffers behind each final latch fixed it; a faster divider slave (stacked 0.84 and 2.0 um) added margin, and the setup slack at ss is now 126 ps.

**Divider complements apart by 30 ps.** ck500b lagged ck500 because the toggle gate loaded only one slave node. The toggle now reads the buffered ck500 output, and the two slave nodes carry equal loads.

## 5. Open items

The q/qb skew at vdd/2 exceeds the 1 ps goal at tt (2.0 ps with PRBS7) and ss (1.44 ps); it meets it at ff (1.00 ps). At the edge slopes of 20 to 27 mV/ps, a crossing point of q and qb 10 to 13 mV away from vdd/2 is already 1 ps of skew, while the trip point of a CMOS inverter of fixed ratio moves about 50 mV against vdd/2 across the three corners (dc sweep of one inverter). The mid-buffer ratio centres the skew between the corners, and sizing searches of the output stage and both cross-coupled pairs found no setting under 1 ps at all three. Faster output edges or a trim of the mid-buffer ratio would be the next steps, and the figure should be read together with the switching threshold of the tx_driver input stage.
