* =============================================================================
* tx_driver.spice -- encoded low-swing driver of one wire
* =============================================================================

.subckt tx_driver a ab b bb code4 code3 code2 code1 code0 pad vdrv vgl vdd vss

* -----------------------------------------------------------------------------
* code buffers
* -----------------------------------------------------------------------------
* Every edge of a bank node kicks the switch gates, so each bit's buffers carry
* one finger for each unit of a bank. The bounce per unit is then the same for
* every bit and the bank stays binary.
XC0A    codeb0  code0   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger a unit, 1 unit
XC0B    codeb0  code0   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ code buffer pull-up, 2x the pull-down
XC0C    codet0  codeb0  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter, true code
XC0D    codet0  codeb0  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter pull-up, 2x
XC1A    codeb1  code1   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ one finger a unit, 2 units
XC1B    codeb1  code1   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=2 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ code buffer pull-up, 2x the pull-down
XC1C    codet1  codeb1  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ second inverter, true code
XC1D    codet1  codeb1  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=2 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ second inverter pull-up, 2x
XC2A    codeb2  code2   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.0609 as=0.09135 pd=0.71 ps=1.065 $ one finger a unit, 4 units
XC2B    codeb2  code2   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=4 ad=0.1218 as=0.1827 pd=1.13 ps=1.695 $ code buffer pull-up, 2x the pull-down
XC2C    codet2  codeb2  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.0609 as=0.09135 pd=0.71 ps=1.065 $ second inverter, true code
XC2D    codet2  codeb2  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=4 ad=0.1218 as=0.1827 pd=1.13 ps=1.695 $ second inverter pull-up, 2x
XC3A    codeb3  code3   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.0609 as=0.07612 pd=0.71 ps=0.8875 $ one finger a unit, 8 units
XC3B    codeb3  code3   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=8 ad=0.1218 as=0.1522 pd=1.13 ps=1.412 $ code buffer pull-up, 2x the pull-down
XC3C    codet3  codeb3  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.0609 as=0.07612 pd=0.71 ps=0.8875 $ second inverter, true code
XC3D    codet3  codeb3  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=8 ad=0.1218 as=0.1522 pd=1.13 ps=1.412 $ second inverter pull-up, 2x
XC4A    codeb4  code4   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.0609 as=0.06851 pd=0.71 ps=0.7987 $ one finger a unit, 16 units
XC4B    codeb4  code4   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=16 ad=0.1218 as=0.137 pd=1.13 ps=1.271 $ code buffer pull-up, 2x the pull-down
XC4C    codet4  codeb4  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.0609 as=0.06851 pd=0.71 ps=0.7987 $ second inverter, true code
XC4D    codet4  codeb4  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=16 ad=0.1218 as=0.137 pd=1.13 ps=1.271 $ second inverter pull-up, 2x

* -----------------------------------------------------------------------------
* predriver E0, even part of a
* -----------------------------------------------------------------------------
* All four predrivers are the same circuit, so code zero is zero modal delay.
* A bank of 31 transmission-gate units hangs on the second stage. A unit that
* is on adds its channel and far diffusion to the node, and the even banks are
* held off. With the partner wire high, the odd mode at the pads follows the
* code only about half as far as with it low, so the units are sized for the
* partner-high edges at ff, where the range is least. The largest step then
* lies on the partner-low falling edges at ss, close to its limit.
*
* In the drawing every far node but bit 0's serves two gates, so bit 0 is
* narrower to keep its weight binary. Bit 4 weighed about 1 % heavy in the
* extracted bank and is a little narrower too.
*
* The last stage swings the sub-driver gate between vdd and vgl, the gate
* voltage at which a unit at the low pad level carries about 2 % of its
* current, so the whole edge is spent where current follows the gate nearly
* linearly. Its pull-up and pull-down are both triode switches, so a unit
* turning off mirrors the unit turning on in the exchange of a partner edge.
* The pull-down to vgl is a low-threshold PMOS with its well on the gate node,
* the only kit device that keeps overdrive at vgl. Its gate needs the
* complement of the pull-up's, so the pull-up is reached through a pass gate
* and the pull-down through an inverter of equal delay.
XE01N   e0_1    a       vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage, fan-out 3
XE01P   e0_1    a       vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2.4 times the pull-down, equal edges
XE02N   e0_2    e0_1    vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=3 ad=0.1933 as=0.1933 pd=1.72 ps=1.72 $ bank driver, 1.3 ps a unit at tt
XE02P   e0_2    e0_1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 m=3 ad=0.464 as=0.464 pd=3.587 ps=3.587 $ 2.4 times the pull-down, equal edges
XE03N   e0_3    e0_2    vss     vss  sky130_fd_pr__nfet_01v8 w=1.63 l=0.15 nf=1 m=2 ad=0.2282 as=0.4564 pd=1.91 ps=3.82 $ sets turn-on timing against turn-off
XE03P   e0_3    e0_2    vdd     vdd  sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 m=2 ad=0.522 as=1.044 pd=3.89 ps=7.78 $ 1.5 times the first form, keeps the code steps at ss
XE04T   e0_u    vdd     e0_3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, matches the inverter delay
XE04S   e0_u    vss     e0_3    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of the pass gate
XE04IN  e0_d    e0_3    vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=3 ad=0.1933 as=0.1933 pd=1.72 ps=1.72 $ turns the pull-down on, sets turn-off timing
XE04IP  e0_d    e0_3    vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 m=3 ad=0.464 as=0.464 pd=3.587 ps=3.587 $ releases the pull-down ahead of the pull-up
XE04P   e0_g    e0_u    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 m=4 ad=0.2755 as=0.4132 pd=2.19 ps=3.285 $ triode switch to vdd, 50 ps gate edge at tt
XE04L   vgl     e0_d    e0_g    e0_g  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=16 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ triode switch to vgl, well on the gate node
XE0S0N  e0_2    vss     e0_k0   vss  sky130_fd_pr__nfet_01v8 w=0.495 l=0.15 nf=1 ad=0.1435 as=0.1435 pd=1.57 ps=1.57 $ bit 0, narrower for its unshared far diffusion
XE0S0P  e0_2    vdd     e0_k0   vdd  sky130_fd_pr__pfet_01v8 w=0.495 l=0.15 nf=1 ad=0.1435 as=0.1435 pd=1.57 ps=1.57 $ PMOS half of the same units
XE0S1N  e0_2    vss     e0_k1   vss  sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 nf=1 m=2 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ 2 units, 0.595 um for the partner-high range at ff
XE0S1P  e0_2    vdd     e0_k1   vdd  sky130_fd_pr__pfet_01v8 w=0.595 l=0.15 nf=1 m=2 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ PMOS half of the same units
XE0S2N  e0_2    vss     e0_k2   vss  sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 nf=1 m=4 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ 4 units
XE0S2P  e0_2    vdd     e0_k2   vdd  sky130_fd_pr__pfet_01v8 w=0.595 l=0.15 nf=1 m=4 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ PMOS half of the same units
XE0S3N  e0_2    vss     e0_k3   vss  sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 nf=1 m=8 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ 8 units
XE0S3P  e0_2    vdd     e0_k3   vdd  sky130_fd_pr__pfet_01v8 w=0.595 l=0.15 nf=1 m=8 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ PMOS half of the same units
XE0S4N  e0_2    vss     e0_k4   vss  sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 nf=1 m=16 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ 16 units, 1 % narrower, it weighed 1 % heavy drawn
XE0S4P  e0_2    vdd     e0_k4   vdd  sky130_fd_pr__pfet_01v8 w=0.59 l=0.15 nf=1 m=16 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ PMOS half of the same units

* -----------------------------------------------------------------------------
* predriver E1, even part of b
* -----------------------------------------------------------------------------
XE11N   e1_1    b       vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the E0 stage, equal delay at code zero
XE11P   e1_1    b       vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ copy of the E0 stage, equal delay at code zero
XE12N   e1_2    e1_1    vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=3 ad=0.1933 as=0.1933 pd=1.72 ps=1.72 $ copy of the E0 stage, equal delay at code zero
XE12P   e1_2    e1_1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 m=3 ad=0.464 as=0.464 pd=3.587 ps=3.587 $ copy of the E0 stage, equal delay at code zero
XE13N   e1_3    e1_2    vss     vss  sky130_fd_pr__nfet_01v8 w=1.63 l=0.15 nf=1 m=2 ad=0.2282 as=0.4564 pd=1.91 ps=3.82 $ copy of the E0 stage, equal delay at code zero
XE13P   e1_3    e1_2    vdd     vdd  sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 m=2 ad=0.522 as=1.044 pd=3.89 ps=7.78 $ copy of the E0 stage, equal delay at code zero
XE14T   e1_u    vdd     e1_3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the E0 stage, equal delay at code zero
XE14S   e1_u    vss     e1_3    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the E0 stage, equal delay at code zero
XE14IN  e1_d    e1_3    vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=3 ad=0.1933 as=0.1933 pd=1.72 ps=1.72 $ copy of the E0 stage, equal delay at code zero
XE14IP  e1_d    e1_3    vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 m=3 ad=0.464 as=0.464 pd=3.587 ps=3.587 $ copy of the E0 stage, equal delay at code zero
XE14P   e1_g    e1_u    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 m=4 ad=0.2755 as=0.4132 pd=2.19 ps=3.285 $ copy of the E0 stage, equal delay at code zero
XE14L   vgl     e1_d    e1_g    e1_g  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=16 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ copy of the E0 stage, equal delay at code zero
XE1S0N  e1_2    vss     e1_k0   vss  sky130_fd_pr__nfet_01v8 w=0.495 l=0.15 nf=1 ad=0.1435 as=0.1435 pd=1.57 ps=1.57 $ copy of the E0 bank bit, same load
XE1S0P  e1_2    vdd     e1_k0   vdd  sky130_fd_pr__pfet_01v8 w=0.495 l=0.15 nf=1 ad=0.1435 as=0.1435 pd=1.57 ps=1.57 $ PMOS half of the same units
XE1S1N  e1_2    vss     e1_k1   vss  sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 nf=1 m=2 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ copy of the E0 bank bit, same load
XE1S1P  e1_2    vdd     e1_k1   vdd  sky130_fd_pr__pfet_01v8 w=0.595 l=0.15 nf=1 m=2 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ PMOS half of the same units
XE1S2N  e1_2    vss     e1_k2   vss  sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 nf=1 m=4 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ copy of the E0 bank bit, same load
XE1S2P  e1_2    vdd     e1_k2   vdd  sky130_fd_pr__pfet_01v8 w=0.595 l=0.15 nf=1 m=4 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ PMOS half of the same units
XE1S3N  e1_2    vss     e1_k3   vss  sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 nf=1 m=8 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ copy of the E0 bank bit, same load
XE1S3P  e1_2    vdd     e1_k3   vdd  sky130_fd_pr__pfet_01v8 w=0.595 l=0.15 nf=1 m=8 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ PMOS half of the same units
XE1S4N  e1_2    vss     e1_k4   vss  sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 nf=1 m=16 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ copy of the E0 bank bit, same load
XE1S4P  e1_2    vdd     e1_k4   vdd  sky130_fd_pr__pfet_01v8 w=0.59 l=0.15 nf=1 m=16 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ PMOS half of the same units

* -----------------------------------------------------------------------------
* predriver O0, odd part of a, delayed
* -----------------------------------------------------------------------------
XO01N   o0_1    a       vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the E0 stage, equal delay at code zero
XO01P   o0_1    a       vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ copy of the E0 stage, equal delay at code zero
XO02N   o0_2    o0_1    vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=3 ad=0.1933 as=0.1933 pd=1.72 ps=1.72 $ copy of the E0 stage, equal delay at code zero
XO02P   o0_2    o0_1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 m=3 ad=0.464 as=0.464 pd=3.587 ps=3.587 $ copy of the E0 stage, equal delay at code zero
XO03N   o0_3    o0_2    vss     vss  sky130_fd_pr__nfet_01v8 w=1.63 l=0.15 nf=1 m=2 ad=0.2282 as=0.4564 pd=1.91 ps=3.82 $ copy of the E0 stage, equal delay at code zero
XO03P   o0_3    o0_2    vdd     vdd  sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 m=2 ad=0.522 as=1.044 pd=3.89 ps=7.78 $ copy of the E0 stage, equal delay at code zero
XO04T   o0_u    vdd     o0_3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the E0 stage, equal delay at code zero
XO04S   o0_u    vss     o0_3    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the E0 stage, equal delay at code zero
XO04IN  o0_d    o0_3    vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=3 ad=0.1933 as=0.1933 pd=1.72 ps=1.72 $ copy of the E0 stage, equal delay at code zero
XO04IP  o0_d    o0_3    vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 m=3 ad=0.464 as=0.464 pd=3.587 ps=3.587 $ copy of the E0 stage, equal delay at code zero
XO04P   o0_g    o0_u    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 m=4 ad=0.2755 as=0.4132 pd=2.19 ps=3.285 $ copy of the E0 stage, equal delay at code zero
XO04L   vgl     o0_d    o0_g    o0_g  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=16 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ copy of the E0 stage, equal delay at code zero
XO0S0N  o0_2    codet0  o0_k0   vss  sky130_fd_pr__nfet_01v8 w=0.495 l=0.15 nf=1 ad=0.1435 as=0.1435 pd=1.57 ps=1.57 $ copy of the E0 bank bit, same load
XO0S0P  o0_2    codeb0  o0_k0   vdd  sky130_fd_pr__pfet_01v8 w=0.495 l=0.15 nf=1 ad=0.1435 as=0.1435 pd=1.57 ps=1.57 $ PMOS half of the same units
XO0S1N  o0_2    codet1  o0_k1   vss  sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 nf=1 m=2 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ copy of the E0 bank bit, same load
XO0S1P  o0_2    codeb1  o0_k1   vdd  sky130_fd_pr__pfet_01v8 w=0.595 l=0.15 nf=1 m=2 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ PMOS half of the same units
XO0S2N  o0_2    codet2  o0_k2   vss  sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 nf=1 m=4 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ copy of the E0 bank bit, same load
XO0S2P  o0_2    codeb2  o0_k2   vdd  sky130_fd_pr__pfet_01v8 w=0.595 l=0.15 nf=1 m=4 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ PMOS half of the same units
XO0S3N  o0_2    codet3  o0_k3   vss  sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 nf=1 m=8 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ copy of the E0 bank bit, same load
XO0S3P  o0_2    codeb3  o0_k3   vdd  sky130_fd_pr__pfet_01v8 w=0.595 l=0.15 nf=1 m=8 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ PMOS half of the same units
XO0S4N  o0_2    codet4  o0_k4   vss  sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 nf=1 m=16 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ copy of the E0 bank bit, same load
XO0S4P  o0_2    codeb4  o0_k4   vdd  sky130_fd_pr__pfet_01v8 w=0.59 l=0.15 nf=1 m=16 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ PMOS half of the same units

* -----------------------------------------------------------------------------
* predriver O1, odd part of b, from the complement, delayed
* -----------------------------------------------------------------------------
XO11N   o1_1    bb      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the E0 stage, equal delay at code zero
XO11P   o1_1    bb      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ copy of the E0 stage, equal delay at code zero
XO12N   o1_2    o1_1    vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=3 ad=0.1933 as=0.1933 pd=1.72 ps=1.72 $ copy of the E0 stage, equal delay at code zero
XO12P   o1_2    o1_1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 m=3 ad=0.464 as=0.464 pd=3.587 ps=3.587 $ copy of the E0 stage, equal delay at code zero
XO13N   o1_3    o1_2    vss     vss  sky130_fd_pr__nfet_01v8 w=1.63 l=0.15 nf=1 m=2 ad=0.2282 as=0.4564 pd=1.91 ps=3.82 $ copy of the E0 stage, equal delay at code zero
XO13P   o1_3    o1_2    vdd     vdd  sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 m=2 ad=0.522 as=1.044 pd=3.89 ps=7.78 $ copy of the E0 stage, equal delay at code zero
XO14T   o1_u    vdd     o1_3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the E0 stage, equal delay at code zero
XO14S   o1_u    vss     o1_3    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the E0 stage, equal delay at code zero
XO14IN  o1_d    o1_3    vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=3 ad=0.1933 as=0.1933 pd=1.72 ps=1.72 $ copy of the E0 stage, equal delay at code zero
XO14IP  o1_d    o1_3    vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 m=3 ad=0.464 as=0.464 pd=3.587 ps=3.587 $ copy of the E0 stage, equal delay at code zero
XO14P   o1_g    o1_u    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 m=4 ad=0.2755 as=0.4132 pd=2.19 ps=3.285 $ copy of the E0 stage, equal delay at code zero
XO14L   vgl     o1_d    o1_g    o1_g  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=16 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ copy of the E0 stage, equal delay at code zero
XO1S0N  o1_2    codet0  o1_k0   vss  sky130_fd_pr__nfet_01v8 w=0.495 l=0.15 nf=1 ad=0.1435 as=0.1435 pd=1.57 ps=1.57 $ copy of the E0 bank bit, same load
XO1S0P  o1_2    codeb0  o1_k0   vdd  sky130_fd_pr__pfet_01v8 w=0.495 l=0.15 nf=1 ad=0.1435 as=0.1435 pd=1.57 ps=1.57 $ PMOS half of the same units
XO1S1N  o1_2    codet1  o1_k1   vss  sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 nf=1 m=2 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ copy of the E0 bank bit, same load
XO1S1P  o1_2    codeb1  o1_k1   vdd  sky130_fd_pr__pfet_01v8 w=0.595 l=0.15 nf=1 m=2 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ PMOS half of the same units
XO1S2N  o1_2    codet2  o1_k2   vss  sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 nf=1 m=4 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ copy of the E0 bank bit, same load
XO1S2P  o1_2    codeb2  o1_k2   vdd  sky130_fd_pr__pfet_01v8 w=0.595 l=0.15 nf=1 m=4 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ PMOS half of the same units
XO1S3N  o1_2    codet3  o1_k3   vss  sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 nf=1 m=8 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ copy of the E0 bank bit, same load
XO1S3P  o1_2    codeb3  o1_k3   vdd  sky130_fd_pr__pfet_01v8 w=0.595 l=0.15 nf=1 m=8 ad=0.1725 as=0.1725 pd=1.77 ps=1.77 $ PMOS half of the same units
XO1S4N  o1_2    codet4  o1_k4   vss  sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 nf=1 m=16 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ copy of the E0 bank bit, same load
XO1S4P  o1_2    codeb4  o1_k4   vdd  sky130_fd_pr__pfet_01v8 w=0.59 l=0.15 nf=1 m=16 ad=0.1711 as=0.1711 pd=1.76 ps=1.76 $ PMOS half of the same units

* -----------------------------------------------------------------------------
* input dummies
* -----------------------------------------------------------------------------
* Copies of the input stage give a, ab, b and bb two stage inputs each, so the
* true and complement nets of the pair carry equal loads.
XDBN    db_1    b       vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the input stage
XDBP    db_1    b       vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ copy of the input stage
XDBBN   dbb_1   bb      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the input stage
XDBBP   dbb_1   bb      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ copy of the input stage
XDA0N   da0_1   ab      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the input stage
XDA0P   da0_1   ab      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ copy of the input stage
XDA1N   da1_1   ab      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the input stage
XDA1P   da1_1   ab      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ copy of the input stage

* -----------------------------------------------------------------------------
* sub-drivers, 1.24 um fingers
* -----------------------------------------------------------------------------
* The odd units have 14 fingers and the even units 12, the ratio that keeps a
* wire's level still when its partner flips. Two gate-only fingers on each even
* gate give every predriver the same load.
XE0D    vdrv    e0_g    pad     vss  sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 m=12 ad=0.1798 as=0.2098 pd=1.53 ps=1.785 $ even unit, about 70 ohm on at tt
XE0X    pad     e0_g    pad     vss  sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 m=2 ad=0.1798 as=0.3596 pd=1.53 ps=3.06 $ gate load only
XE1D    vdrv    e1_g    pad     vss  sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 m=12 ad=0.1798 as=0.2098 pd=1.53 ps=1.785 $ even unit, copy of E0
XE1X    pad     e1_g    pad     vss  sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 m=2 ad=0.1798 as=0.3596 pd=1.53 ps=3.06 $ gate load only, copy of E0
XO0D    vdrv    o0_g    pad     vss  sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 m=14 ad=0.1798 as=0.2055 pd=1.53 ps=1.749 $ odd unit, 7/6 of the even conductance
XO1D    vdrv    o1_g    pad     vss  sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 m=14 ad=0.1798 as=0.2055 pd=1.53 ps=1.749 $ odd unit, copy of O0

.ends tx_driver
