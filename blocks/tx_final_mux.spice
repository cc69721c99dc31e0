* =============================================================================
* tx_final_mux.spice -- half-rate 2:1 final stage, true and complement
* =============================================================================

.subckt tx_final_mux d0 d1 ck ckb q qb vdd vss

* -----------------------------------------------------------------------------
* local clock pair
* -----------------------------------------------------------------------------
XB1   cki  ckb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ eight tristate and four latch clock gates
XB2   cki  ckb  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eight tristate and four latch clock gates
XB3   ckib ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ eight tristate and four latch clock gates
XB4   ckib ck   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eight tristate and four latch clock gates

* -----------------------------------------------------------------------------
* latch 0, transparent while cki is high
* -----------------------------------------------------------------------------
XL01  p01  d0   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up, setup at the slow corner
XL02  x0   ckib p01  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up, setup at the slow corner
XL03  x0   cki  n01  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XL04  n01  d0   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XL05  y0   x0   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the complement mux and z
XL06  y0   x0   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the complement mux and z
XL07  z0   y0   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives true mux
XL08  z0   y0   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives true mux

* keeper 0, on while cki is low
XK01  p02  y0   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XK02  x0   cki  p02  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XK03  x0   ckib n02  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XK04  n02  y0   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper

* -----------------------------------------------------------------------------
* latch 1, transparent while cki is low
* -----------------------------------------------------------------------------
XL11  p11  d1   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up, setup at the slow corner
XL12  x1   cki  p11  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up, setup at the slow corner
XL13  x1   ckib n11  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XL14  n11  d1   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XL15  y1   x1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the complement mux and z
XL16  y1   x1   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the complement mux and z
XL17  z1   y1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives true mux
XL18  z1   y1   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives true mux

* keeper 1, on while cki is high
XK11  p12  y1   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XK12  x1   ckib p12  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XK13  x1   cki  n12  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XK14  n12  y1   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper

* -----------------------------------------------------------------------------
* true and complement muxes
* -----------------------------------------------------------------------------
* Two identical muxes read the buffered opposite nodes of the same latches,
* and each tristate is enabled only while its latch is opaque

* true, latch 0 while cki is low, latch 1 while cki is high
XT01  pT0  z0   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up, 2.4 times the pull-down
XT02  m    cki  pT0  vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up, 2.4 times the pull-down
XT03  m    ckib nT0  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked pull-down, drives the mid buffer
XT04  nT0  z0   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked pull-down, drives the mid buffer
XT11  pT1  z1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up, 2.4 times the pull-down
XT12  m    ckib pT1  vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up, 2.4 times the pull-down
XT13  m    cki  nT1  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked pull-down, drives the mid buffer
XT14  nT1  z1   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked pull-down, drives the mid buffer

* complement
XC01  pC0  y0   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up, 2.4 times the pull-down
XC02  mb   cki  pC0  vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up, 2.4 times the pull-down
XC03  mb   ckib nC0  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked pull-down, drives the mid buffer
XC04  nC0  y0   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked pull-down, drives the mid buffer
XC11  pC1  y1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up, 2.4 times the pull-down
XC12  mb   ckib pC1  vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up, 2.4 times the pull-down
XC13  mb   cki  nC1  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked pull-down, drives the mid buffer
XC14  nC1  y1   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked pull-down, drives the mid buffer

* -----------------------------------------------------------------------------
* output buffers
* -----------------------------------------------------------------------------
XD1   pq   m    vdd  vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ P/N ratio centres the q/qb skew
XD2   pq   m    vss  vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ P/N ratio centres the q/qb skew
XD3   pqb  mb   vdd  vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ P/N ratio centres the q/qb skew
XD4   pqb  mb   vss  vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ P/N ratio centres the q/qb skew

* The P/N ratio of the mid buffers sets where q and qb cross, so it is
* changed only together with the skew figures of the serializer decks

* cross-coupled pair, pulls the mid nodes to cross together
XY1   pq   pqb  vdd  vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ as strong as the mid buffer
XY2   pq   pqb  vss  vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 nf=1 ad=0.2378 as=0.2378 pd=2.22 ps=2.22 $ as strong as the mid buffer
XY3   pqb  pq   vdd  vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ as strong as the mid buffer
XY4   pqb  pq   vss  vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 nf=1 ad=0.2378 as=0.2378 pd=2.22 ps=2.22 $ as strong as the mid buffer

XO1   q    pq   vdd  vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ 40 to 50 ps edges into 25 fF at tt
XO2   q    pq   vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 40 to 50 ps edges into 25 fF at tt
XO3   qb   pqb  vdd  vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ 40 to 50 ps edges into 25 fF at tt
XO4   qb   pqb  vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 40 to 50 ps edges into 25 fF at tt

* weak cross-coupled pair across the outputs
XX1   q    qb   vdd  vdd sky130_fd_pr__pfet_01v8 w=2.44 l=0.15 nf=1 ad=0.7076 as=0.7076 pd=5.46 ps=5.46 $ a third of the output stage
XX2   q    qb   vss  vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ a third of the output stage
XX3   qb   q    vdd  vdd sky130_fd_pr__pfet_01v8 w=2.44 l=0.15 nf=1 ad=0.7076 as=0.7076 pd=5.46 ps=5.46 $ a third of the output stage
XX4   qb   q    vss  vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ a third of the output stage

Cw_q  q  vss 5f  $ wire estimate, route to two drivers
Cw_qb qb vss 5f  $ wire estimate, route to two drivers

.ends tx_final_mux
