* =============================================================================
* rx_trim_dac.spice -- sign and magnitude offset trim of one slicer
* =============================================================================

.subckt rx_trim_dac code6 code5 code4 code3 code2 code1 code0 trimp trimn vdd vss

* code buffers, the second inverter of each drives one ladder leg
XB0a  c0b  code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB0b  c0b  code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB0c  leg0 c0b   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 0.2 % of a leg
XB0d  leg0 c0b   vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ on-resistance near XB0c
XB1a  c1b  code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB1b  c1b  code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB1c  leg1 c1b   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 0.2 % of a leg
XB1d  leg1 c1b   vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ on-resistance near XB1c
XB2a  c2b  code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB2b  c2b  code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB2c  leg2 c2b   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 0.2 % of a leg
XB2d  leg2 c2b   vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ on-resistance near XB2c
XB3a  c3b  code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB3b  c3b  code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB3c  leg3 c3b   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 0.2 % of a leg
XB3d  leg3 c3b   vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ on-resistance near XB3c
XB4a  c4b  code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB4b  c4b  code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB4c  leg4 c4b   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 0.2 % of a leg
XB4d  leg4 c4b   vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ on-resistance near XB4c
XB5a  c5b  code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB5b  c5b  code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB5c  leg5 c5b   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ 0.2 % of a leg
XB5d  leg5 c5b   vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ on-resistance near XB5c

* R-2R ladder, 2R of 206 kohm
XL0   leg0 n0  vss sky130_fd_pr__res_xhigh_po_0p35 l=28    $ 2R leg
XL1   leg1 n1  vss sky130_fd_pr__res_xhigh_po_0p35 l=28    $ 2R leg
XL2   leg2 n2  vss sky130_fd_pr__res_xhigh_po_0p35 l=28    $ 2R leg
XL3   leg3 n3  vss sky130_fd_pr__res_xhigh_po_0p35 l=28    $ 2R leg
XL4   leg4 n4  vss sky130_fd_pr__res_xhigh_po_0p35 l=28    $ 2R leg
XL5   leg5 vm  vss sky130_fd_pr__res_xhigh_po_0p35 l=28    $ 2R leg
XT0   n0   vss vss sky130_fd_pr__res_xhigh_po_0p35 l=28    $ 2R termination
XS1   n0   n1  vss sky130_fd_pr__res_xhigh_po_0p35 l=14.01 $ R, heads counted
XS2   n1   n2  vss sky130_fd_pr__res_xhigh_po_0p35 l=14.01 $ R, heads counted
XS3   n2   n3  vss sky130_fd_pr__res_xhigh_po_0p35 l=14.01 $ R, heads counted
XS4   n3   n4  vss sky130_fd_pr__res_xhigh_po_0p35 l=14.01 $ R, heads counted
XS5   n4   vm  vss sky130_fd_pr__res_xhigh_po_0p35 l=14.01 $ R, heads counted

* output divider. A lower inp has more gain in the main pair, so the
* positive side (code6 low) is scaled by 1/1.16 to match the negative side.
XA    vm   vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1.33  $ 9.55 kohm, full scale 0.15 V
XA2   vm   ap  vss sky130_fd_pr__res_xhigh_po_0p35 l=7.22  $ 53 kohm, positive side at 0.86
XGa   ap   c6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3 % of XA2

* sign steering. Code6 low puts the magnitude on trimn, which raises the
* slicer threshold. The idle line goes to vss through the ladder's own output
* resistance, so both lines take the clock kick alike at every code.
XS6a  c6b   code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XS6b  c6b   code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XGp1  trimp code6 vm  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no DC current, minimum
XGp0  trimp c6b   zp  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no DC current, minimum
XGn1  trimn c6b   vm  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no DC current, minimum
XGn0  trimn code6 zn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no DC current, minimum
XZp   zp    vss   vss sky130_fd_pr__res_xhigh_po_0p35 l=1.15 $ 8.2 kohm, ladder output resistance
XZn   zn    vss   vss sky130_fd_pr__res_xhigh_po_0p35 l=1.15 $ 8.2 kohm, ladder output resistance

* kickback hold on the trim lines
XCp   trimp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
XCn   trimn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF

* wire estimates
Cw_trimp  trimp  vss 3f $ route to the slicer
Cw_trimn  trimn  vss 3f $ route to the slicer

.ends rx_trim_dac
