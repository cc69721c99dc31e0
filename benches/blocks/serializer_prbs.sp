serializer_prbs -- PRBS7 words through one tx_serializer
* =============================================================================
* serializer_prbs.sp -- PRBS7 words through one tx_serializer
* =============================================================================
* Models, corner parameters (vdd) and the cells are supplied by signoff sim.

.include $ROOT/blocks/tx_serializer.spice

* -----------------------------------------------------------------------------
* supplies
* -----------------------------------------------------------------------------
* The serializer and its divider have their own source, so their mean current
* is read alone
Vser   vser   0 {vdd}
Vbench vbench 0 {vdd}

* -----------------------------------------------------------------------------
* 1 GHz clock
* -----------------------------------------------------------------------------
* Weak cross-coupled inverters align the two kit buffer outputs, which
* otherwise differ by their rise and fall delays
Vck   ckr  0 pulse(0 {vdd} 0.48n 40p 40p 0.46n 1n)
Vckb  ckbr 0 pulse({vdd} 0 0.48n 40p 40p 0.46n 1n)
Xckbuf  ckr  0 0 vbench vbench cksrc  sky130_fd_sc_hd__buf_4
Xckbbuf ckbr 0 0 vbench vbench ckbsrc sky130_fd_sc_hd__buf_4
Xckx1   cksrc  0 0 vbench vbench ckbsrc sky130_fd_sc_hd__inv_2
Xckx2   ckbsrc 0 0 vbench vbench cksrc  sky130_fd_sc_hd__inv_2

* current probes for the clock input capacitance
Vick  cksrc  ck  0
Vickb ckbsrc ckb 0

* -----------------------------------------------------------------------------
* reset and seed load
* -----------------------------------------------------------------------------
* rst falls between clock edges, and load holds the seed word through the
* first ck250 edge after reset
Vrst  rstr  0 pwl(0 {vdd} 8n {vdd} 8.04n 0)
Vload loadr 0 pwl(0 {vdd} 12.5n {vdd} 12.54n 0)
Xrstbuf  rstr  0 0 vbench vbench rst  sky130_fd_sc_hd__buf_1
Xloadbuf loadr 0 0 vbench vbench load sky130_fd_sc_hd__buf_1

* -----------------------------------------------------------------------------
* PRBS7 word source, x^7 + x^6 + 1, eight bits per ck250 cycle
* -----------------------------------------------------------------------------
* Each next bit is s(n) = s(n-6) xor s(n-7), advanced eight steps at once
Xn0 d1 d2    0 0 vbench vbench n0 sky130_fd_sc_hd__xor2_1
Xn1 d2 d3    0 0 vbench vbench n1 sky130_fd_sc_hd__xor2_1
Xn2 d3 d4    0 0 vbench vbench n2 sky130_fd_sc_hd__xor2_1
Xn3 d4 d5    0 0 vbench vbench n3 sky130_fd_sc_hd__xor2_1
Xn4 d5 d6    0 0 vbench vbench n4 sky130_fd_sc_hd__xor2_1
Xn5 d6 d7    0 0 vbench vbench n5 sky130_fd_sc_hd__xor2_1
Xn6 d1 d2 d7 0 0 vbench vbench n6 sky130_fd_sc_hd__xor3_1
Xn7 d1 d3    0 0 vbench vbench n7 sky130_fd_sc_hd__xor2_1

* seed word 1111 1110 (d0 first)
Xs0 n0 vbench load 0 0 vbench vbench m0 sky130_fd_sc_hd__mux2_1
Xs1 n1 vbench load 0 0 vbench vbench m1 sky130_fd_sc_hd__mux2_1
Xs2 n2 vbench load 0 0 vbench vbench m2 sky130_fd_sc_hd__mux2_1
Xs3 n3 vbench load 0 0 vbench vbench m3 sky130_fd_sc_hd__mux2_1
Xs4 n4 vbench load 0 0 vbench vbench m4 sky130_fd_sc_hd__mux2_1
Xs5 n5 vbench load 0 0 vbench vbench m5 sky130_fd_sc_hd__mux2_1
Xs6 n6 vbench load 0 0 vbench vbench m6 sky130_fd_sc_hd__mux2_1
Xs7 n7 0      load 0 0 vbench vbench m7 sky130_fd_sc_hd__mux2_1

* launch flops on ck250, standing in for the gearbox
Xf0 ck250 m0 0 0 vbench vbench d0 sky130_fd_sc_hd__dfxtp_1
Xf1 ck250 m1 0 0 vbench vbench d1 sky130_fd_sc_hd__dfxtp_1
Xf2 ck250 m2 0 0 vbench vbench d2 sky130_fd_sc_hd__dfxtp_1
Xf3 ck250 m3 0 0 vbench vbench d3 sky130_fd_sc_hd__dfxtp_1
Xf4 ck250 m4 0 0 vbench vbench d4 sky130_fd_sc_hd__dfxtp_1
Xf5 ck250 m5 0 0 vbench vbench d5 sky130_fd_sc_hd__dfxtp_1
Xf6 ck250 m6 0 0 vbench vbench d6 sky130_fd_sc_hd__dfxtp_1
Xf7 ck250 m7 0 0 vbench vbench d7 sky130_fd_sc_hd__dfxtp_1

* -----------------------------------------------------------------------------
* divider, serializer and load
* -----------------------------------------------------------------------------
Xdiv ck ckb rst ck500 ck500b ck250 ck250b vser 0 tx_clock_divider
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck500 ck500b ck250 ck250b q qb vser 0 tx_serializer

* inputs of two tx_driver blocks on each output, estimate
Cdrv_q  q  0 20f
Cdrv_qb qb 0 20f

.control
set num_threads=1
tran 1p 84n 0 5p

* =============================================================================
* Energy over 14 words
* =============================================================================
meas tran iser avg i(vser) from=20.58n to=76.58n
meas tran vsup avg v(vser) from=20.58n to=76.58n
let energy_pj_bit = -iser*vsup/2e9*1e12
let half = vsup/2
let lo10 = 0.1*vsup
let lo20 = 0.2*vsup
let hi80 = 0.8*vsup
let hi90 = 0.9*vsup

* =============================================================================
* Reset phase, latency and final-stage delay
* =============================================================================
* ck rising edges are counted from the first one that sees rst low
meas tran t_rst when v(rst)=$&half fall=1
meas tran t_first250 when v(ck250)=$&half rise=1 td=$&t_rst
meas tran t_ck_first when v(ck)=$&half rise=1 td=$&t_rst
let ck250_first_rise_ck_edge = floor((t_first250 - t_ck_first)/1n) + 1
let edge = ck250_first_rise_ck_edge
meas tran t_launch when v(ck)=$&half rise=$&edge td=$&t_rst
let tdiv_ps = (t_first250 - t_launch)/1p

* Bit 0 of the seed word follows the ck falling edge 3.5 cycles after the
* launching edge. Bit 7 is the first falling bit, after the fourth rising
* edge from there, and gives the final-stage delay.
let from = t_launch + 3.4n
meas tran t_start when v(ck)=$&half fall=1 td=$&from
meas tran t_edge7 when v(ck)=$&half rise=4 td=$&t_start
meas tran t_q7 when v(q)=$&half fall=1 td=$&t_edge7
let t_final = t_q7 - t_edge7
let final_stage_delay_ps = t_final/1p
let latency_ps = (t_start + t_final - t_first250)/1p

* =============================================================================
* Bits at q and qb against the seed word and x^7 + x^6 + 1
* =============================================================================
let bits = 128
compose seed values 1 1 1 1 1 1 1 0
let expected = vector(bits)
let n = 0
while n lt bits
  if n lt 8
    let expected[n] = seed[n]
  else
    let expected[n] = (expected[n - 6] + expected[n - 7]) % 2
  end
  let n = n + 1
end

* sampled in the middle of each 500 ps bit
let bit_errors = 0
let complement_errors = 0
let n = 0
while n lt bits
  let ts = t_start + n*0.5n + t_final + 0.25n
  meas tran q_bit find v(q) at=$&ts
  meas tran qb_bit find v(qb) at=$&ts
  let bit_errors = bit_errors + abs((q_bit gt half) - expected[n])
  let complement_errors = complement_errors + abs((qb_bit lt half) - expected[n])
  let n = n + 1
end
let bits_compared = bits

* =============================================================================
* q/qb skew and q edges, every transition after bit 0
* =============================================================================
* The k-th crossing of each level after the middle of bit 0 belongs to the
* k-th transition of the expected stream.
let from = t_start + t_final + 0.25n
let transitions = 0
let skew_max = 0
let skew_rise_sum = 0
let skew_fall_sum = 0
let rise2080_sum = 0
let fall2080_sum = 0
let rise1090_sum = 0
let fall1090_sum = 0
let rises = 0
let falls = 0
let unpaired = 0
let n = 1
while n lt bits
  if expected[n] ne expected[n - 1]
    let transitions = transitions + 1
    let k = transitions
    meas tran tq when v(q)=$&half cross=$&k td=$&from
    meas tran tqb when v(qb)=$&half cross=$&k td=$&from
    meas tran tq10 when v(q)=$&lo10 cross=$&k td=$&from
    meas tran tq20 when v(q)=$&lo20 cross=$&k td=$&from
    meas tran tq80 when v(q)=$&hi80 cross=$&k td=$&from
    meas tran tq90 when v(q)=$&hi90 cross=$&k td=$&from
    let skew = tq - tqb
    let skew_max = (skew_max + abs(skew) + abs(skew_max - abs(skew)))/2
    let bit_start = t_start + n*0.5n
    let unpaired = unpaired + (abs(skew) gt 50p) + (abs(tq - bit_start - t_final) gt 100p)
    if expected[n] gt 0
      let skew_rise_sum = skew_rise_sum + skew
      let rise2080_sum = rise2080_sum + tq80 - tq20
      let rise1090_sum = rise1090_sum + tq90 - tq10
      let rises = rises + 1
    else
      let skew_fall_sum = skew_fall_sum + skew
      let fall2080_sum = fall2080_sum + tq20 - tq80
      let fall1090_sum = fall1090_sum + tq10 - tq90
      let falls = falls + 1
    end
  end
  let n = n + 1
end
let skew_max_ps = skew_max/1p
let skew_q_rise_ps = skew_rise_sum/rises/1p
let skew_q_fall_ps = skew_fall_sum/falls/1p
let edge_2080_rise_ps = rise2080_sum/rises/1p
let edge_2080_fall_ps = fall2080_sum/falls/1p
let edge_1090_rise_ps = rise1090_sum/rises/1p
let edge_1090_fall_ps = fall1090_sum/falls/1p

* =============================================================================
* Timing windows of every latch
* =============================================================================
* Setup is the time from an input change to the next closing edge, hold the
* time from the closing edge before it. Closing edges are periodic from the
* first one a word after the first ck250 edge. t_change ends each node's
* list by failing, so it is the bench's one may_fail measure.
let from = t_first250 + 4n
meas tran close_840 when v(ck250)=$&half fall=1 td=$&from
meas tran close_841 when v(ck250)=$&half rise=1 td=$&from
meas tran close_420 when v(ck500)=$&half fall=1 td=$&from
meas tran close_421 when v(ck500)=$&half rise=1 td=$&from
meas tran close_210 when v(xser.xmux21.cki)=$&half fall=1 td=$&from
meas tran close_211 when v(xser.xmux21.cki)=$&half rise=1 td=$&from
compose close values $&close_840 $&close_841 $&close_420 $&close_421 $&close_210 $&close_211
compose period values 4e-9 4e-9 2e-9 2e-9 1e-9 1e-9
compose node_latch values 0 0 0 0 1 1 1 1 2 2 3 3 4 5
let setup = vector(6)*0 + 1
let hold = vector(6)*0 + 1
let changes = vector(6)*0
let last_close = 83.5n
let j = 0
foreach node d0 d1 d2 d3 d4 d5 d6 d7 xser.s0 xser.s2 xser.s1 xser.s3 xser.t0 xser.t1
  let latch = node_latch[j]
  let first_close = close[latch]
  let p = period[latch]
  let k = 1
  let more = 1
  while more gt 0
    let t_change = -1
    meas tran t_change when v($node)=$&half cross=$&k td=$&first_close
    if t_change lt 0
      let more = 0
    else
      let next_close = first_close + ceil((t_change - first_close)/p)*p
      let before = next_close - t_change
      let after = t_change - next_close + p
      if next_close lt last_close
        let setup[latch] = (setup[latch] + before - abs(setup[latch] - before))/2
      end
      let hold[latch] = (hold[latch] + after - abs(hold[latch] - after))/2
      let changes[latch] = changes[latch] + 1
      let k = k + 1
    end
  end
  let j = j + 1
end
let stage84_latch0_setup_ps = setup[0]/1p
let stage84_latch0_hold_ps = hold[0]/1p
let stage84_latch1_setup_ps = setup[1]/1p
let stage84_latch1_hold_ps = hold[1]/1p
let stage42_latch0_setup_ps = setup[2]/1p
let stage42_latch0_hold_ps = hold[2]/1p
let stage42_latch1_setup_ps = setup[3]/1p
let stage42_latch1_hold_ps = hold[3]/1p
let stage21_latch0_setup_ps = setup[4]/1p
let stage21_latch0_hold_ps = hold[4]/1p
let stage21_latch1_setup_ps = setup[5]/1p
let stage21_latch1_hold_ps = hold[5]/1p

* =============================================================================
* Clock input capacitance, charge of ten rising edges over vdd
* =============================================================================
let charge_ck = 0
let charge_ckb = 0
let m = 0
while m lt 10
  let from = t_first250 + 20n + m*1n
  meas tran t_ck when v(ck)=$&half rise=1 td=$&from
  meas tran t_ckb when v(ckb)=$&half rise=1 td=$&from
  let t1 = t_ck - 200p
  let t2 = t_ck + 200p
  meas tran q_ck integ i(vick) from=$&t1 to=$&t2
  let t1 = t_ckb - 200p
  let t2 = t_ckb + 200p
  meas tran q_ckb integ i(vickb) from=$&t1 to=$&t2
  let charge_ck = charge_ck + abs(q_ck)
  let charge_ckb = charge_ckb + abs(q_ckb)
  let m = m + 1
end
let cin_ck_ff = charge_ck/10/vsup/1f
let cin_ckb_ff = charge_ckb/10/vsup/1f

* =============================================================================
* Figures
* =============================================================================
echo "bits_compared = $&bits_compared"
echo "bit_errors = $&bit_errors"
echo "complement_errors = $&complement_errors"
echo "ck250_first_rise_ck_edge = $&ck250_first_rise_ck_edge"
echo "tdiv_ps = $&tdiv_ps"
echo "final_stage_delay_ps = $&final_stage_delay_ps"
echo "latency_ps = $&latency_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "skew_q_rise_ps = $&skew_q_rise_ps"
echo "skew_q_fall_ps = $&skew_q_fall_ps"
echo "edge_2080_rise_ps = $&edge_2080_rise_ps"
echo "edge_2080_fall_ps = $&edge_2080_fall_ps"
echo "edge_1090_rise_ps = $&edge_1090_rise_ps"
echo "edge_1090_fall_ps = $&edge_1090_fall_ps"
echo "stage84_latch0_setup_ps = $&stage84_latch0_setup_ps"
echo "stage84_latch0_hold_ps = $&stage84_latch0_hold_ps"
echo "stage84_latch1_setup_ps = $&stage84_latch1_setup_ps"
echo "stage84_latch1_hold_ps = $&stage84_latch1_hold_ps"
echo "stage42_latch0_setup_ps = $&stage42_latch0_setup_ps"
echo "stage42_latch0_hold_ps = $&stage42_latch0_hold_ps"
echo "stage42_latch1_setup_ps = $&stage42_latch1_setup_ps"
echo "stage42_latch1_hold_ps = $&stage42_latch1_hold_ps"
echo "stage21_latch0_setup_ps = $&stage21_latch0_setup_ps"
echo "stage21_latch0_hold_ps = $&stage21_latch0_hold_ps"
echo "stage21_latch1_setup_ps = $&stage21_latch1_setup_ps"
echo "stage21_latch1_hold_ps = $&stage21_latch1_hold_ps"
echo "cin_ck_ff = $&cin_ck_ff"
echo "cin_ckb_ff = $&cin_ckb_ff"
echo "energy_pj_bit = $&energy_pj_bit"

* The skew and edge figures rest on the pairing of crossings, and the windows
* on at least one change of every latch input.
if unpaired gt 0
  echo "Error: $&unpaired q or qb crossings do not fall on the expected bit boundaries"
  quit 1
end
if vecmin(changes) lt 4
  echo "Error: a latch input changed fewer than four times"
  quit 1
end
.endc

.end
