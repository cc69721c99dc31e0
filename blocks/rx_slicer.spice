* =============================================================================
* rx_slicer.spice -- PMOS-input double-tail slicer with output latch
* =============================================================================

.subckt rx_slicer inp inm ck trimp trimn q qb vdd vss

* clock inversion
XMckn ckx  ck    vss  vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives tail and two resets, 35 ps at ss
XMckp ckx  ck    vdd  vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced edges

* preamplifier
XM0   tail ckx   vdd  vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=2 ad=0.58   as=1.16   pd=4.58 ps=9.16 $ high tail, trim nearly symmetric
XM1   dp   inp   tail vdd sky130_fd_pr__pfet_01v8     w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ gain against kickback
XM2   dn   inm   tail vdd sky130_fd_pr__pfet_01v8     w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ matches XM1
XM1t  dp   trimp tail vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ trim swing near 0.14 V, linear
XM2t  dn   trimn tail vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ matches XM1t
XR1   dp   ckx   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets within the low half
XR2   dn   ckx   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XR1

* regenerative latch
XM7   sp   dp    vss  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ early turn-on, 50 ps saved at ss
XM8   sn   dn    vss  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ matches XM7
XN3   op   on    sp   vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ regeneration gm
XN4   on   op    sn   vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ matches XN3
XP3   op   on    vdd  vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ restores the high side
XP4   on   op    vdd  vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ matches XP3
XP5   op   ck    vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ full reset in 300 ps at ss
XP6   on   ck    vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XP5

* The stack nodes are reset and the latch sides shorted. Left to settle on
* their own, both keep the last decision as a millivolt imbalance, which is
* up to 0.6 mV of hysteresis at the input.
XP7   sp   ck    vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small node, minimum
XP8   sn   ck    vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XP7
XE1   op   ck    on   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equalizer, minimum

* output latch
XIpn  opb  op    vss  vss sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 nf=1 ad=0.174  as=0.174  pd=1.78 ps=1.78 $ resets opb, light load on op
XIpp  opb  op    vdd  vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast opb edge into XOqn
XInn  onb  on    vss  vss sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 nf=1 ad=0.174  as=0.174  pd=1.78 ps=1.78 $ matches XIpn
XInp  onb  on    vdd  vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XIpp
XOqn  q    opb   vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ overpowers XKqp
XObn  qb   onb   vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ matches XOqn
XKqp  q    qb    vdd  vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ raises q into 8 fF
XKqn  q    qb    vss  vss sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 nf=1 ad=0.174  as=0.174  pd=1.78 ps=1.78 $ hold only
XKbp  qb   q     vdd  vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ matches XKqp
XKbn  qb   q     vss  vss sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 nf=1 ad=0.174  as=0.174  pd=1.78 ps=1.78 $ matches XKqn

* wire estimates
Cw_q  q  vss 2f $ wire estimate
Cw_qb qb vss 1f $ wire estimate

.ends rx_slicer
