* The cells of bench fext
* tx_driver, extracted by the project
* tx_driver
.subckt tx_driver a ab b bb code4 code3 code2 code1 code0 pad vdrv vgl vdd vss
.ends tx_driver

* tx_gate_bias
.subckt tx_gate_bias vgl vdrv vdd vss
.ends tx_gate_bias
