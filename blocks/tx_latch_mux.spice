* =============================================================================
* tx_latch_mux.spice -- half-rate 2:1 latch-mux of the serializer
* =============================================================================

.subckt tx_latch_mux d0 d1 ck ckb q vdd vss

* -----------------------------------------------------------------------------
* latch 0, transparent while ck is high
* -----------------------------------------------------------------------------
XM1  p1 d0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 Gb/s at most
XM2  x0 ckb p1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM3  x0 ck  n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM4  n1 d0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM5  y0 x0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives keeper only
XM6  y0 x0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives keeper only

* keeper 0, on while ck is low
XM7  p2 y0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off during write
XM8  x0 ck  p2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM9  x0 ckb n2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM10 n2 y0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off during write

* -----------------------------------------------------------------------------
* latch 1, transparent while ck is low
* -----------------------------------------------------------------------------
XM11 p3 d1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 Gb/s at most
XM12 x1 ck  p3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM13 x1 ckb n3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM14 n3 d1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM15 y1 x1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives keeper only
XM16 y1 x1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives keeper only

* keeper 1, on while ck is high
XM17 p4 y1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off during write
XM18 x1 ckb p4  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM19 x1 ck  n4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM20 n4 y1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off during write

* -----------------------------------------------------------------------------
* output mux
* -----------------------------------------------------------------------------
* Each tristate reads the inverted storage node of its latch and is enabled
* only while that latch is opaque, so q never follows a changing input.

* latch 0 to q while ck is low
XM21 p5 x0  vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up, balances rise and fall
XM22 q  ck  p5  vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up, balances rise and fall
XM23 q  ckb n5  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 Gb/s into the final latch at the slow corner
XM24 n5 x0  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 Gb/s into the final latch at the slow corner

* latch 1 to q while ck is high
XM25 p6 x1  vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up, balances rise and fall
XM26 q  ckb p6  vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up, balances rise and fall
XM27 q  ck  n6  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 Gb/s into the final latch at the slow corner
XM28 n6 x1  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 Gb/s into the final latch at the slow corner

Cw_q q vss 2f  $ wire estimate

.ends tx_latch_mux
