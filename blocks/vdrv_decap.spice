* =============================================================================
* vdrv_decap.spice -- damped decoupling of the 0.4 V rail
* =============================================================================

.subckt vdrv_decap vdrv vss

* A thin-oxide gate at 0.4 V sits below threshold, so the capacitor is a PMOS
* in accumulation: gate on the rail, n-well and diffusions on ground.
XR1  vdrv top sky130_fd_pr__res_generic_po w=12 l=1 $ 4 ohm, eight wires give 0.5 ohm against 0.5 nH
XM1  vss top vss vss sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1 m=1400 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 179 fF each, 250 pF in all

.ends vdrv_decap
