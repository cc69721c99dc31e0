# Forwarded clock path: design notes

## 1. Design

The forwarded clock arrives at the receiver pad at about 55 mV peak-to-peak around 104 to 122 mV (rxclock_path, schematic, section 2). `rx_clock_receiver` couples it through a 0.2 pF MIM capacitor onto the input of a CMOS inverter that a 170 kohm poly resistor biases at its own trip point, so the clock is sliced at its own average and never at the data reference. Two such linear stages and three limiting inverters bring it to full swing. `rx_clock_mux` selects the in-phase or the quadrature clock with transmission gates and splits it into ck and ckb through an inverter and a matched pass gate, with a weak cross-coupled pair at the outputs. In rx_slice the restored clock passes two `rx_clock_delay` blocks (section 5), one for the in-phase clock and one for the quadrature clock, between the receiver and the multiplexers, so no clock of the receiving die comes from anywhere but its clock pad.

`tx_clock_delay` is the copy of that path on the transmitting die, ahead of the data's last serializer stage. A compensated divider (poly resistors with MIM capacitors of the same ratio) brings the 1.8 V quadrature clock down to the amplitude of the received clock. The divided clock then passes a copy of the receiver and a copy of the multiplexer with its select held to the in-phase input. The multiplexer copy is three devices wide in every position, because it drives the shared divider and two final multiplexers of the pair where the receive multiplexer drives two slicers. At the receiver, the clock pad, its termination and the clock receiver sit on the clock trace's own far-end return (vssc), so no return current of the pair flows through the clock's.

## 2. Figures

The figures below come from the `rxclock_path` design bench on the schematic. It drives the forwarded clock through tx_clock_driver, pads, clock terminations and the 30 mm clock ladder into the receiver and rx_clock_delay at code 0, loads the multiplexers with slicers and the dividers, and drives the replica from the quadrature clock with its final multiplexers and divider as load. Delays are averaged over ten periods from 40 ns, and both paths are measured from their input crossing to the clock edge they produce.

| Figure | tt | ss | ff |
|---|---|---|---|
| Receive path, pad to slicer clock, rx_clock_delay at code 0, ps | 1327.4 | 1767.7 | 993.0 |
| Receive path, rising and falling pad edge, ps | 1321.7, 1333.1 | 1765.1, 1770.4 | 992.4, 993.5 |
| Replica, CKQ to serializer clock, ps | 512.0 | 664.4 | 359.9 |
| Difference, receive minus replica, ps | 815.4 | 1103.3 | 633.1 |
| Difference modulo the UI, ps | 315.4 | 103.3 | 133.1 |
| Duty-cycle error of the slicer clock, ps | 3.8 | 9.2 | 6.1 |
| Received clock at the pad, peak-to-peak, mV | 54.6 | 53.1 | 54.3 |
| Receiver supply current, uA | 360 | 337 | 476 |
| rx_clock_delay supply current, code 0, uA | 770 | 762 | 788 |
| Multiplexer supply current, each, uA | 168 | 164 | 178 |
| Replica supply current, uA | 979 | 939 | 1134 |

The delay puts the receive path 633 to 1103 ps behind the replica, and the in-phase code that the sequencer trains takes up the difference modulo the UI (section 3). The duty-cycle error of the slicer clock stays within the 15 ps budget at every corner. Without the delay the same bench gave -2.4, 0.0 and -3.2 ps, so the delay moves the slicer clock's high time by 6 to 9 ps here, more than the 3.5 to 4.1 ps of its own bench (section 5.3), where a copy of the receiver's last two stages drives it. The cause of the difference was not traced.

## 3. Dies at opposite corners

Each die has its own process, supply and temperature, so the receive path and the replica can come from different corners. A sampling error is read modulo the UI (500 ps), because a whole UI only exchanges the even and odd slicers, which the gearbox slip takes up. The trained in-phase code then adds the missing delay, the negative of the error modulo the UI. The table below takes both paths from section 2 and gives the code nearest that delay, from the rxclock_delay figures of the receiving die's corner (design bench, schematic).

| Transmitting die | Receiving die | Receive path minus replica, ps | Modulo the UI, ps | Delay to add, ps | Nearest code | Left after it, ps |
|---|---|---|---|---|---|---|
| tt | tt | 815.4 | 315.4 | 184.6 | 18 | +3.5 |
| ss | ss | 1103.3 | 103.3 | 396.7 | 29 | +0.2 |
| ff | ff | 633.1 | 133.1 | 366.9 | 41 | -2.3 |
| ss | ff | 328.6 | 328.6 | 171.4 | 20 | -0.7 |
| ff | ss | 1407.8 | 407.8 | 92.2 | 7 | -0.3 |

These cases need codes 7 to 41. The delay's range exceeds one UI plus a step at every corner (568.8 ps at ff), so every error modulo the UI has a code within half a step of it. The two crossings lost bits with the replica alone (-320.5 and +284.6 ps before the delay was added), and training corrects them. PHASE in the logic trains them, and the logic bench puts the dies at opposite corners on the model (datasheet, section 7.5).

## 4. Design failures

**Replica output stalled at start-up.** In the first lane runs the replica gave no clock edges for about 3 ns after the supplies came up, while its coupling capacitor charged to the trip point. The TX divider had been released during that time, so it started out of step with the serializer clock. The lane now releases the TX reset at 8 ns and launches the first word at 9 ns. In the product, the sequencer holds the dividers for 64 reference cycles (512 ns) after the clocks start.

## 5. Coded clock delay

### 5.1 Design

`rx_clock_delay` is a chain of sixteen inverters whose outputs carry banks of switched unit loads. A unit is a transmission gate to an NMOS and a PMOS gate capacitor (0.42 by 0.28 um each), so that a rising and a falling node see the same charge. The units form eight cells of two adjacent nodes with equal banks, so that each clock edge passes one rising and one falling loaded node in every cell and the high time of the clock holds. Seven coarse cells hold eight units a node and switch whole with the thermometer lines t1 to t7 of code[5:3]. The fine cell holds 1, 2 and 4 units of code[2:0] and one unit held off, so that every cell has the same idle load. Every node's load rises or stays as the code rises, and from fine code 7 to the next coarse code seven units leave the fine cell while eight enter a coarse cell of the same make, so the delay is monotonic without matching of binary banks. Only the three fine bits are binary, and they need matching to one in eight.

A parity inverter (XPF) splits the chain into two halves of four cells. A loaded cell moves the high time by about 2 ps, one way in the first half and the other way in the second, so the coarse cells are turned on alternately in the two halves (t1, t3, t5, t7 in the first, the fine cell and t2, t4, t6 in the second). Two loaded cells side by side add about 10 ps more delay at ss than apart. In this order each new coarse cell comes on next to exactly one cell that is already on, as the fine cell sits next to t2 from code 16 up, so that extra delay enters the fine cell and the coarse cell that replaces it alike and the coarse steps match the fine ones.

The parity node and the node after the last cell carry eight held-off units and drive a chain inverter, so that every cell drives into a node loaded like a chain node. A second chain inverter then drives the output driver. The first cell takes the clock straight from the receiver, which keeps twenty inversions from ck to q. The switch channels couple every clock edge into the code lines, and a line that bounces changes the load that the edge sees, so each line and its complement has its own driver of about 500 ohm. Both delays of a receiver run from the clock supply (vddc, vssc), which the bus shares with the clock receiver, so a lane charges a quarter of them to its pair.

The table below gives the ports.

| Port | Direction | Function |
|---|---|---|
| ck | in | full-swing clock from rx_clock_receiver |
| code5 .. code0 | in | static CMOS code, code5 the MSB |
| q | out | delayed clock, same polarity as ck, drives three rx_clock_mux inputs |
| vdd, vss | supply | the clock supply of the receiver |

### 5.2 Sizes

The chain inverters (1.26/4.2 um) are the smallest that keep a node loaded with eight units within about 110 ps at ss, which leaves each node settled well inside the 500 ps half period. Their P/N ratio of 3.3 holds the high-time shift of a loaded cell near 2 ps at every corner, because the shift falls at tt and ff and rises at ss as the ratio grows (section 5.4). The unit capacitor length sets the step, so that the range at ff exceeds one UI plus a step by 11 % while the largest step at ss stays 4.8 ps under 20 ps. The transmission gates are of minimum width, because their junctions are the idle load of every node. The line drivers (1/3 um) hold the code lines against the clock's coupling. The output driver (3/9 um) drives the three multiplexer inputs and 20 fF of route.

### 5.3 Figures

The figures below come from the `rxclock_delay` design bench on the schematic. A copy of the receiver's last two stages drives the delay, the code pins are static levels through 1 kohm, and the delay drives three rx_clock_mux as in rx_slice (the dividers' select and both wires' multiplexers), each multiplexer output carrying 7 fF for a slicer's clock input. Each of the 64 codes runs from its own operating point and is timed after 4 ns of clocking.

| Figure | tt | ss | ff | Requirement |
|---|---|---|---|---|
| Range, code 63 less code 0, ps | 703.7 | 892.6 | 568.8 | at least 510 at ff |
| Mean step, ps | 11.17 | 14.17 | 9.03 | |
| Largest step, ps | 12.09 | 15.20 | 9.80 | at most 20 at ss |
| Smallest step, ps | 9.44 | 11.88 | 7.63 | above 0 |
| Smallest step of one edge alone, ps | 8.25 | 10.73 | 6.50 | |
| Change of the high time over the codes, ps | 3.89 | 3.96 | 3.45 | at most 10 |
| High time at code 0 less 500 ps, ps | -4.07 | -3.53 | -3.72 | |
| Insertion delay at code 0, ps | 824.6 | 1101.3 | 639.7 | |
| Supply current at code 0 and 63, uA | 771 / 1393 | 763 / 1361 | 789 / 1450 | |

Every requirement holds at every corner. The largest change of the high time is between codes 7 and 8 at tt and ff (3.9 and 3.5 ps), where the full fine cell in the second half gives way to t1 in the first, and between codes 7 and 56 at ss. The largest steps are the top fine steps of the later octaves, and the coarse steps lie between the fine ones.

The insertion delay is 0.82 ns at tt. Sixteen loaded nodes are needed, because a node can add only about 35 ps at ff before its edge is too slow at ss, and each node costs about 35 ps in sky130 with its idle bank even at code 0. The in-phase code is trained modulo the UI, so the insertion costs no sampling margin, but it moves the sampling instant of the replica in tx_clock_delay, which does not copy it.

### 5.4 Design failures

**Floating capacitor plates pumped the clock away.** The first bank switched the capacitor's channel side to ground and left it floating when off. The node swing pumped the floating plates to different levels on odd and even nodes, the high time shrank at every node and the clock vanished after ten nodes. The switch now sits between the node and the capacitor, and the capacitor's other side is a rail.

**A binary bank on every node made the insertion delay near 1 ns.** With the 6-bit bank copied on every node, each node carried 63 idle switches and took about 50 ps at code 0. Thermometer-coded cells of eight units a node took their place.

**A tap multiplexer with a phase interpolator was tried and dropped.** Taps of a fixed chain, a one-level tri-state multiplexer and a 3-bit tri-state interpolator gave about 450 ps of insertion at tt, because each tri-state stage took about 100 ps. The interpolation was S-shaped (the step at weight 7 was under half the middle steps) and the high time moved by 12 ps within one tap.

**An NMOS switch to an NMOS capacitor loaded rising and falling nodes differently.** The high time then changed by 34 ps over the codes at ff. The transmission gate with NMOS and PMOS capacitors fixed the first-order part, and the parity inverter between the halves cancels most of what remained.

**The last cell stepped 19.8 ps at tt against 12.5 ps for the others**, because it drove the large output driver. A chain inverter ahead of the driver brought its delay to 2.6 ps above the others' at tt.

**The high time changed by 11.0 ps at tt.** The first version (P/N 2.8, an input inverter, no held-off units on the parity and restore nodes, minimum code-line drivers, capacitor length 0.27 um) gave 11.02, 4.71 and 9.88 ps of high-time change at tt, ss and ff, and a largest step of 19.85 ps at ss (rxclock_delay design bench, schematic). With each line driven alone from a source (the same bench circuit with the code lines as ports, schematic), a loaded cell moved the high time by -5.2 to -3.9 ps in the first half and +4.6 to +4.8 ps in the second at tt, by about 4 ps either way at ff and by 0.8 to 2.2 ps at ss, and the full fine cell by +4.1 ps at tt. Between codes 7 and 8 the fine cell gives way to t1, so the two add, which made most of the 11 ps. A cell shifts the high time because its second node is driven by the slow edge of its first and the next inverter's trip point sits off mid-rail. The fixes below brought the change to 3.9 ps.

**A cell spread over both halves stepped 26 ps.** Each line was split into four units on a node pair in each half, two lines a pair (t1 with t2, t3 with t4, t5 with t6, t7 with the fine cell), so that every line moved the high time both ways at once. The high time then changed by 3.29 ps at tt and 5.18 ps at ss, but the largest step was 25.7 ps at tt and 32.3 ps at ss at the coarse codes (lines from sources, schematic). Two loaded lines on the same or neighbouring node pairs add about 4.5 ps at ss beyond their sum for each pair of nodes they share or border, and in this layout each new line met two or three lines already on while the fine cell met none. The one-line cells were kept.

**The P/N ratio set the high-time shift of a loaded cell.** At P/N 3.2, 3.4 and 3.7 (PMOS 4.0, 4.3 and 4.6 um, lines from sources, schematic) a first-half cell moved the high time by -2.9, -1.8 and -0.9 ps at tt, while at ss the shift changed sign near 3.0 and reached +2.9 ps at 3.7. Ratios of 2.1 and 2.4 made it worse (about 11 and 8 ps at tt). P/N 3.3 balances the two corners.

**The cells before the parity inverter and before the output stepped unevenly.** In the first version, t7 added 6.6 ps less delay than the middle cells at ss and t6 3.4 ps more (lines from sources, schematic), because the parity node carried no bank and the restore node drove the large output driver. A coarse step is the new cell's delay less the fine cell's, so these came straight into the steps at codes 56 and 48 (10.2 and 19.8 ps at ss). Eight held-off units now load the parity node and the restore node, and the restore node drives a second chain inverter, after which every coarse cell adds the same delay within 0.5 ps at ss. An input inverter with eight held-off units on its output, kept with a single restore inverter for the polarity, let t6 step 20.9 ps at ss again, so the input inverter was dropped instead. t1 then sees the receiver's sharp edge, and t1 and t2, the first cells on in each half, move the high time by 1.5 to 2.4 ps against 0.7 ps or less for the later cells. With the fine cell's 1.3 to 1.5 ps they make most of the remaining change.

**An always-on load on the parity node broke the coarse steps.** Eight units switched on at the parity node, so that the fine cell would follow a loaded node like the later cells, left the high-time change at 3.94 ps at tt and raised it to 4.72 ps at ss, and shrank the coarse steps below code 56 to 3.0 to 5.7 ps at both corners (lines from sources through 500 ohm, schematic), because the fine cell then borders a loaded node from code 0 and adds more delay than the coarse cell that replaces it. The units stay held off.

**Minimum code-line drivers let the clock modulate the load.** With the lines driven by the minimum decode gates, the high time changed by 5.13 ps at tt and 4.82 ps at ff (rxclock_delay design bench, schematic), against 3.7 and 3.3 ps with the lines driven from sources through 1 kohm and 5.7 ps at tt through 5 kohm. Each line and its complement now has its own 1/3 um inverter, and the bench gives 3.89 and 3.45 ps.

**A longer unit capacitor traded duty margin for range.** With the fixes above and P/N 3.4, a capacitor length of 0.27 um gave 552.8 ps of range at ff, 14.8 ps of largest step at ss and 4.1 ps of high-time change at ss, and 0.30 um gave 577.2 ps, 15.5 ps and 5.3 ps (lines from sources, schematic). The 0.28 um of section 5.3 lies between them.

### 5.5 Load of the two delays

Both delays of a receiver take the restored clock, and each drives multiplexer inputs whose load depends on the selects. A selected input passes the clock into the multiplexer's edge restore, so it loads the delay's output driver far more than an idle one. The in-phase delay drives the dividers' multiplexer (one selected and one idle input) and one input of each wire's multiplexer, and the quadrature delay the other input of each wire's. Without a further load, the quadrature delay ran about 22 ps ahead of the in-phase table with one wire on the quadrature clock, so one table could not serve both. A twin of the dividers' multiplexer (Xqmux in rx_slice, outputs unloaded, on the clock supply) now loads the quadrature delay, which then carries the in-phase delay's load whenever both wires of the pair select it, as in MODAL.

The table below gives the mean of the rising and falling delay from the delay's input to its output at four codes, from copies of the clock_delay deck (section 6) with the load changed, run outside signoff at tt on the kit's models (schematic). The first column is the in-phase delay's load with both wires on the in-phase clock, which is the load of the table that the model uses for both delays.

| Code | In-phase load, ps | Quadrature load with Xqmux, one wire selected, ps | Quadrature load without Xqmux, one wire selected, ps |
|---|---|---|---|
| 0  | 827.0  | 818.2  | 805.3  |
| 18 | 1014.6 | 1005.8 | 992.8  |
| 39 | 1255.0 | 1246.2 | 1233.3 |
| 63 | 1529.2 | 1520.4 | 1507.4 |

A selected input thus costs about 11 ps and an idle one about 2 ps, and every code moves alike. With Xqmux the quadrature delay in CROSSING, where one wire of each pair selects it, sits 8.8 ps ahead of the table. In MODAL, where both wires select it, it drives the same pins of the same cells as the in-phase delay does for the table, so it needs no run of its own to sit on the table. CROSSING trains its code on the path as it is, so on silicon the quadrature instant in MODAL lands 8.8 ps after the crossing that CROSSING found, well inside the 25 ps over which MODAL holds its code (Link model, section 5). The second delay also loads the receiver's output. In the receive_path deck (section 6), run outside signoff at tt (schematic), it moved the in-phase slicer clock from 1336.5 to 1338.8 ps, which PHASE takes up with the rest of the path. Both delays draw from the clock supply, which the bench holds ideal, so their shared supply moves no edge in the lane.

### 5.6 A quadrature delay in series

A quadrature delay that takes the in-phase delay's output, so that its code adds to the in-phase code, was measured and not built (Logic notes, section 2). The table below gives the mean of the rising and falling delay from the clock pad's crossing of its own average to the in-phase slicer clock (wire 0) and to the quadrature slicer clock (wire 1, select high), both delays at code 0. It comes from copies of the receive_path deck (section 6) with Xqmux's twin on the quadrature delay, run outside signoff on headers built from the kit's combined models, with the transmit cells of lane30's netlist and the receive blocks of this commit (schematic). The in-phase path therefore reads about 5 ps below section 6's at tt.

| Corner | In-phase path, delays in parallel, ps | In-phase path, in series, ps | Quadrature less in-phase, in series, ps |
|---|---|---|---|
| tt | 1321.90 | 1326.02 | 839.12  |
| ss | 1761.28 | 1766.30 | 1121.94 |
| ff | 988.17  | 991.62  | 648.83  |

In series the second delay's input loads the in-phase delay's output and moves the in-phase path by 3.4 to 5.0 ps, which PHASE takes up. In parallel the quadrature path lay within 0.02 ps of the in-phase path at every corner. The quadrature clock in series passes two delays, so its high time may change by up to twice one delay's clock_duty_change (4.05 ps at tt), which was not measured.

## 6. Timing figures for the model

`lenmodo/timing.py` builds the decks below from a corner's header and netlist and returns the model's clock timing figures. Every launch and path figure is a mean over four clock periods that must agree within 5 ps, and a missing or garbled measurement raises an error that names it.

| Figure | Deck | Path |
|---|---|---|
| data_launch | transmit_timing | CKQ rising mid-crossing, through tx_clock_delay, tx_final_mux (inputs tied so that it toggles) and the tx_driver pair with partner inputs exchanged, to the mid-step of driver 0's VDRV current, with pads, pi terminations, the 30 mm pair ladder and far terminations |
| clock_launch | transmit_timing | CKI rising mid-crossing to the mid-step of tx_clock_driver's VDRV current, with pads, clock terminations and the 30 mm clock ladder |
| receive_path | receive_path | far clock pad crossing its own average to the in-phase slicer clock (ck of a wire's multiplexer, select low), rx_clock_delay at code 0, the mean of the rising and falling pad edges, from tx_clock_driver over the clock trace of the run's length (30 mm for the model and fext benches and lane30, 8 mm for lane8), because the clock's amplitude at the pad sets the receiver's delay |
| clock_delay, clock_duty_change | clock_delay | the circuit of the rxclock_delay bench, 64 codes in one ngspice run at a 10 ps time step |

Each path longer than half a period is followed edge by edge through its intermediate nodes, and a current step's mid-level is taken halfway between its value 30 ps before and 400 ps after the edge that launches it. Each code of clock_delay runs from its own operating point and is timed on the first clock edge that enters once an edge has had time to cross the chain, so the edges ahead of it couple into the code lines as in steady clocking. Its window ends 300 ps after the previous code's falling output edge, so a delay that jumps by more than that between codes fails its measurement.

The figures below were measured with these decks, run outside signoff on headers built from the kit's combined models and a netlist of the leaf blocks (schematic).

| Figure | Deck | tt | ss | ff |
|---|---|---|---|---|
| data_launch, mean of the launches from rising and falling CKQ, ps | transmit_timing | 976.7 | 1267.9 | 736.3 |
| clock_launch, ps | transmit_timing | 459.6 | 595.8 | 381.5 |
| receive_path, mean of rising and falling pad edges, ps | receive_path | 1327.0 | 1764.3 | 993.2 |
| clock_delay at code 63, ps | clock_delay | 702.2 | 891.6 | 567.2 |
| Largest and smallest step of clock_delay, ps | clock_delay | 12.40, 9.27 | 15.20, 11.93 | 9.88, 7.66 |
| clock_duty_change, ps | clock_delay | 4.05 | 4.01 | 3.27 |

The steps of clock_delay lie within 0.36 ps (tt), 0.17 ps (ss) and 0.64 ps (ff) of the rxclock_delay bench's, which runs at a 5 ps step, and code 63 within 1.7 ps. The CPU times of one core are given below. They were taken with two runs side by side on a shared machine at a load average of 3 to 5, which moves them by about a third.

| Run | tt | ss | ff |
|---|---|---|---|
| transmit_timing, s | 56 | 66 | 77 |
| receive_timing, receive_path deck, s | 34 | 31 | 31 |
| receive_timing, clock_delay deck, s | 102 | 111 | 88 |

The clock_delay deck dominates receive_timing. Run side by side with the earlier deck on the same cells at tt, it took 102 s against 169 s, and its steps came within 0.36 ps of the bench's against 0.88 ps.

The rising and falling pad edges of receive_path lie 156 ps apart at 8 ns and 72 ps at 11 ns at ss (71 and 29 ps at tt) while the receiver's bias charges, and their mean holds within 1 ps. The launches from the rising and the falling CKQ edge likewise lie 164 ps apart at 9 ns and 82 ps at 12 ns at ss (91 and 46 ps at tt) while the replica's coupling capacitor charges, and data_launch is their mean, which holds within 0.3 ps.

### 6.1 Design failures

**A first edge from the operating point read slow.** A clock_delay deck that timed the first edge through the chain of each code read up to 3.2 ps more delay at ss at code 63 than the bench and 7.2 ps of high-time change against 4.0 ps, though it agreed within 0.2 ps at tt. The edges still in the chain ahead of a steady-state edge couple into the shared code lines, which a lone first edge does not see. The deck now times the first edge that enters after the chain has filled.

**A bit launched late was taken for the next one.** At ss the bit launched by a falling replica edge was still on its way after the next rising edge, and the first period of data_launch followed it, so the periods disagreed by 163 ps and transmit_timing failed. Each stop of the launch chains now names its direction: q0 and the driver current fall after a rising ckd and rise after a falling one.

**The parity node inverts.** With the input inverter gone, the parity node of rx_clock_delay has the opposite polarity to ck, and the edge chains of receive_path and the rxclock_path bench, which follow it, first took an edge one period late (2321.7 ps at tt). Both now follow the opposite edge there.

**A continuous sweep read wrong at the coarse codes.** One transient with the code pins moving 0.35 ns ahead of the measured edge and 3 ns a code took 56 s at ss against 91 s for separate runs (both at a 7 ps step), but the steps at codes 8, 24 and 40 read up to 1.9 ps off, because the code lines had not settled. With 0.85 ns of lead and 4 ns a code it read right but took 71 s against 78 s (10 ps step), so each code keeps its own operating point.
