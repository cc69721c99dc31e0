* tx_driver_straps with the gate-low rail

.subckt tx_driver_straps a ab b bb code4 code3 code2 code1 code0
+ pad vdrv vgl vdd vss
Rvdrv   vdrv      vdrv_cell  2.4
Xcell   a ab b bb code4 code3 code2 code1 code0 pad vdrv_cell vgl vdd vss  tx_driver
.ends tx_driver_straps
