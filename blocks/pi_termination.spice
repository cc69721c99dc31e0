* =============================================================================
* pi_termination.spice -- pi termination of one coupled pair
* =============================================================================

.subckt pi_termination w0 w1 vss

* shunts to ground, heads counted
XR1  w0 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.40 $ 152 ohm, two make the 76 ohm shunt
XR2  w0 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.40 $ 152 ohm, two make the 76 ohm shunt
XR3  w1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.40 $ 152 ohm, two make the 76 ohm shunt
XR4  w1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.40 $ 152 ohm, two make the 76 ohm shunt

* bridge, 2 Ze Zo / (Ze - Zo)
XR5  w0 w1  vss sky130_fd_pr__res_high_po w=5.73 l=4.37 $ 320 ohm from the 76.0 and 51.5 ohm modes at 1 GHz

.ends pi_termination
