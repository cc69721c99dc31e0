* =============================================================================
* tx_serializer.spice -- 8:1 latch-mux serializer of one wire
* =============================================================================

.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck500 ck500b ck250 ck250b q qb vdd vss

* -----------------------------------------------------------------------------
* 8:4 on ck250
* -----------------------------------------------------------------------------
* Word bits enter in bit-reversed pairs, so q sends d0 first and d7 last
Xmux84a d0 d4 ck250 ck250b s0 vdd vss tx_latch_mux
Xmux84b d2 d6 ck250 ck250b s1 vdd vss tx_latch_mux
Xmux84c d1 d5 ck250 ck250b s2 vdd vss tx_latch_mux
Xmux84d d3 d7 ck250 ck250b s3 vdd vss tx_latch_mux

* -----------------------------------------------------------------------------
* 4:2 on ck500
* -----------------------------------------------------------------------------
Xmux42a s0 s1 ck500 ck500b t0 vdd vss tx_latch_mux
Xmux42b s2 s3 ck500 ck500b t1 vdd vss tx_latch_mux

* -----------------------------------------------------------------------------
* 2:1 on ck
* -----------------------------------------------------------------------------
Xmux21 t0 t1 ck ckb q qb vdd vss tx_final_mux

.ends tx_serializer
