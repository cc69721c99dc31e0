* =============================================================================
* rx_clock_mux.spice -- in-phase or quadrature clock select, complementary out
* =============================================================================

.subckt rx_clock_mux cki ckq sel ck ckb vdd vss

* select decode
XS1   selb  sel   vss   vss  sky130_fd_pr__nfet_01v8   w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ stiff pass-gate control, low bounce
XS2   selb  sel   vdd   vdd  sky130_fd_pr__pfet_01v8   w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ stiff pass-gate control, low bounce
XS3   selt  selb  vss   vss  sky130_fd_pr__nfet_01v8   w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ stiff pass-gate control, low bounce
XS4   selt  selb  vdd   vdd  sky130_fd_pr__pfet_01v8   w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ stiff pass-gate control, low bounce

* pass-gate multiplexer
XA1   m     selb  cki   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ passes the low edge of cki
XA2   m     selt  cki   vdd  sky130_fd_pr__pfet_01v8   w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ passes the high edge of cki
XB1   m     selt  ckq   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ copy of the cki gate, equal delay
XB2   m     selb  ckq   vdd  sky130_fd_pr__pfet_01v8   w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ copy of the cki gate, equal delay

* edge restore ahead of the split
XC1   mx    m     vss   vss  sky130_fd_pr__nfet_01v8   w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78      $ duty trim
XC2   mx    m     vdd   vdd  sky130_fd_pr__pfet_01v8   w=5.1 l=0.15 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78    $ sharp edges into the split

* phase split
XD1   n1    mx    vss   vss  sky130_fd_pr__nfet_01v8   w=1.85 l=0.15 nf=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28   $ skew trim, inverting branch
XD2   n1    mx    vdd   vdd  sky130_fd_pr__pfet_01v8   w=4.78 l=0.15 nf=1 ad=1.386 as=1.386 pd=10.14 ps=10.14   $ skew trim, inverting branch
XD3   n2    vdd   mx    vss  sky130_fd_pr__nfet_01v8   w=1.32 l=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22   $ skew trim, passing branch
XD4   n2    vss   mx    vdd  sky130_fd_pr__pfet_01v8   w=5.85 l=0.15 nf=1 ad=1.696 as=1.696 pd=12.28 ps=12.28   $ skew trim, passing branch

* output drivers
XO1   ck    n2    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ slicer clock and route, 15 fF
XO2   ck    n2    vdd   vdd  sky130_fd_pr__pfet_01v8   w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ equal rise and fall into 15 fF
XO3   ckb   n1    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ copy of the ck driver
XO4   ckb   n1    vdd   vdd  sky130_fd_pr__pfet_01v8   w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ copy of the ck driver

* output cross-couple
XK1   ckb   ck    vss   vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ a fifth of the driver
XK2   ckb   ck    vdd   vdd  sky130_fd_pr__pfet_01v8   w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ a fifth of the driver
XK3   ck    ckb   vss   vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ a fifth of the driver
XK4   ck    ckb   vdd   vdd  sky130_fd_pr__pfet_01v8   w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ a fifth of the driver

* wire estimates
Cw_ck   ck    vss  5f                                                                                           $ route
Cw_ckb  ckb   vss  5f                                                                                           $ route

.ends rx_clock_mux
