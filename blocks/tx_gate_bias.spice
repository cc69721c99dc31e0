* =============================================================================
* tx_gate_bias.spice -- gate-low rail of the sub-drivers' last stage
* =============================================================================

.subckt tx_gate_bias vgl vdrv vdd vss

* -----------------------------------------------------------------------------
* bias current
* -----------------------------------------------------------------------------
XPB0  pbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 $ reference diode, 10 uA at tt
XRB0  pbias vss   vss   sky130_fd_pr__res_xhigh_po_0p35 l=14 $ about 80 kohm
XPB1  nbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 $ 10 uA into the NMOS diode
XNB0  nbias nbias vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=2 $ NMOS mirror diode

* -----------------------------------------------------------------------------
* low pad level, one finger of a unit into 14 times the pad load
* -----------------------------------------------------------------------------
* A wire at its low level has one 14-finger odd unit on against about 50 ohm,
* so one finger into 700 ohm sits at the same level. The load is the
* termination's own poly, so the level follows its corner as well as the
* device's and VDRV.
XON   vdrv  vdd   low   vss  sky130_fd_pr__nfet_01v8 w=0.69 l=0.15 nf=1 ad=0.2 as=0.2 pd=2 ps=2 $ about half a sub-driver finger, gate at VDD as when on
XRL1  low   vss   vss   sky130_fd_pr__res_high_po w=0.69 l=1.71 $ 1.23 kohm unit

* -----------------------------------------------------------------------------
* replica finger at 2 % of the on-current
* -----------------------------------------------------------------------------
* The amplifier holds the replica's source at the low level, and 25 units in
* series then carry 1/50 of the on finger's current through two units in
* parallel. Its gate is VGL itself, so the follower's offset drops out.
XREP  vdrv  vgl   sense vss  sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 ad=0.1798 as=0.2098 pd=1.53 ps=1.785 $ sub-driver finger
XRB1   sense  rb1    vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB2   rb1    rb2    vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB3   rb2    rb3    vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB4   rb3    rb4    vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB5   rb4    rb5    vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB6   rb5    rb6    vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB7   rb6    rb7    vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB8   rb7    rb8    vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB9   rb8    rb9    vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB10  rb9    rb10   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB11  rb10   rb11   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB12  rb11   rb12   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB13  rb12   rb13   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB14  rb13   rb14   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB15  rb14   rb15   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB16  rb15   rb16   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB17  rb16   rb17   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB18  rb17   rb18   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB19  rb18   rb19   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB20  rb19   rb20   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB21  rb20   rb21   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB22  rb21   rb22   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB23  rb22   rb23   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB24  rb23   rb24   vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current
XRB25  rb24   vss    vss sky130_fd_pr__res_high_po w=0.69 l=1.71 $ one of 25 units of the load's poly, 2 % of a finger's current

* -----------------------------------------------------------------------------
* amplifier, PMOS pair at the low pad level
* -----------------------------------------------------------------------------
* Two stages, so the first stage's output sits at its own diode voltage and
* the second sets the follower's gate, which then carries no offset.
XPT   tail  pbias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 $ 10 uA tail
XPA   diode sense tail  tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 $ input pair, long for offset
XPC   first low   tail  tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 $ input pair
XNA   diode diode vss   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 $ mirror load
XNC   first diode vss   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 $ mirror load
XN2   gate1 first vss   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=2 $ twice the load at twice its current, no systematic offset
XP2   gate1 pbias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 $ 10 uA second stage
XCM   gate1 first sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF Miller, outer loop near 200 kHz
XCC   gate1 vss   sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, holds the follower's gate still at its edges

* -----------------------------------------------------------------------------
* flipped follower, sinks the predrivers' charge
* -----------------------------------------------------------------------------
XPS   vgl   pbias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=28 $ 280 uA at tt, feeds the sense device and the sink
XM1   fold  gate1 vgl   vgl  sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 m=32 ad=1.45 as=1.45 pd=10.29 ps=10.29 $ common-gate sense, low threshold with its well on its own source so that its gate sits above the amplifier's floor
XNI   fold  nbias vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=2 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 90 uA through the sense device
XM2   vgl   fold  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=64 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ sink, about 180 uA quiescent at tt, wide so its gate stays low and the sense device saturated

* -----------------------------------------------------------------------------
* decoupling
* -----------------------------------------------------------------------------
XDC   vss   vgl   vss   vss  sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1 m=6400 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ accumulation, about 1.15 nF, sets the impedance above a few MHz

.ends tx_gate_bias
