* =============================================================================
* clock_termination.spice -- shunt termination of the clock trace
* =============================================================================

.subckt clock_termination w vss

XR1  w vss vss sky130_fd_pr__res_high_po w=5.73 l=2.10 $ 192 ohm, three give the trace's 63.8 ohm
XR2  w vss vss sky130_fd_pr__res_high_po w=5.73 l=2.10 $ 192 ohm, three give the trace's 63.8 ohm
XR3  w vss vss sky130_fd_pr__res_high_po w=5.73 l=2.10 $ 192 ohm, three give the trace's 63.8 ohm

.ends clock_termination
