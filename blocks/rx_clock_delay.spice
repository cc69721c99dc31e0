* =============================================================================
* rx_clock_delay.spice -- 6-bit coded clock delay, loaded inverter chain
* =============================================================================

.subckt rx_clock_delay ck code5 code4 code3 code2 code1 code0 q vdd vss

* -----------------------------------------------------------------------------
* Code decode
* -----------------------------------------------------------------------------
* The three upper bits become seven thermometer lines t1..t7 (t_j high when
* code[5:3] >= j), each with its complement z_j. The three lower bits are only
* buffered (f_k true, g_k complement). All of it is static.
*
* The switch channels couple each clock edge into these lines, and a line that
* bounces changes the load that the edge sees. Each line has its own driver
* of about 500 ohm, which keeps the bounce small.

XF0an     g0     code0  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds g against the clock's coupling
XF0ap     g0     code0  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds g against the clock's coupling
XF0bn     f0     g0     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds f against the clock's coupling
XF0bp     f0     g0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds f against the clock's coupling
XF1an     g1     code1  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds g against the clock's coupling
XF1ap     g1     code1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds g against the clock's coupling
XF1bn     f1     g1     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds f against the clock's coupling
XF1bp     f1     g1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds f against the clock's coupling
XF2an     g2     code2  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds g against the clock's coupling
XF2ap     g2     code2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds g against the clock's coupling
XF2bn     f2     g2     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds f against the clock's coupling
XF2bp     f2     g2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds f against the clock's coupling

XD1a      d1m    code5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ three in series, static
XD1b      d1n    code4  d1m    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ three in series, static
XD1c      y1     code3  d1n    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ three in series, static
XD1d      y1     code5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, static
XD1e      y1     code4  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, static
XD1f      y1     code3  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, static
XD2a      d2m    code5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ two in series, static
XD2b      y2     code4  d2m    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ two in series, static
XD2c      y2     code5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, static
XD2d      y2     code4  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, static
XD3a      y3     code5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, static
XD3b      y3     code4  d3m    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ two in series, static
XD3c      d3m    code3  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ two in series, static
XD3d      d3n    code5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94     $ two in series, static
XD3e      y3     code4  d3n    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94     $ two in series, static
XD3f      y3     code3  d3n    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94     $ two in series, static
XD4n      y4     code5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, static
XD4p      y4     code5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ minimum, static
XD5a      d5m    code5  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ two in series, static
XD5b      y5     code4  d5m    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ two in series, static
XD5c      y5     code3  d5m    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ two in series, static
XD5d      y5     code5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ minimum ratio, static
XD5e      d5n    code4  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94     $ two in series, static
XD5f      y5     code3  d5n    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94     $ two in series, static
XD6a      y6     code5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ minimum ratio, static
XD6b      y6     code4  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ minimum ratio, static
XD6c      y6     code5  d6m    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ two in series, static
XD6d      d6m    code4  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ two in series, static
XD7a      y7     code5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ minimum ratio, static
XD7b      y7     code4  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ minimum ratio, static
XD7c      y7     code3  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ minimum ratio, static
XD7d      y7     code5  d7m    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ three in series, static
XD7e      d7m    code4  d7n    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ three in series, static
XD7f      d7n    code3  vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ three in series, static
XT1n      t1     y1     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds t against the clock's coupling
XT1p      t1     y1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds t against the clock's coupling
XZ1n      z1     t1     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds z against the clock's coupling
XZ1p      z1     t1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds z against the clock's coupling
XT2n      t2     y2     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds t against the clock's coupling
XT2p      t2     y2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds t against the clock's coupling
XZ2n      z2     t2     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds z against the clock's coupling
XZ2p      z2     t2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds z against the clock's coupling
XT3n      t3     y3     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds t against the clock's coupling
XT3p      t3     y3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds t against the clock's coupling
XZ3n      z3     t3     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds z against the clock's coupling
XZ3p      z3     t3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds z against the clock's coupling
XT4n      t4     y4     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds t against the clock's coupling
XT4p      t4     y4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds t against the clock's coupling
XZ4n      z4     t4     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds z against the clock's coupling
XZ4p      z4     t4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds z against the clock's coupling
XT5n      t5     y5     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds t against the clock's coupling
XT5p      t5     y5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds t against the clock's coupling
XZ5n      z5     t5     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds z against the clock's coupling
XZ5p      z5     t5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds z against the clock's coupling
XT6n      t6     y6     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds t against the clock's coupling
XT6p      t6     y6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds t against the clock's coupling
XZ6n      z6     t6     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds z against the clock's coupling
XZ6p      z6     t6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds z against the clock's coupling
XT7n      t7     y7     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds t against the clock's coupling
XT7p      t7     y7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds t against the clock's coupling
XZ7n      z7     t7     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ holds z against the clock's coupling
XZ7p      z7     t7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ holds z against the clock's coupling

* -----------------------------------------------------------------------------
* Delay chain
* -----------------------------------------------------------------------------
* Sixteen inverters, each output loaded by a bank of unit loads. A unit is a
* transmission gate to an NMOS and a PMOS gate capacitor, so that rising and
* falling nodes see the same charge. Units come in cells of two adjacent
* nodes with equal banks, so each clock edge passes one rising and one falling
* loaded node in every cell. Cells t1..t7 hold eight units a node and switch
* whole with their thermometer line. The fine cell holds 1, 2 and 4 units of
* code[2:0] and one unit held off, so that every cell has the same idle load.
* From fine code 7 to the next coarse code, seven units leave the fine cell
* and eight enter a coarse cell of the same make, so that step is one unit too.
*
* The inverter XPF between the halves swaps the parity of the second half.
* A loaded cell moves the clock's high time by a few picoseconds, one way in
* the first half and the other way in the second, and the coarse cells are
* turned on alternately in the two halves, so the duty cycle holds over the
* codes. The P/N ratio of 3.3 puts that shift near 2 ps a cell at every
* corner, with its sign at ss opposite to tt and ff.
*
* The parity node and the restore node carry eight held-off units, so every
* cell drives into a node loaded like a chain node and steps like the others.
* The first cell takes ck with no buffer ahead of it, which keeps q in phase
* with ck.

* cell t1
XI1n      n1     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI1p      n1     ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU1t1n    n1     t1     u1t1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t1
XU1t1p    n1     z1     u1t1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK1t1n    vss    u1t1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK1t1p    vdd    u1t1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n1     n1     vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next
XI2n      n2     n1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI2p      n2     n1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU2t1n    n2     t1     u2t1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t1
XU2t1p    n2     z1     u2t1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK2t1n    vss    u2t1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK2t1p    vdd    u2t1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n2     n2     vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next

* cell t3
XI3n      n3     n2     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI3p      n3     n2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU3t3n    n3     t3     u3t3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t3
XU3t3p    n3     z3     u3t3   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK3t3n    vss    u3t3   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK3t3p    vdd    u3t3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n3     n3     vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next
XI4n      n4     n3     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI4p      n4     n3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU4t3n    n4     t3     u4t3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t3
XU4t3p    n4     z3     u4t3   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK4t3n    vss    u4t3   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK4t3p    vdd    u4t3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n4     n4     vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next

* cell t5
XI5n      n5     n4     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI5p      n5     n4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU5t5n    n5     t5     u5t5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t5
XU5t5p    n5     z5     u5t5   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK5t5n    vss    u5t5   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK5t5p    vdd    u5t5   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n5     n5     vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next
XI6n      n6     n5     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI6p      n6     n5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU6t5n    n6     t5     u6t5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t5
XU6t5p    n6     z5     u6t5   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK6t5n    vss    u6t5   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK6t5p    vdd    u6t5   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n6     n6     vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next

* cell t7
XI7n      n7     n6     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI7p      n7     n6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU7t7n    n7     t7     u7t7   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t7
XU7t7p    n7     z7     u7t7   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK7t7n    vss    u7t7   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK7t7p    vdd    u7t7   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n7     n7     vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next
XI8n      n8     n7     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI8p      n8     n7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU8t7n    n8     t7     u8t7   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t7
XU8t7p    n8     z7     u8t7   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK8t7n    vss    u8t7   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK8t7p    vdd    u8t7   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n8     n8     vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next

* parity swap
XPFn      flip   n8     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ copy of a chain inverter
XPFp      flip   n8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ copy of a chain inverter
XUPFn     flip   vss    upf    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units held off, loads flip like a chain node
XUPFp     flip   vdd    upf    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate
XKPFn     vss    upf    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor
XKPFp     vdd    upf    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor
Cw_flip   flip   vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next

* cell fine
XI9n      n9     flip   vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI9p      n9     flip   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU9f0n    n9     f0     u9f0   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ 1 unit of code0
XU9f0p    n9     g0     u9f0   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ PMOS half of the same gate, full swing
XK9f0n    vss    u9f0   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ NMOS capacitor, loads the upper half of the swing
XK9f0p    vdd    u9f0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ PMOS capacitor, loads the lower half of the swing
XU9f1n    n9     f1     u9f1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 units of code1
XU9f1p    n9     g1     u9f1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK9f1n    vss    u9f1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK9f1p    vdd    u9f1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
XU9f2n    n9     f2     u9f2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 units of code2
XU9f2p    n9     g2     u9f2   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK9f2n    vss    u9f2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK9f2p    vdd    u9f2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
XU9dn     n9     vss    u9d    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ held off, same idle load as a coarse cell
XU9dp     n9     vdd    u9d    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ PMOS half of the same gate, full swing
XK9dn     vss    u9d    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ NMOS capacitor, loads the upper half of the swing
XK9dp     vdd    u9d    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ PMOS capacitor, loads the lower half of the swing
Cw_n9     n9     vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next
XI10n     n10    n9     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI10p     n10    n9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU10f0n   n10    f0     u10f0  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ 1 unit of code0
XU10f0p   n10    g0     u10f0  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ PMOS half of the same gate, full swing
XK10f0n   vss    u10f0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ NMOS capacitor, loads the upper half of the swing
XK10f0p   vdd    u10f0  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ PMOS capacitor, loads the lower half of the swing
XU10f1n   n10    f1     u10f1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 units of code1
XU10f1p   n10    g1     u10f1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK10f1n   vss    u10f1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK10f1p   vdd    u10f1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
XU10f2n   n10    f2     u10f2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 units of code2
XU10f2p   n10    g2     u10f2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK10f2n   vss    u10f2  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK10f2p   vdd    u10f2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
XU10dn    n10    vss    u10d   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ held off, same idle load as a coarse cell
XU10dp    n10    vdd    u10d   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ PMOS half of the same gate, full swing
XK10dn    vss    u10d   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ NMOS capacitor, loads the upper half of the swing
XK10dp    vdd    u10d   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ PMOS capacitor, loads the lower half of the swing
Cw_n10    n10    vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next

* cell t2
XI11n     n11    n10    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI11p     n11    n10    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU11t2n   n11    t2     u11t2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t2
XU11t2p   n11    z2     u11t2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK11t2n   vss    u11t2  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK11t2p   vdd    u11t2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n11    n11    vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next
XI12n     n12    n11    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI12p     n12    n11    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU12t2n   n12    t2     u12t2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t2
XU12t2p   n12    z2     u12t2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK12t2n   vss    u12t2  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK12t2p   vdd    u12t2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n12    n12    vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next

* cell t4
XI13n     n13    n12    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI13p     n13    n12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU13t4n   n13    t4     u13t4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t4
XU13t4p   n13    z4     u13t4  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK13t4n   vss    u13t4  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK13t4p   vdd    u13t4  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n13    n13    vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next
XI14n     n14    n13    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI14p     n14    n13    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU14t4n   n14    t4     u14t4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t4
XU14t4p   n14    z4     u14t4  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK14t4n   vss    u14t4  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK14t4p   vdd    u14t4  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n14    n14    vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next

* cell t6
XI15n     n15    n14    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI15p     n15    n14    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU15t6n   n15    t6     u15t6  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t6
XU15t6p   n15    z6     u15t6  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK15t6n   vss    u15t6  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK15t6p   vdd    u15t6  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n15    n15    vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next
XI16n     n16    n15    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ drives 8 units, about 5 ps a unit at tt
XI16p     n16    n15    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ P/N 3.3, smallest duty shift a cell over the corners
XU16t6n   n16    t6     u16t6  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units on t6
XU16t6p   n16    z6     u16t6  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate, full swing
XK16t6n   vss    u16t6  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor, loads the upper half of the swing
XK16t6p   vdd    u16t6  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor, loads the lower half of the swing
Cw_n16    n16    vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next

* -----------------------------------------------------------------------------
* Output driver
* -----------------------------------------------------------------------------
* Two chain inverters, the first into a node loaded like a chain node, keep
* the large driver out of the last cell's step.
XR1n      r1     n16    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ copy of a chain inverter
XR1p      r1     n16    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ copy of a chain inverter
XUR1n     r1     vss    ur1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units held off, loads r1 like a chain node
XUR1p     r1     vdd    ur1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the same gate
XKR1n     vss    ur1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS capacitor
XKR1p     vdd    ur1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS capacitor
Cw_r1     r1     vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next
XR2n      r2     r1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ copy of a chain inverter
XR2p      r2     r1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98        $ copy of a chain inverter
Cw_r2     r2     vss    1f                                                                                     $ wire estimate, the short hop from one chain inverter to the next
XOn       q      r2     vss    vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ three multiplexer inputs and 20 fF of route
XOp       q      r2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58          $ rise matched to fall

* wire estimates
Cw_q      q      vss    20f                                                                                    $ route to three multiplexers
Cw_t1     t1     vss    8f                                                                                     $ each thermometer line runs along the chain
Cw_t2     t2     vss    8f                                                                                     $ wire estimate, the line runs along the chain to its cells
Cw_t3     t3     vss    8f                                                                                     $ wire estimate, the line runs along the chain to its cells
Cw_t4     t4     vss    8f                                                                                     $ wire estimate, the line runs along the chain to its cells
Cw_t5     t5     vss    8f                                                                                     $ wire estimate, the line runs along the chain to its cells
Cw_t6     t6     vss    8f                                                                                     $ wire estimate, the line runs along the chain to its cells
Cw_t7     t7     vss    8f                                                                                     $ wire estimate, the line runs along the chain to its cells
Cw_z1     z1     vss    8f                                                                                     $ wire estimate, the line runs along the chain to its cells
Cw_z2     z2     vss    8f                                                                                     $ wire estimate, the line runs along the chain to its cells
Cw_z3     z3     vss    8f                                                                                     $ wire estimate, the line runs along the chain to its cells
Cw_z4     z4     vss    8f                                                                                     $ wire estimate, the line runs along the chain to its cells
Cw_z5     z5     vss    8f                                                                                     $ wire estimate, the line runs along the chain to its cells
Cw_z6     z6     vss    8f                                                                                     $ wire estimate, the line runs along the chain to its cells
Cw_z7     z7     vss    8f                                                                                     $ wire estimate, the line runs along the chain to its cells

.ends rx_clock_delay
