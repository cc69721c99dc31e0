* =============================================================================
* pad_esd.spice -- signal pad with ESD diodes to both rails
* =============================================================================

.subckt pad_esd pad vdd vss

* three 1 x 20 um stripes each
XD1     vss pad sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=126 $ 77 fF at 0.2 V, pad to ground
XD2     pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=60 perim=126 $ 38 fF at 0.2 V, pad to vdd

Cw_pad  pad vss 85f $ pad, bump and route metal estimate

.ends pad_esd
