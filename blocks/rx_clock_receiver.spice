* =============================================================================
* rx_clock_receiver.spice -- forwarded clock receiver, self-biased limiting amplifier
* =============================================================================

.subckt rx_clock_receiver pad cki vdd vss

* input coupling and bias
XC1   pad   in    sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                  $ 0.2 pF, 30x the stage input, passes 1 GHz
XR1   a1    in    vss   sky130_fd_pr__res_xhigh_po_0p35 l=30                                            $ about 170 kohm feedback, biases in at the trip point

* linear gain stages
XN1   a1    in    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ 3:1 P:N puts the trip near mid-rail
XP1   a1    in    vdd   vdd  sky130_fd_pr__pfet_01v8   w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ 3:1 P:N puts the trip near mid-rail
XN2   a2    a1    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ same size, same trip as stage one
XP2   a2    a1    vdd   vdd  sky130_fd_pr__pfet_01v8   w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ same size, same trip as stage one

* limiting and output stages
XN3   a3    a2    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ limits the 50 mV input to full swing
XP3   a3    a2    vdd   vdd  sky130_fd_pr__pfet_01v8   w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ limits the 50 mV input to full swing
XN4   a4    a3    vss   vss  sky130_fd_pr__nfet_01v8   w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ taper of 2 toward the output
XP4   a4    a3    vdd   vdd  sky130_fd_pr__pfet_01v8   w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58        $ taper of 2 toward the output
XN5   cki   a4    vss   vss  sky130_fd_pr__nfet_01v8   w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ drives three multiplexers and route
XP5   cki   a4    vdd   vdd  sky130_fd_pr__pfet_01v8   w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58        $ drives three multiplexers and route

* wire estimates
Cw_pad  pad   vss  3f                                                                                       $ route
Cw_cki  cki   vss  20f                                                                                      $ route

.ends rx_clock_receiver
