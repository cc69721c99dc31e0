* =============================================================================
* rx_deserializer.spice -- 1:4 deserializer of one slicer output
* =============================================================================

.subckt rx_deserializer d ck500 ck250 q3 q2 q1 q0 vdd vss

* -----------------------------------------------------------------------------
* Local clock complements
* -----------------------------------------------------------------------------
XM1   ck500b                ck500             vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ five clock gates
XM2   ck500b                ck500             vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ five clock gates
XM3   ck250b                ck250             vss                   vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ fourteen clock gates
XM4   ck250b                ck250             vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fourteen clock gates

* -----------------------------------------------------------------------------
* 1:2 on both edges of ck500
* -----------------------------------------------------------------------------
* Each latch is a clocked inverter whose storage node drives the next latch
* directly. While a clock and its local complement overlap, both latches of a
* pair can only pull the same way, so data cannot race through the pair. The
* latches are dynamic where the clocks refresh them at least every 2 ns.

* even bits, captured on the rising edge
XM5   even_a_up             d                 vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stack matched to the nmos
XM6   even_a                ck500             even_a_up             vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stack matched to the nmos
XM7   even_a                ck500b            even_a_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM8   even_a_down           d                 vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

XM9   even_b_up             even_a            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM10  even_b                ck500b            even_b_up             vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM11  even_b                ck500             even_b_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM12  even_b_down           even_a            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* even bits, moved to the falling edge
XM13  even_c_up             even_b            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM14  even_c                ck500             even_c_up             vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM15  even_c                ck500b            even_c_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM16  even_c_down           even_b            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* odd bits, captured on the falling edge
XM17  odd_a_up              d                 vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stack matched to the nmos
XM18  odd_a                 ck500b            odd_a_up              vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ stack matched to the nmos
XM19  odd_a                 ck500             odd_a_down            vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM20  odd_a_down            d                 vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

XM21  odd_b_up              odd_a             vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM22  odd_b                 ck500             odd_b_up              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM23  odd_b                 ck500b            odd_b_down            vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM24  odd_b_down            odd_a             vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* -----------------------------------------------------------------------------
* 2:4 on ck250, words out on its rising edge
* -----------------------------------------------------------------------------
* bits 0 and 1, sampled on the falling edge and held for the rising one
XM25  bit0_a_up             even_c_true       vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM26  bit0_a                ck250b            bit0_a_up             vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM27  bit0_a                ck250             bit0_a_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM28  bit0_a_down           even_c_true       vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

XM29  bit0_b_up             bit0_a            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM30  bit0_b                ck250             bit0_b_up             vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM31  bit0_b                ck250b            bit0_b_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM32  bit0_b_down           bit0_a            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

XM33  bit1_a_up             odd_b             vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM34  bit1_a                ck250b            bit1_a_up             vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM35  bit1_a                ck250             bit1_a_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM36  bit1_a_down           odd_b             vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

XM37  bit1_b_up             bit1_a            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM38  bit1_b                ck250             bit1_b_up             vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM39  bit1_b                ck250b            bit1_b_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM40  bit1_b_down           bit1_a            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* bits 2 and 3, sampled on the rising edge
XM41  bit2_b_up             even_c            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM42  bit2_b                ck250             bit2_b_up             vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM43  bit2_b                ck250b            bit2_b_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM44  bit2_b_down           even_c            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

XM45  bit3_b_up             odd_b_inverted    vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM46  bit3_b                ck250             bit3_b_up             vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM47  bit3_b                ck250b            bit3_b_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM48  bit3_b_down           odd_b_inverted    vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* Static output latches keep q while the clocks stand still in reset. q0 is
* the bit captured on the ck500 rising edge that coincides with a ck250
* rising edge, and the word appears after the next ck250 rising edge.
XM49  bit0_c_up             bit0_b            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM50  bit0_c                ck250b            bit0_c_up             vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM51  bit0_c                ck250             bit0_c_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM52  bit0_c_down           bit0_b            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM53  q0                    bit0_c            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ drives q0
XM54  q0                    bit0_c            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives q0
XM55  bit0_c_hold_up        q0                vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM56  bit0_c                ck250             bit0_c_hold_up        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM57  bit0_c                ck250b            bit0_c_hold_down      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM58  bit0_c_hold_down      q0                vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only

XM59  bit1_c_up             bit1_b            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM60  bit1_c                ck250b            bit1_c_up             vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM61  bit1_c                ck250             bit1_c_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM62  bit1_c_down           bit1_b            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM63  q1                    bit1_c            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ drives q1
XM64  q1                    bit1_c            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives q1
XM65  bit1_c_hold_up        q1                vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM66  bit1_c                ck250             bit1_c_hold_up        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM67  bit1_c                ck250b            bit1_c_hold_down      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM68  bit1_c_hold_down      q1                vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only

XM69  bit2_c_up             bit2_b            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM70  bit2_c                ck250b            bit2_c_up             vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM71  bit2_c                ck250             bit2_c_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM72  bit2_c_down           bit2_b            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM73  q2                    bit2_c            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ drives q2
XM74  q2                    bit2_c            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives q2
XM75  bit2_c_hold_up        q2                vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM76  bit2_c                ck250             bit2_c_hold_up        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM77  bit2_c                ck250b            bit2_c_hold_down      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM78  bit2_c_hold_down      q2                vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only

XM79  bit3_c_up             bit3_b            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM80  bit3_c                ck250b            bit3_c_up             vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM81  bit3_c                ck250             bit3_c_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM82  bit3_c_down           bit3_b            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM83  q3                    bit3_c            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ drives q3
XM84  q3                    bit3_c            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives q3
XM85  bit3_c_hold_up        q3                vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM86  bit3_c                ck250             bit3_c_hold_up        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM87  bit3_c                ck250b            bit3_c_hold_down      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM88  bit3_c_hold_down      q3                vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only

* Every latch inverts and q comes from a keeper inverter, so bits 0 and 3,
* which pass an even number of latches, take one more inversion here, where
* ck500 and ck250 leave about 1 ns either side.
XM89  even_c_true           even_c            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM90  even_c_true           even_c            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM91  odd_b_inverted        odd_b             vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM92  odd_b_inverted        odd_b             vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
Cw_ck500   ck500   vss  2f    $ wire estimate
Cw_ck500b  ck500b  vss  1f    $ wire estimate
Cw_ck250   ck250   vss  3f    $ wire estimate
Cw_ck250b  ck250b  vss  2f    $ wire estimate
Cw_d       d       vss  1f    $ wire estimate

.ends
