* =============================================================================
* tx_clock_delay.spice -- replica of the receiver clock path, CKQ to serializer
* =============================================================================

.subckt tx_clock_delay ck ckb q qb vdd vss

* input attenuator, 1.8 V swing to about 50 mV
XRA1  ck    x     vss   sky130_fd_pr__res_xhigh_po_0p69 l=36.93                                             $ divider top
XRA2  x     vss   vss   sky130_fd_pr__res_xhigh_po_0p69 l=0.79                                              $ divider bottom
XRB1  ckb   xb    vss   sky130_fd_pr__res_xhigh_po_0p69 l=36.93                                             $ ckb load equal to ck
XRB2  xb    vss   vss   sky130_fd_pr__res_xhigh_po_0p69 l=0.79                                              $ ckb load equal to ck
XCA1  ck    x     sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0                                                        $ speed-up, compensates the divider
XCA2  x     vss   sky130_fd_pr__cap_mim_m3_1 w=14.9 l=14.9                                                      $ compensation, same ratio as the resistors
XCB1  ckb   xb    sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0                                                        $ ckb load equal to ck
XCB2  xb    vss   sky130_fd_pr__cap_mim_m3_1 w=14.9 l=14.9                                                      $ ckb load equal to ck

* amplifier copy
XC1   x     in    sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                      $ copy of the receiver coupling
XR1   a1    in    vss   sky130_fd_pr__res_xhigh_po_0p35 l=30                                                $ copy of the receiver bias
XN1   a1    in    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ receiver copy
XP1   a1    in    vdd   vdd  sky130_fd_pr__pfet_01v8   w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ receiver copy
XN2   a2    a1    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ receiver copy
XP2   a2    a1    vdd   vdd  sky130_fd_pr__pfet_01v8   w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ receiver copy
XN3   a3    a2    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ receiver copy
XP3   a3    a2    vdd   vdd  sky130_fd_pr__pfet_01v8   w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ receiver copy
XN4   a4    a3    vss   vss  sky130_fd_pr__nfet_01v8   w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ receiver copy
XP4   a4    a3    vdd   vdd  sky130_fd_pr__pfet_01v8   w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58       $ receiver copy
XN5   ckr   a4    vss   vss  sky130_fd_pr__nfet_01v8   w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ receiver copy
XP5   ckr   a4    vdd   vdd  sky130_fd_pr__pfet_01v8   w=27 l=0.15 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58       $ receiver copy

* multiplexer copy, select held low
XMS1a selb  vss   vss   vss  sky130_fd_pr__nfet_01v8   w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ mux device, three in parallel
XMS1b selb  vss   vss   vss  sky130_fd_pr__nfet_01v8   w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ parallel copy
XMS1c selb  vss   vss   vss  sky130_fd_pr__nfet_01v8   w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ parallel copy
XMS2a selb  vss   vdd   vdd  sky130_fd_pr__pfet_01v8   w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ mux device, three in parallel
XMS2b selb  vss   vdd   vdd  sky130_fd_pr__pfet_01v8   w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ parallel copy
XMS2c selb  vss   vdd   vdd  sky130_fd_pr__pfet_01v8   w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ parallel copy
XMS3a selt  selb  vss   vss  sky130_fd_pr__nfet_01v8   w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ mux device, three in parallel
XMS3b selt  selb  vss   vss  sky130_fd_pr__nfet_01v8   w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ parallel copy
XMS3c selt  selb  vss   vss  sky130_fd_pr__nfet_01v8   w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ parallel copy
XMS4a selt  selb  vdd   vdd  sky130_fd_pr__pfet_01v8   w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ mux device, three in parallel
XMS4b selt  selb  vdd   vdd  sky130_fd_pr__pfet_01v8   w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ parallel copy
XMS4c selt  selb  vdd   vdd  sky130_fd_pr__pfet_01v8   w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ parallel copy
XMA1a m     selb  ckr   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mux device, three in parallel
XMA1b m     selb  ckr   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ parallel copy
XMA1c m     selb  ckr   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ parallel copy
XMA2a m     selt  ckr   vdd  sky130_fd_pr__pfet_01v8   w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ mux device, three in parallel
XMA2b m     selt  ckr   vdd  sky130_fd_pr__pfet_01v8   w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ parallel copy
XMA2c m     selt  ckr   vdd  sky130_fd_pr__pfet_01v8   w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ parallel copy
XMB1a m     selt  vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mux device, three in parallel
XMB1b m     selt  vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ parallel copy
XMB1c m     selt  vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ parallel copy
XMB2a m     selb  vss   vdd  sky130_fd_pr__pfet_01v8   w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ mux device, three in parallel
XMB2b m     selb  vss   vdd  sky130_fd_pr__pfet_01v8   w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ parallel copy
XMB2c m     selb  vss   vdd  sky130_fd_pr__pfet_01v8   w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ parallel copy
XMC1a mx    m     vss   vss  sky130_fd_pr__nfet_01v8   w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78      $ mux device, three in parallel
XMC1b mx    m     vss   vss  sky130_fd_pr__nfet_01v8   w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78      $ parallel copy
XMC1c mx    m     vss   vss  sky130_fd_pr__nfet_01v8   w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78      $ parallel copy
XMC2a mx    m     vdd   vdd  sky130_fd_pr__pfet_01v8   w=5.1 l=0.15 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78    $ mux device, three in parallel
XMC2b mx    m     vdd   vdd  sky130_fd_pr__pfet_01v8   w=5.1 l=0.15 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78    $ parallel copy
XMC2c mx    m     vdd   vdd  sky130_fd_pr__pfet_01v8   w=5.1 l=0.15 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78    $ parallel copy
XMD1a n1    mx    vss   vss  sky130_fd_pr__nfet_01v8   w=1.71 l=0.15 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4         $ mux device, three in parallel
XMD1b n1    mx    vss   vss  sky130_fd_pr__nfet_01v8   w=1.71 l=0.15 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4         $ parallel copy
XMD1c n1    mx    vss   vss  sky130_fd_pr__nfet_01v8   w=1.71 l=0.15 nf=1 ad=0.4959 as=0.4959 pd=4 ps=4         $ parallel copy
XMD2a n1    mx    vdd   vdd  sky130_fd_pr__pfet_01v8   w=4.78 l=0.15 nf=1 ad=1.386 as=1.386 pd=10.14 ps=10.14   $ mux device, three in parallel
XMD2b n1    mx    vdd   vdd  sky130_fd_pr__pfet_01v8   w=4.78 l=0.15 nf=1 ad=1.386 as=1.386 pd=10.14 ps=10.14   $ parallel copy
XMD2c n1    mx    vdd   vdd  sky130_fd_pr__pfet_01v8   w=4.78 l=0.15 nf=1 ad=1.386 as=1.386 pd=10.14 ps=10.14   $ parallel copy
XMD3a n2    vdd   mx    vss  sky130_fd_pr__nfet_01v8   w=1.32 l=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22   $ mux device, three in parallel
XMD3b n2    vdd   mx    vss  sky130_fd_pr__nfet_01v8   w=1.32 l=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22   $ parallel copy
XMD3c n2    vdd   mx    vss  sky130_fd_pr__nfet_01v8   w=1.32 l=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22   $ parallel copy
XMD4a n2    vss   mx    vdd  sky130_fd_pr__pfet_01v8   w=5.85 l=0.15 nf=1 ad=1.696 as=1.696 pd=12.28 ps=12.28   $ mux device, three in parallel
XMD4b n2    vss   mx    vdd  sky130_fd_pr__pfet_01v8   w=5.85 l=0.15 nf=1 ad=1.696 as=1.696 pd=12.28 ps=12.28   $ parallel copy
XMD4c n2    vss   mx    vdd  sky130_fd_pr__pfet_01v8   w=5.85 l=0.15 nf=1 ad=1.696 as=1.696 pd=12.28 ps=12.28   $ parallel copy
XMO1a qb    n2    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mux device, three in parallel
XMO1b qb    n2    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ parallel copy
XMO1c qb    n2    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ parallel copy
XMO2a qb    n2    vdd   vdd  sky130_fd_pr__pfet_01v8   w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ mux device, three in parallel
XMO2b qb    n2    vdd   vdd  sky130_fd_pr__pfet_01v8   w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ parallel copy
XMO2c qb    n2    vdd   vdd  sky130_fd_pr__pfet_01v8   w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ parallel copy
XMO3a q     n1    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mux device, three in parallel
XMO3b q     n1    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ parallel copy
XMO3c q     n1    vss   vss  sky130_fd_pr__nfet_01v8   w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ parallel copy
XMO4a q     n1    vdd   vdd  sky130_fd_pr__pfet_01v8   w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ mux device, three in parallel
XMO4b q     n1    vdd   vdd  sky130_fd_pr__pfet_01v8   w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ parallel copy
XMO4c q     n1    vdd   vdd  sky130_fd_pr__pfet_01v8   w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ parallel copy
XMK1a q     qb    vss   vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ mux device, three in parallel
XMK1b q     qb    vss   vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ parallel copy
XMK1c q     qb    vss   vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ parallel copy
XMK2a q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8   w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ mux device, three in parallel
XMK2b q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8   w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ parallel copy
XMK2c q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8   w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ parallel copy
XMK3a qb    q     vss   vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ mux device, three in parallel
XMK3b qb    q     vss   vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ parallel copy
XMK3c qb    q     vss   vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ parallel copy
XMK4a qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8   w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ mux device, three in parallel
XMK4b qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8   w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ parallel copy
XMK4c qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8   w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68   $ parallel copy

* wire estimates
Cw_x    x     vss  2f                                                                                       $ route
Cw_ckr  ckr   vss  20f                                                                                      $ route
Cw_q    q     vss  15f                                                                                      $ route
Cw_qb   qb    vss  15f                                                                                      $ route

.ends tx_clock_delay
