* =============================================================================
* tx_driver_straps.spice -- drawn driver with its strap resistance
* =============================================================================
* Written by layout/tx_driver.tcl from the drawing; do not edit. The VDRV and
* pad resistors hold the straps and the sub-drivers' diffusion contacts, and
* the VGL resistor one pull-down's path and drain contacts.

.subckt tx_driver_straps a ab b bb code4 code3 code2 code1 code0 pad vdrv vgl vdd vss
Rvdrv   vdrv      vdrv_cell  2.3876
Rvgl    vgl       vgl_cell   13.3436
Rvss    vss       vss_cell   0.0441
Rpad    pad_cell  pad        2.0774
Xcell   a ab b bb code4 code3 code2 code1 code0 pad_cell vdrv_cell vgl_cell vdd vss_cell  tx_driver
.ends tx_driver_straps
