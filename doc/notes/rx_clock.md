# Forwarded clock path: design notes

## 1. Design

The forwarded clock arrives at the receiver pad at about 55 mV peak-to-peak around 104 to 122 mV (rxclock_path, schematic, section 2). `rx_clock_receiver` couples it through a 0.2 pF MIM capacitor onto the input of a CMOS inverter that a 170 kohm poly resistor biases at its own trip point, so the clock is sliced at its own average and never at the data reference. Two such linear stages and three limiting inverters bring it to full swing. `rx_clock_mux` selects the in-phase or the quadrature clock with transmission gates and splits it into ck and ckb through an inverter and a matched pass gate, with a weak cross-coupled pair at the outputs.

`tx_clock_delay` is the copy of that path on the transmitting die, ahead of the data's last serializer stage. A compensated divider (poly resistors with MIM capacitors of the same ratio) brings the 1.8 V quadrature clock down to the amplitude of the received clock. The divided clock then passes a copy of the receiver and a copy of the multiplexer with its select held to the in-phase input. The multiplexer copy is three devices wide in every position, because it drives the shared divider and two final multiplexers of the pair where the receive multiplexer drives two slicers. At the receiver, the clock pad, its termination and the clock receiver sit on the clock trace's own far-end return (vssc), so no return current of the pair flows through the clock's.

## 2. Figures

The figures below come from the `rxclock_path` design bench on the schematic. It drives the forwarded clock through tx_clock_driver, pads, clock terminations and the 30 mm clock ladder into the receiver, loads the multiplexers with slicers and the dividers, and drives the replica from the quadrature clock with its final multiplexers and divider as load. Delays are averaged over ten periods, and both paths are measured from their input crossing to the clock edge they produce.

| Figure | tt | ss | ff |
|---|---|---|---|
| Receive path, pad to slicer clock, ps | 488.0 | 644.4 | 343.9 |
| Replica, CKQ to serializer clock, ps | 512.0 | 664.4 | 359.9 |
| Difference, receive minus replica, ps | -24.1 | -20.0 | -16.0 |
| Duty-cycle error of the slicer clock, ps | -2.4 | 0.0 | -3.2 |
| Received clock at the pad, peak-to-peak, mV | 54.6 | 53.2 | 54.3 |
| Receiver supply current, uA | 489 | 466 | 606 |
| Replica supply current, uA | 979 | 939 | 1134 |

At one corner on both dies, the replica tracks the receive path within 25 ps (16 to 24 ps early), so the in-phase edge lands within the 50 ps budget of the eye centre.

## 3. Dies at opposite corners

Both paths take 340 to 670 ps, and each die has its own process, supply and temperature. Taking the receive path and the replica from opposite corners of the table gives the sampling error below. A negative figure means that the slicers sample early.

| Transmitting die | Receiving die | Receive path minus replica, ps |
|---|---|---|
| ss | ff | -320.5 |
| ff | ss | +284.6 |

Both crossings exceed half a UI, so bits are lost. A replica alone can't serve two dies. The fix is a coded delay in the clock path that the sequencer trains to the eye centre, and it needs the logic, which is not built yet. It stands in signoff/pending as sampling_phase_training.

## 4. Design failures

**Replica output stalled at start-up.** In the first lane runs the replica gave no clock edges for about 3 ns after the supplies came up, while its coupling capacitor charged to the trip point. The TX divider had been released during that time, so it started out of step with the serializer clock. The lane now releases the TX reset at 8 ns and launches the first word at 9 ns. In the product, the sequencer holds the dividers for 64 reference cycles (512 ns) after the clocks start.

