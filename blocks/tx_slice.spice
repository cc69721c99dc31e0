* =============================================================================
* tx_slice.spice -- transmit side of one pair and the forwarded clock
* =============================================================================

.subckt tx_slice
+ w0d0 w0d1 w0d2 w0d3 w0d4 w0d5 w0d6 w0d7
+ w1d0 w1d1 w1d2 w1d3 w1d4 w1d5 w1d6 w1d7
+ cki ckib ckq ckqb rst code4 code3 code2 code1 code0
+ pad0 pad1 padc ck250 vdrv0 vdrv1 vdrvc vgl vdd vddc vss

* last-stage clock through the receiver replica
Xdelay  ckq ckqb ckd ckdb vddc vss  tx_clock_delay

* word clocks, shared by the pair
Xdiv    ckd ckdb rst ck500 ck500b ck250 ck250b vdd vss  tx_clock_divider

* serializers
Xser0   w0d0 w0d1 w0d2 w0d3 w0d4 w0d5 w0d6 w0d7 ckd ckdb ck500 ck500b ck250 ck250b q0 q0b vdd vss
+       tx_serializer
Xser1   w1d0 w1d1 w1d2 w1d3 w1d4 w1d5 w1d6 w1d7 ckd ckdb ck500 ck500b ck250 ck250b q1 q1b vdd vss
+       tx_serializer

* encoded drivers, partner inputs exchanged
Xdrv0   q0 q0b q1 q1b code4 code3 code2 code1 code0 pad0 vdrv0 vgl vdd vss  tx_driver_straps
Xdrv1   q1 q1b q0 q0b code4 code3 code2 code1 code0 pad1 vdrv1 vgl vdd vss  tx_driver_straps

* gate-low rail of the bus, beside the forwarded clock as the other shared block
Xvgl    vgl vdrvc vddc vss  tx_gate_bias

* forwarded clock
Xclk    cki ckib padc vdrvc vgl vddc vss  tx_clock_driver

* pads and near-end terminations
Xpad0   pad0 vdd vss   pad_esd
Xpad1   pad1 vdd vss   pad_esd
Xpadc   padc vddc vss  pad_esd
Xterm   pad0 pad1 vss  pi_termination
Xtermc  padc vss       clock_termination

.ends tx_slice
