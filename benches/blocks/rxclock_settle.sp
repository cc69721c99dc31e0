lenmodo clock receiver and replica start-up
* =============================================================================
* rxclock_settle.sp -- bias settling of receiver and replica from power-up
* =============================================================================
* Models, corner parameters (vdd, vdrv) and the cells are supplied by
* signoff sim.

* supplies ramp in 2 ns while both clocks already run
Vdd    vdd  0  pwl(0 0 2n {vdd})
Vss    vss  0  0

* stand-in forwarded clock, 50 mV peak-to-peak around 105 mV at the pad
Vs     src  0  sin({0.105 * 113.8 / 63.8} {0.025 * 113.8 / 63.8} 1g)
Rs     src  pad  50
Xpad   pad  vdd vss  pad_esd
Xterm  pad  vss      clock_termination
Xr     pad  cki vdd vss  rx_clock_receiver
Xm0    cki  vss vss m0 m0b vdd vss  rx_clock_mux
Xm1    cki  vss vss m1 m1b vdd vss  rx_clock_mux
Xmd    cki  cki vss md mdb vdd vss  rx_clock_mux
Cl0    m0   0  7f
Cl1    m0b  0  7f
Cl2    m1   0  7f
Cl3    m1b  0  7f
Cl4    md   0  7f
Cl5    mdb  0  7f

* CKQ pair with real edges into the replica, loaded as in the transmit slice
Vsq    sq   0  pulse(1.8 0 0.25n 40p 40p 460p 1n)
Vsqb   sqb  0  pulse(0 1.8 0.25n 40p 40p 460p 1n)
XQ1n   ckq  sq   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ1p   ckq  sq   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQ2n   ckqb sqb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ2p   ckqb sqb  vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xd     ckq ckqb q qb vdd vss  tx_clock_delay
Cq     q    0  15f
Cqb    qb   0  15f

.control
set num_threads=1
tran 2p 402n
let half = vdd[length(vdd) - 1] / 2

* delay of one edge every 10 ns against the last one
meas tran mid avg v(pad) from=380n to=400n
let n = 40
let rx = vector(n)
let tx = vector(n)
let k = 0
while k < n
  let start = (k + 1) * 10n
  meas tran pr when v(pad)=$&mid rise=1 td=$&start
  meas tran cf when v(cki)=$&half fall=1 td=$&pr
  meas tran ir when v(ckq)=$&half rise=1 td=$&start
  meas tran qr when v(q)=$&half rise=1 td=$&ir
  let rx[k] = (cf - pr) * 1e12
  let tx[k] = (qr - ir) * 1e12
  let k = k + 1
end

* settled: the first sample after which every sample stays within 1 ps of the last
let rx_settle_ns = 0
let tx_settle_ns = 0
let k = n - 1
while k >= 0
  if abs(rx[k] - rx[n - 1]) > 1
    if rx_settle_ns = 0
      let rx_settle_ns = (k + 2) * 10
    end
  end
  if abs(tx[k] - tx[n - 1]) > 1
    if tx_settle_ns = 0
      let tx_settle_ns = (k + 2) * 10
    end
  end
  let k = k - 1
end
print rx tx
print rx_settle_ns tx_settle_ns
.endc
.end
