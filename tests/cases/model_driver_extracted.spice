* =============================================================================
* model_driver_extracted.spice -- tx_driver sub-drivers as Magic extracts them
* =============================================================================
* Written by hand for the unit probe tests. Devices carry Magic's names, O0 is
* split over two lines, E1's diffusions are listed pad first, and a decoupling
* device sits on VDRV away from the pad.

.subckt tx_driver a ab b bb code4 code3 code2 code1 code0 pad vdrv vdd vss
X0 codet4 codeb4 vss vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.06615 ps=0.7875 w=0.42 l=0.15 m=16
X1 e0_g e0_3 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.266 pd=2.18 as=0.399 ps=3.27 w=1.9 l=0.15 m=4
X32 vdrv o1_g pad vss sky130_fd_pr__nfet_01v8 ad=0.1984 pd=1.73714 as=0.1736 ps=1.52 w=1.24 l=0.15 m=14
X33 pad e1_g vdrv vss sky130_fd_pr__nfet_01v8 ad=0.1736 pd=1.52 as=0.1736 ps=1.52 w=1.24 l=0.15 m=12
X35 vdrv e0_g pad vss sky130_fd_pr__nfet_01v8 ad=0.1736 pd=1.52 as=0.1736 ps=1.52 w=1.24 l=0.15 m=12
X36 vdrv o0_g pad vss sky130_fd_pr__nfet_01v8 ad=0.1984 pd=1.73714 as=0.1736 ps=1.52 w=1.24 l=0.15 m=8
X37 vdrv o0_g pad vss sky130_fd_pr__nfet_01v8 ad=0.1984 pd=1.73714 as=0.1736 ps=1.52 w=1.24 l=0.15 m=6
X41 vss e0_3 e0_g vss sky130_fd_pr__nfet_01v8 ad=0.105 pd=1.17 as=0.07 ps=0.78 w=0.5 l=0.15 m=4
X90 vss vdrv vss vss sky130_fd_pr__pfet_01v8 w=5 l=5 m=4
Cw419 e0_g pad 7.5508e-16
Cw565 pad vdrv 2.29563e-14
.ends tx_driver
