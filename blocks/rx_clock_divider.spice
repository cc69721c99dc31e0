* =============================================================================
* rx_clock_divider.spice -- 1 GHz to 500 and 250 MHz, synchronised reset
* =============================================================================

.subckt rx_clock_divider ck ckb rst ck500 ck250 vdd vss

* -----------------------------------------------------------------------------
* Reset synchroniser, two flops on ck
* -----------------------------------------------------------------------------
* Masters are dynamic because ck never stops. The slaves hold statically and
* regenerate, which resolves a sample of rst taken near a ck edge.
XM1   sync1_master_up       rst               vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM2   sync1_master          ck                sync1_master_up       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM3   sync1_master          ckb               sync1_master_down     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM4   sync1_master_down     rst               vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

XM5   sync1_up              sync1_master      vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM6   sync1                 ckb               sync1_up              vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM7   sync1                 ck                sync1_down            vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM8   sync1_down            sync1_master      vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM9   sync1_keep            sync1             vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM10  sync1_keep            sync1             vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM11  sync1_hold_up         sync1_keep        vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM12  sync1                 ck                sync1_hold_up         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM13  sync1                 ckb               sync1_hold_down       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM14  sync1_hold_down       sync1_keep        vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only

XM15  sync2_master_up       sync1             vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM16  sync2_master          ck                sync2_master_up       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM17  sync2_master          ckb               sync2_master_down     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM18  sync2_master_down     sync1             vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

XM19  reset_sync_up         sync2_master      vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM20  reset_sync            ckb               reset_sync_up         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM21  reset_sync            ck                reset_sync_down       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM22  reset_sync_down       sync2_master      vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM23  reset_sync_b          reset_sync        vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM24  reset_sync_b          reset_sync        vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM25  reset_sync_hold_up    reset_sync_b      vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM26  reset_sync            ck                reset_sync_hold_up    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM27  reset_sync            ckb               reset_sync_hold_down  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM28  reset_sync_hold_down  reset_sync_b      vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only

* -----------------------------------------------------------------------------
* 500 MHz stage, toggles on ck
* -----------------------------------------------------------------------------
* toggle input, low in reset
XM29  toggle500_mid         div500            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pull-up
XM30  toggle500             reset_sync        toggle500_mid         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pull-up
XM31  toggle500             div500            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM32  toggle500             reset_sync        vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* master
XM33  div500_master_up      toggle500         vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM34  div500_master         ck                div500_master_up      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM35  div500_master         ckb               div500_master_down    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM36  div500_master_down    toggle500         vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* slave
XM37  div500_up             div500_master     vdd                   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ balances ck500 rise and fall
XM38  div500                ckb               div500_up             vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ balances ck500 rise and fall
XM39  div500                ck                div500_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM40  div500_down           div500_master     vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* ck500 buffer
XM41  div500_b              div500            vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ buffer and 250 MHz clocks
XM42  div500_b              div500            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ buffer and 250 MHz clocks
XM43  ck500                 div500_b          vss                   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ about 15 fF of clock load
XM44  ck500                 div500_b          vdd                   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ about 15 fF of clock load

* -----------------------------------------------------------------------------
* 250 MHz stage, toggles on ck500
* -----------------------------------------------------------------------------
* ck500 stands still in reset, so the slave is static and its keeper is a
* NAND with the synchronised reset. That forces ck250 low without a clock.
* master
XM45  div250_master_up      div250_b          vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM46  div250_master         ck500             div250_master_up      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM47  div250_master         div500_b          div250_master_down    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM48  div250_master_down    div250_b          vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* slave
XM49  div250_up             div250_master     vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM50  div250                div500_b          div250_up             vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM51  div250                ck500             div250_down           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM52  div250_down           div250_master     vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM53  div250_b              div250            vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM54  div250_b              reset_sync_b      vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM55  div250_b              div250            div250_nand           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM56  div250_nand           reset_sync_b      vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XM57  div250_hold_up        div250_b          vdd                   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM58  div250                ck500             div250_hold_up        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM59  div250                div500_b          div250_hold_down      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only
XM60  div250_hold_down      div250_b          vss                   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds only

* ck250 buffer
XM61  ck250                 div250_b          vss                   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ about 30 fF of clock load
XM62  ck250                 div250_b          vdd                   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ about 30 fF of clock load

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
Cw_ck500  ck500  vss  5f    $ wire estimate, route to the deserializer
Cw_ck250  ck250  vss  5f    $ wire estimate, route to the deserializer

.ends
