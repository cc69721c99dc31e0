* The cells of bench fext
* tx_final_mux
.subckt tx_final_mux d0 d1 ck ckb q qb vdd vss
.ends tx_final_mux

* tx_driver
.subckt tx_driver a ab b bb code4 code3 code2 code1 code0 pad vdrv vdd vss
.ends tx_driver
