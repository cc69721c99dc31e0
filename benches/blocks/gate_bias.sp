gate_bias -- VGL level, 2 % point, output impedance, quiescent current and load
* =============================================================================
* gate_bias.sp -- VGL against a unit's 2 % point, impedance and discharge load
* =============================================================================
* Models, corner parameters (vdd, vdrv) and the cells are supplied by
* signoff sim.

.param ipk   = {3*32f/90p}
.param tclk  = 1u
.param tstep = 3u
.param tprbs = 3.2u

* -----------------------------------------------------------------------------
* supplies and the block under test
* -----------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vdrv  vdrv  0  {vdrv}
Xgb   vgl   vdrv vdd 0  tx_gate_bias
Iz    0     vgl  dc 0 ac 1

* -----------------------------------------------------------------------------
* a second block started from 0 V rails in 1 us, no load
* -----------------------------------------------------------------------------
Vdds  vdds  0  pwl(0 0 1u {vdd})
Vdrvs vdrvs 0  pwl(0 0 1u {vdrv})
Xgbs  vgls  vdrvs vdds 0  tx_gate_bias

* -----------------------------------------------------------------------------
* low pad level, both wires of a pair low, 30 mm channel
* -----------------------------------------------------------------------------
* A zero on both wires leaves one 14-finger odd unit on in each.
.include $ROOT/channel/channel_pair_30mm.spice
Vddr  vddr  0  {vdd}
Vdrvr vdrvr 0  {vdrv}
Xu0   vdrvr vddr w0n 0 sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 m=14
Xu1   vdrvr vddr w1n 0 sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 m=14
Xpad0 w0n   vddr 0   pad_esd
Xpad1 w1n   vddr 0   pad_esd
Xtn   w0n   w1n  0   pi_termination
Xline w0n   w1n  w0f w1f 0 0 channel_pair_30mm
Xpad2 w0f   vddr 0   pad_esd
Xpad3 w1f   vddr 0   pad_esd
Xtf   w0f   w1f  0   pi_termination

* -----------------------------------------------------------------------------
* 12-finger unit for the 2 % point, source set to the low pad level
* -----------------------------------------------------------------------------
Vgu   gu    0  {vdd}
Vsu   su    0  0.17
Xunit vdrvr gu su 0 sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=1 m=12

* -----------------------------------------------------------------------------
* discharge of the predrivers' last stages into VGL
* -----------------------------------------------------------------------------
* Each falling wire turns off three units, 40 fF of gate each swinging 0.8 V,
* as a 30/60/30 ps trapezoid of 96 fC. The forwarded clock falls every 1 ns
* from tclk on, so the steady state includes it. All eight wires fall at
* tstep, then each wire runs PRBS7 (x^7 + x^6 + 1, all-ones seed) from tprbs,
* wire k from bit 16k, at 2 Gb/s with falling edges on the bus's bit
* boundaries. The patterns are voltages, since only a voltage PWL repeats,
* and each drives a unit transconductance into VGL.
Iclk  vdd   vgl  pulse(0 {ipk} {tclk} 30p 30p 60p 1n)
Istep vdd   vgl  pwl(0 0 {tstep} 0 {tstep+30p} {8*ipk} {tstep+90p} {8*ipk} {tstep+120p} 0)
* wire 0, 32 falling edges a period
Gw0  vdd  vgl  pw0 0 1
Vw0  pw0  0    pwl(
+ 0 0 3500p 0 3530p {ipk} 3590p {ipk} 3620p 0 7000p 0 7030p {ipk} 7090p {ipk} 7120p 0
+ 10500p 0 10530p {ipk} 10590p {ipk} 10620p 0 13000p 0 13030p {ipk} 13090p {ipk}
+ 13120p 0 14000p 0 14030p {ipk} 14090p {ipk} 14120p 0 17500p 0 17530p {ipk}
+ 17590p {ipk} 17620p 0 19000p 0 19030p {ipk} 19090p {ipk} 19120p 0 21000p 0
+ 21030p {ipk} 21090p {ipk} 21120p 0 22500p 0 22530p {ipk} 22590p {ipk} 22620p 0
+ 25000p 0 25030p {ipk} 25090p {ipk} 25120p 0 26000p 0 26030p {ipk} 26090p {ipk}
+ 26120p 0 27000p 0 27030p {ipk} 27090p {ipk} 27120p 0 30500p 0 30530p {ipk}
+ 30590p {ipk} 30620p 0 31500p 0 31530p {ipk} 31590p {ipk} 31620p 0 35000p 0
+ 35030p {ipk} 35090p {ipk} 35120p 0 37000p 0 37030p {ipk} 37090p {ipk} 37120p 0
+ 38500p 0 38530p {ipk} 38590p {ipk} 38620p 0 40500p 0 40530p {ipk} 40590p {ipk}
+ 40620p 0 42000p 0 42030p {ipk} 42090p {ipk} 42120p 0 43000p 0 43030p {ipk}
+ 43090p {ipk} 43120p 0 44500p 0 44530p {ipk} 44590p {ipk} 44620p 0 47000p 0
+ 47030p {ipk} 47090p {ipk} 47120p 0 48500p 0 48530p {ipk} 48590p {ipk} 48620p 0
+ 51000p 0 51030p {ipk} 51090p {ipk} 51120p 0 52000p 0 52030p {ipk} 52090p {ipk}
+ 52120p 0 53500p 0 53530p {ipk} 53590p {ipk} 53620p 0 55500p 0 55530p {ipk}
+ 55590p {ipk} 55620p 0 57500p 0 57530p {ipk} 57590p {ipk} 57620p 0 59500p 0
+ 59530p {ipk} 59590p {ipk} 59620p 0 61000p 0 61030p {ipk} 61090p {ipk} 61120p 0
+ 62000p 0 62030p {ipk} 62090p {ipk} 62120p 0 63000p 0 63030p {ipk} 63090p {ipk}
+ 63120p 0 63500p 0
+ ) r=0 td={tprbs}
* wire 1, 32 falling edges a period
Gw1  vdd  vgl  pw1 0 1
Vw1  pw1  0    pwl(
+ 0 0 2500p 0 2530p {ipk} 2590p {ipk} 2620p 0 5000p 0 5030p {ipk} 5090p {ipk} 5120p 0
+ 6000p 0 6030p {ipk} 6090p {ipk} 6120p 0 9500p 0 9530p {ipk} 9590p {ipk} 9620p 0
+ 11000p 0 11030p {ipk} 11090p {ipk} 11120p 0 13000p 0 13030p {ipk} 13090p {ipk}
+ 13120p 0 14500p 0 14530p {ipk} 14590p {ipk} 14620p 0 17000p 0 17030p {ipk}
+ 17090p {ipk} 17120p 0 18000p 0 18030p {ipk} 18090p {ipk} 18120p 0 19000p 0
+ 19030p {ipk} 19090p {ipk} 19120p 0 22500p 0 22530p {ipk} 22590p {ipk} 22620p 0
+ 23500p 0 23530p {ipk} 23590p {ipk} 23620p 0 27000p 0 27030p {ipk} 27090p {ipk}
+ 27120p 0 29000p 0 29030p {ipk} 29090p {ipk} 29120p 0 30500p 0 30530p {ipk}
+ 30590p {ipk} 30620p 0 32500p 0 32530p {ipk} 32590p {ipk} 32620p 0 34000p 0
+ 34030p {ipk} 34090p {ipk} 34120p 0 35000p 0 35030p {ipk} 35090p {ipk} 35120p 0
+ 36500p 0 36530p {ipk} 36590p {ipk} 36620p 0 39000p 0 39030p {ipk} 39090p {ipk}
+ 39120p 0 40500p 0 40530p {ipk} 40590p {ipk} 40620p 0 43000p 0 43030p {ipk}
+ 43090p {ipk} 43120p 0 44000p 0 44030p {ipk} 44090p {ipk} 44120p 0 45500p 0
+ 45530p {ipk} 45590p {ipk} 45620p 0 47500p 0 47530p {ipk} 47590p {ipk} 47620p 0
+ 49500p 0 49530p {ipk} 49590p {ipk} 49620p 0 51500p 0 51530p {ipk} 51590p {ipk}
+ 51620p 0 53000p 0 53030p {ipk} 53090p {ipk} 53120p 0 54000p 0 54030p {ipk}
+ 54090p {ipk} 54120p 0 55000p 0 55030p {ipk} 55090p {ipk} 55120p 0 59000p 0
+ 59030p {ipk} 59090p {ipk} 59120p 0 62500p 0 62530p {ipk} 62590p {ipk} 62620p 0
+ 63500p 0
+ ) r=0 td={tprbs}
* wire 2, 32 falling edges a period
Gw2  vdd  vgl  pw2 0 1
Vw2  pw2  0    pwl(
+ 0 0 1500p 0 1530p {ipk} 1590p {ipk} 1620p 0 3000p 0 3030p {ipk} 3090p {ipk} 3120p 0
+ 5000p 0 5030p {ipk} 5090p {ipk} 5120p 0 6500p 0 6530p {ipk} 6590p {ipk} 6620p 0
+ 9000p 0 9030p {ipk} 9090p {ipk} 9120p 0 10000p 0 10030p {ipk} 10090p {ipk} 10120p 0
+ 11000p 0 11030p {ipk} 11090p {ipk} 11120p 0 14500p 0 14530p {ipk} 14590p {ipk}
+ 14620p 0 15500p 0 15530p {ipk} 15590p {ipk} 15620p 0 19000p 0 19030p {ipk}
+ 19090p {ipk} 19120p 0 21000p 0 21030p {ipk} 21090p {ipk} 21120p 0 22500p 0
+ 22530p {ipk} 22590p {ipk} 22620p 0 24500p 0 24530p {ipk} 24590p {ipk} 24620p 0
+ 26000p 0 26030p {ipk} 26090p {ipk} 26120p 0 27000p 0 27030p {ipk} 27090p {ipk}
+ 27120p 0 28500p 0 28530p {ipk} 28590p {ipk} 28620p 0 31000p 0 31030p {ipk}
+ 31090p {ipk} 31120p 0 32500p 0 32530p {ipk} 32590p {ipk} 32620p 0 35000p 0
+ 35030p {ipk} 35090p {ipk} 35120p 0 36000p 0 36030p {ipk} 36090p {ipk} 36120p 0
+ 37500p 0 37530p {ipk} 37590p {ipk} 37620p 0 39500p 0 39530p {ipk} 39590p {ipk}
+ 39620p 0 41500p 0 41530p {ipk} 41590p {ipk} 41620p 0 43500p 0 43530p {ipk}
+ 43590p {ipk} 43620p 0 45000p 0 45030p {ipk} 45090p {ipk} 45120p 0 46000p 0
+ 46030p {ipk} 46090p {ipk} 46120p 0 47000p 0 47030p {ipk} 47090p {ipk} 47120p 0
+ 51000p 0 51030p {ipk} 51090p {ipk} 51120p 0 54500p 0 54530p {ipk} 54590p {ipk}
+ 54620p 0 58000p 0 58030p {ipk} 58090p {ipk} 58120p 0 60500p 0 60530p {ipk}
+ 60590p {ipk} 60620p 0 61500p 0 61530p {ipk} 61590p {ipk} 61620p 0 63500p 0
+ ) r=0 td={tprbs}
* wire 3, 32 falling edges a period
Gw3  vdd  vgl  pw3 0 1
Vw3  pw3  0    pwl(
+ 0 0 1000p 0 1030p {ipk} 1090p {ipk} 1120p 0 2000p 0 2030p {ipk} 2090p {ipk} 2120p 0
+ 3000p 0 3030p {ipk} 3090p {ipk} 3120p 0 6500p 0 6530p {ipk} 6590p {ipk} 6620p 0
+ 7500p 0 7530p {ipk} 7590p {ipk} 7620p 0 11000p 0 11030p {ipk} 11090p {ipk} 11120p 0
+ 13000p 0 13030p {ipk} 13090p {ipk} 13120p 0 14500p 0 14530p {ipk} 14590p {ipk}
+ 14620p 0 16500p 0 16530p {ipk} 16590p {ipk} 16620p 0 18000p 0 18030p {ipk}
+ 18090p {ipk} 18120p 0 19000p 0 19030p {ipk} 19090p {ipk} 19120p 0 20500p 0
+ 20530p {ipk} 20590p {ipk} 20620p 0 23000p 0 23030p {ipk} 23090p {ipk} 23120p 0
+ 24500p 0 24530p {ipk} 24590p {ipk} 24620p 0 27000p 0 27030p {ipk} 27090p {ipk}
+ 27120p 0 28000p 0 28030p {ipk} 28090p {ipk} 28120p 0 29500p 0 29530p {ipk}
+ 29590p {ipk} 29620p 0 31500p 0 31530p {ipk} 31590p {ipk} 31620p 0 33500p 0
+ 33530p {ipk} 33590p {ipk} 33620p 0 35500p 0 35530p {ipk} 35590p {ipk} 35620p 0
+ 37000p 0 37030p {ipk} 37090p {ipk} 37120p 0 38000p 0 38030p {ipk} 38090p {ipk}
+ 38120p 0 39000p 0 39030p {ipk} 39090p {ipk} 39120p 0 43000p 0 43030p {ipk}
+ 43090p {ipk} 43120p 0 46500p 0 46530p {ipk} 46590p {ipk} 46620p 0 50000p 0
+ 50030p {ipk} 50090p {ipk} 50120p 0 52500p 0 52530p {ipk} 52590p {ipk} 52620p 0
+ 53500p 0 53530p {ipk} 53590p {ipk} 53620p 0 57000p 0 57030p {ipk} 57090p {ipk}
+ 57120p 0 58500p 0 58530p {ipk} 58590p {ipk} 58620p 0 60500p 0 60530p {ipk}
+ 60590p {ipk} 60620p 0 62000p 0 62030p {ipk} 62090p {ipk} 62120p 0 63500p 0
+ ) r=0 td={tprbs}
* wire 4, 32 falling edges a period
Gw4  vdd  vgl  pw4 0 1
Vw4  pw4  0    pwl(
+ 0 0 3000p 0 3030p {ipk} 3090p {ipk} 3120p 0 5000p 0 5030p {ipk} 5090p {ipk} 5120p 0
+ 6500p 0 6530p {ipk} 6590p {ipk} 6620p 0 8500p 0 8530p {ipk} 8590p {ipk} 8620p 0
+ 10000p 0 10030p {ipk} 10090p {ipk} 10120p 0 11000p 0 11030p {ipk} 11090p {ipk}
+ 11120p 0 12500p 0 12530p {ipk} 12590p {ipk} 12620p 0 15000p 0 15030p {ipk}
+ 15090p {ipk} 15120p 0 16500p 0 16530p {ipk} 16590p {ipk} 16620p 0 19000p 0
+ 19030p {ipk} 19090p {ipk} 19120p 0 20000p 0 20030p {ipk} 20090p {ipk} 20120p 0
+ 21500p 0 21530p {ipk} 21590p {ipk} 21620p 0 23500p 0 23530p {ipk} 23590p {ipk}
+ 23620p 0 25500p 0 25530p {ipk} 25590p {ipk} 25620p 0 27500p 0 27530p {ipk}
+ 27590p {ipk} 27620p 0 29000p 0 29030p {ipk} 29090p {ipk} 29120p 0 30000p 0
+ 30030p {ipk} 30090p {ipk} 30120p 0 31000p 0 31030p {ipk} 31090p {ipk} 31120p 0
+ 35000p 0 35030p {ipk} 35090p {ipk} 35120p 0 38500p 0 38530p {ipk} 38590p {ipk}
+ 38620p 0 42000p 0 42030p {ipk} 42090p {ipk} 42120p 0 44500p 0 44530p {ipk}
+ 44590p {ipk} 44620p 0 45500p 0 45530p {ipk} 45590p {ipk} 45620p 0 49000p 0
+ 49030p {ipk} 49090p {ipk} 49120p 0 50500p 0 50530p {ipk} 50590p {ipk} 50620p 0
+ 52500p 0 52530p {ipk} 52590p {ipk} 52620p 0 54000p 0 54030p {ipk} 54090p {ipk}
+ 54120p 0 56500p 0 56530p {ipk} 56590p {ipk} 56620p 0 57500p 0 57530p {ipk}
+ 57590p {ipk} 57620p 0 58500p 0 58530p {ipk} 58590p {ipk} 58620p 0 62000p 0
+ 62030p {ipk} 62090p {ipk} 62120p 0 63000p 0 63030p {ipk} 63090p {ipk} 63120p 0
+ 63500p 0
+ ) r=0 td={tprbs}
* wire 5, 32 falling edges a period
Gw5  vdd  vgl  pw5 0 1
Vw5  pw5  0    pwl(
+ 0 0 500p 0 530p {ipk} 590p {ipk} 620p 0 2000p 0 2030p {ipk} 2090p {ipk} 2120p 0
+ 3000p 0 3030p {ipk} 3090p {ipk} 3120p 0 4500p 0 4530p {ipk} 4590p {ipk} 4620p 0
+ 7000p 0 7030p {ipk} 7090p {ipk} 7120p 0 8500p 0 8530p {ipk} 8590p {ipk} 8620p 0
+ 11000p 0 11030p {ipk} 11090p {ipk} 11120p 0 12000p 0 12030p {ipk} 12090p {ipk}
+ 12120p 0 13500p 0 13530p {ipk} 13590p {ipk} 13620p 0 15500p 0 15530p {ipk}
+ 15590p {ipk} 15620p 0 17500p 0 17530p {ipk} 17590p {ipk} 17620p 0 19500p 0
+ 19530p {ipk} 19590p {ipk} 19620p 0 21000p 0 21030p {ipk} 21090p {ipk} 21120p 0
+ 22000p 0 22030p {ipk} 22090p {ipk} 22120p 0 23000p 0 23030p {ipk} 23090p {ipk}
+ 23120p 0 27000p 0 27030p {ipk} 27090p {ipk} 27120p 0 30500p 0 30530p {ipk}
+ 30590p {ipk} 30620p 0 34000p 0 34030p {ipk} 34090p {ipk} 34120p 0 36500p 0
+ 36530p {ipk} 36590p {ipk} 36620p 0 37500p 0 37530p {ipk} 37590p {ipk} 37620p 0
+ 41000p 0 41030p {ipk} 41090p {ipk} 41120p 0 42500p 0 42530p {ipk} 42590p {ipk}
+ 42620p 0 44500p 0 44530p {ipk} 44590p {ipk} 44620p 0 46000p 0 46030p {ipk}
+ 46090p {ipk} 46120p 0 48500p 0 48530p {ipk} 48590p {ipk} 48620p 0 49500p 0
+ 49530p {ipk} 49590p {ipk} 49620p 0 50500p 0 50530p {ipk} 50590p {ipk} 50620p 0
+ 54000p 0 54030p {ipk} 54090p {ipk} 54120p 0 55000p 0 55030p {ipk} 55090p {ipk}
+ 55120p 0 58500p 0 58530p {ipk} 58590p {ipk} 58620p 0 60500p 0 60530p {ipk}
+ 60590p {ipk} 60620p 0 62000p 0 62030p {ipk} 62090p {ipk} 62120p 0 63500p 0
+ ) r=0 td={tprbs}
* wire 6, 32 falling edges a period
Gw6  vdd  vgl  pw6 0 1
Vw6  pw6  0    pwl(
+ 0 0 500p 0 530p {ipk} 590p {ipk} 620p 0 3000p 0 3030p {ipk} 3090p {ipk} 3120p 0
+ 4000p 0 4030p {ipk} 4090p {ipk} 4120p 0 5500p 0 5530p {ipk} 5590p {ipk} 5620p 0
+ 7500p 0 7530p {ipk} 7590p {ipk} 7620p 0 9500p 0 9530p {ipk} 9590p {ipk} 9620p 0
+ 11500p 0 11530p {ipk} 11590p {ipk} 11620p 0 13000p 0 13030p {ipk} 13090p {ipk}
+ 13120p 0 14000p 0 14030p {ipk} 14090p {ipk} 14120p 0 15000p 0 15030p {ipk}
+ 15090p {ipk} 15120p 0 19000p 0 19030p {ipk} 19090p {ipk} 19120p 0 22500p 0
+ 22530p {ipk} 22590p {ipk} 22620p 0 26000p 0 26030p {ipk} 26090p {ipk} 26120p 0
+ 28500p 0 28530p {ipk} 28590p {ipk} 28620p 0 29500p 0 29530p {ipk} 29590p {ipk}
+ 29620p 0 33000p 0 33030p {ipk} 33090p {ipk} 33120p 0 34500p 0 34530p {ipk}
+ 34590p {ipk} 34620p 0 36500p 0 36530p {ipk} 36590p {ipk} 36620p 0 38000p 0
+ 38030p {ipk} 38090p {ipk} 38120p 0 40500p 0 40530p {ipk} 40590p {ipk} 40620p 0
+ 41500p 0 41530p {ipk} 41590p {ipk} 41620p 0 42500p 0 42530p {ipk} 42590p {ipk}
+ 42620p 0 46000p 0 46030p {ipk} 46090p {ipk} 46120p 0 47000p 0 47030p {ipk}
+ 47090p {ipk} 47120p 0 50500p 0 50530p {ipk} 50590p {ipk} 50620p 0 52500p 0
+ 52530p {ipk} 52590p {ipk} 52620p 0 54000p 0 54030p {ipk} 54090p {ipk} 54120p 0
+ 56000p 0 56030p {ipk} 56090p {ipk} 56120p 0 57500p 0 57530p {ipk} 57590p {ipk}
+ 57620p 0 58500p 0 58530p {ipk} 58590p {ipk} 58620p 0 60000p 0 60030p {ipk}
+ 60090p {ipk} 60120p 0 62500p 0 62530p {ipk} 62590p {ipk} 62620p 0 63500p 0
+ ) r=0 td={tprbs}
* wire 7, 32 falling edges a period
Gw7  vdd  vgl  pw7 0 1
Vw7  pw7  0    pwl(
+ 0 0 1500p 0 1530p {ipk} 1590p {ipk} 1620p 0 3500p 0 3530p {ipk} 3590p {ipk} 3620p 0
+ 5000p 0 5030p {ipk} 5090p {ipk} 5120p 0 6000p 0 6030p {ipk} 6090p {ipk} 6120p 0
+ 7000p 0 7030p {ipk} 7090p {ipk} 7120p 0 11000p 0 11030p {ipk} 11090p {ipk} 11120p 0
+ 14500p 0 14530p {ipk} 14590p {ipk} 14620p 0 18000p 0 18030p {ipk} 18090p {ipk}
+ 18120p 0 20500p 0 20530p {ipk} 20590p {ipk} 20620p 0 21500p 0 21530p {ipk}
+ 21590p {ipk} 21620p 0 25000p 0 25030p {ipk} 25090p {ipk} 25120p 0 26500p 0
+ 26530p {ipk} 26590p {ipk} 26620p 0 28500p 0 28530p {ipk} 28590p {ipk} 28620p 0
+ 30000p 0 30030p {ipk} 30090p {ipk} 30120p 0 32500p 0 32530p {ipk} 32590p {ipk}
+ 32620p 0 33500p 0 33530p {ipk} 33590p {ipk} 33620p 0 34500p 0 34530p {ipk}
+ 34590p {ipk} 34620p 0 38000p 0 38030p {ipk} 38090p {ipk} 38120p 0 39000p 0
+ 39030p {ipk} 39090p {ipk} 39120p 0 42500p 0 42530p {ipk} 42590p {ipk} 42620p 0
+ 44500p 0 44530p {ipk} 44590p {ipk} 44620p 0 46000p 0 46030p {ipk} 46090p {ipk}
+ 46120p 0 48000p 0 48030p {ipk} 48090p {ipk} 48120p 0 49500p 0 49530p {ipk}
+ 49590p {ipk} 49620p 0 50500p 0 50530p {ipk} 50590p {ipk} 50620p 0 52000p 0
+ 52030p {ipk} 52090p {ipk} 52120p 0 54500p 0 54530p {ipk} 54590p {ipk} 54620p 0
+ 56000p 0 56030p {ipk} 56090p {ipk} 56120p 0 58500p 0 58530p {ipk} 58590p {ipk}
+ 58620p 0 59500p 0 59530p {ipk} 59590p {ipk} 59620p 0 61000p 0 61030p {ipk}
+ 61090p {ipk} 61120p 0 63000p 0 63030p {ipk} 63090p {ipk} 63120p 0 63500p 0
+ ) r=0 td={tprbs}

.control
set num_threads=1

* =============================================================================
* Operating point, quiescent current, low pad level
* =============================================================================
op
let vgl_mv = 1e3*v(vgl)
let pad_low_mv = 1e3*v(w0n)
let replica_low_mv = 1e3*v(xgb.low)
let low_error_mv = replica_low_mv - pad_low_mv
let iq_vdd_ua = -1e6*i(vdd)
let iq_vdrv_ua = -1e6*i(vdrv)
let iq_ua = iq_vdd_ua + iq_vdrv_ua
set vdd_s = "$&v(vdd)"
set pad_low_s = "$&v(w0n)"
set vgl_s = "$&v(vgl)"
set vgl_mv_s = "$&vgl_mv"
echo "vgl_mv = $&vgl_mv"
echo "pad_low_mv = $&pad_low_mv"
echo "replica_low_mv = $&replica_low_mv"
echo "low_error_mv = $&low_error_mv"
echo "iq_vdd_ua = $&iq_vdd_ua"
echo "iq_vdrv_ua = $&iq_vdrv_ua"
echo "iq_ua = $&iq_ua"

* =============================================================================
* 2 % point of a 12-finger unit at the low pad level
* =============================================================================
alter vsu dc = $pad_low_s
dc vgu 0 1.9 1m
let iunit = i(vsu)
meas dc ion find iunit at=$vdd_s
let i2 = 0.02*ion
meas dc vtarget when iunit=$&i2 cross=1
meas dc ivgl find iunit at=$vgl_s
let vgl_target_mv = 1e3*vtarget
let vgl_error_mv = $vgl_mv_s - vgl_target_mv
let unit_fraction_pct = 100*ivgl/ion
echo "vgl_target_mv = $&vgl_target_mv"
echo "vgl_error_mv = $&vgl_error_mv"
echo "unit_fraction_pct = $&unit_fraction_pct"
destroy all

* =============================================================================
* Output impedance
* =============================================================================
ac dec 40 10k 1g
meas ac zout_1m find vm(vgl) at=1meg
meas ac zout_16m find vm(vgl) at=16meg
meas ac zout_pk max vm(vgl) from=10k to=1g
let zmag = vm(vgl)
let k = 0
let kpeak = 0
while k < length(zmag)
  if zmag[k] > zmag[kpeak]
    let kpeak = k
  end
  let k = k + 1
end
let zout_1mhz_ohm = zout_1m
let zout_16mhz_ohm = zout_16m
let zout_peak_ohm = zout_pk
let zout_peak_mhz = 1e-6*real(frequency[kpeak])
echo "zout_1mhz_ohm = $&zout_1mhz_ohm"
echo "zout_16mhz_ohm = $&zout_16mhz_ohm"
echo "zout_peak_ohm = $&zout_peak_ohm"
echo "zout_peak_mhz = $&zout_peak_mhz"
destroy all

* =============================================================================
* All-falling step and PRBS7 load
* =============================================================================
tran 10p 6.2u 0 100p
meas tran steady avg v(vgl) from=2u to=3u
meas tran step_min min v(vgl) from=2.9u to=3.2u
meas tran step_max max v(vgl) from=3u to=3.2u
meas tran early avg v(vgl) from=3.2u to=3.2635u
meas tran settled avg v(vgl) from=5.565u to=6.2u
meas tran prbs_min min v(vgl) from=5.565u to=6.2u
meas tran prbs_max max v(vgl) from=5.565u to=6.2u
let vgl_step_mv = 1e3*(step_max - steady)
let vgl_pp_mv = 1e3*(prbs_max - prbs_min)
let vgl_shift_mv = 1e3*(settled - steady)
let vgl_shift_early_mv = 1e3*(early - steady)
echo "vgl_step_mv = $&vgl_step_mv"
echo "vgl_pp_mv = $&vgl_pp_mv"
echo "vgl_shift_mv = $&vgl_shift_mv"
echo "vgl_shift_early_mv = $&vgl_shift_early_mv"
destroy all

* =============================================================================
* Start-up from 0 V rails, load sources held off
* =============================================================================
alterparam tclk = 1
alterparam tstep = 1
alterparam tprbs = 1
reset
tran 1n 20u
meas tran start_peak max v(vgls) from=0 to=20u
meas tran start_end find v(vgls) at=20u
let start_peak_mv = 1e3*start_peak
let start_error_mv = 1e3*start_end - $vgl_mv_s
echo "start_peak_mv = $&start_peak_mv"
echo "start_error_mv = $&start_error_mv"
.endc

.end
