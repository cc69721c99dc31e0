* =============================================================================
* rx_reference.spice -- slicer reference divider from the driver rail
* =============================================================================

.subckt rx_reference vdrv short vref vdd vss

* vref / vdrv at each tap; edit here, the arms follow. The three arms share one
* poly width and always add up to 20 kohm (1477 ohm/um plus 40 ohm of heads),
* so the ratios hold at every corner and the current stays at 20 uA.
.param long_ratio  = 0.28
.param short_ratio = 0.41

* divider
XRu  vdrv  tshort vss sky130_fd_pr__res_xhigh_po_1p41 l={13.54*(1-short_ratio)-0.027}          $ 11.8 kohm
XRm  tshort tlong vss sky130_fd_pr__res_xhigh_po_1p41 l={13.54*(short_ratio-long_ratio)-0.027} $ 2.6 kohm
XRl  tlong vss    vss sky130_fd_pr__res_xhigh_po_1p41 l={13.54*long_ratio-0.027}               $ 5.6 kohm, 30 mm mid-level

* tap select
* The switches carry no DC current, so their on-resistance only adds to the
* filter's and never moves vref.
XNi  longsel short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ static select
XPi  longsel short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2   $ static select
XNl  tlong  longsel vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 1 kohm at 0.1 V
XNs  tshort short   vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 1 kohm at 0.2 V

* filter and kickback hold
XCf  vref vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, 20 ns with 5 kohm

* wire estimates
Cw_t  tshort vss 2f $ route
Cw_v  vref   vss 5f $ route to the slicers

.ends rx_reference
