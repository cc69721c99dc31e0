deserializer -- rx_clock_divider and rx_deserializer on PRBS7 at 1 Gb/s
* =============================================================================
* deserializer.sp -- divider and deserializer timing check
* =============================================================================
* Models, corner parameters (vdd) and the cells are supplied by signoff sim.

.param tck0 = 2n
.csparam vdd_value = {vdd}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd_bench  vdd_bench  0  {vdd}
Vdd_div    vdd_div    0  {vdd}
Vdd_des    vdd_des    0  {vdd}

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* receive clock pair
Vck         ck_source   0  PULSE(0 {vdd} {tck0}      40p 40p 460p 1n)
Vckb        ckb_source  0  PULSE(0 {vdd} {tck0-0.5n} 40p 40p 460p 1n)
Xck_buf     ck_source   0 0 vdd_bench vdd_bench ck_drive   sky130_fd_sc_hd__buf_2
Xckb_buf    ckb_source  0 0 vdd_bench vdd_bench ckb_drive  sky130_fd_sc_hd__buf_2
Vck_sense   ck_drive    ck   0
Vckb_sense  ckb_drive   ckb  0

* reset, released between ck edges
Vrst        rst_source  0  PWL(0 {vdd} {tck0+3.3n} {vdd} {tck0+3.34n} 0)
Xrst_buf    rst_source  0 0 vdd_bench vdd_bench rst  sky130_fd_sc_hd__buf_1

* The slicer of this deserializer decides on ckb, so d is launched after ckb
* rising edges. The control section writes the PWL points of each run.
Vd          d_source    0  PWL(0 0 1n 0)
Xd_buf      d_source    0 0 vdd_bench vdd_bench d_drive  sky130_fd_sc_hd__buf_1
Vd_sense    d_drive     d    0

* -----------------------------------------------------------------------------
* Blocks under test and their loads
* -----------------------------------------------------------------------------
Xdivider       ck ckb rst ck500 ck250 vdd_div 0 rx_clock_divider
Vck500_sense   ck500  ck500_in  0
Vck250_sense   ck250  ck250_in  0
Xdeserializer  d ck500_in ck250_in q3 q2 q1 q0 vdd_des 0 rx_deserializer

* word clock capture and gearbox inputs
Cword  ck250  0  10f
Cq3    q3     0  3f
Cq2    q2     0  3f
Cq1    q1     0  3f
Cq0    q0     0  3f

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
let vh         = vdd_value
let vmid       = vh/2
let tck0       = 2n
let tedge      = 40p
let tsample    = 2n
let bits_full  = 150
let bits_short = 70
let resolution = 2

* d delays after the ckb edge at the pins, in ps: slicer delays of 80 to
* 200 ps, and the same shifted by a quarter period either way
compose check_delay values (-170) (-110) (-50) 80 140 200 330 390 450
let check_count = length(check_delay)

* search brackets in ps, inner ends at the outermost check delays
let setup_pass = 450
let setup_fail = 1000
let hold_pass  = -170
let hold_fail  = -700

* -----------------------------------------------------------------------------
* PRBS7, x^7 + x^6 + 1, seed all ones
* -----------------------------------------------------------------------------
let reg  = vector(7)*0 + 1
let prbs = vector(127)
let n = 0
while n lt 127
  let prbs[n] = reg[6]
  let feedback = (reg[6] + reg[5]) % 2
  let reg[6] = reg[5]
  let reg[5] = reg[4]
  let reg[4] = reg[3]
  let reg[3] = reg[2]
  let reg[2] = reg[1]
  let reg[1] = reg[0]
  let reg[0] = feedback
  let n = n + 1
end

* first falling bit boundary, for the pin delay of falling d
let first_fall = 1
while prbs[first_fall] eq 1
  let first_fall = first_fall + 1
end

* -----------------------------------------------------------------------------
* Runs: calibration, checks, setup search, hold search
* -----------------------------------------------------------------------------
let stage            = 0
let check_index      = 0
let offset           = 0
let total_errors     = 0
let failed_checks    = 0
let failed_measures  = 0

while stage lt 4
  if stage eq 0
    let delay_pin = 140
    let bits = bits_full
  end
  if stage eq 1
    let delay_pin = check_delay[check_index]
    let bits = bits_full
  end
  if stage eq 2
    let delay_pin = floor((setup_pass + setup_fail)/2)
    let bits = bits_short
  end
  if stage eq 3
    let delay_pin = ceil((hold_pass + hold_fail)/2)
    let bits = bits_short
  end
  let min_words = floor((bits - 16)/4) - 1

  * One edge at every bit boundary. ngspice drops an alter of more than about
  * 800 PWL values without a message, so a run holds at most 190 bits.
  let delay_source = (delay_pin - offset)*1p
  let points = vector(4*bits + 2)*0
  let previous = 0
  let n = 0
  while n lt bits
    let bit = prbs[n % 127]
    let t = tck0 - 0.5n + n*1n + delay_source
    let points[4*n + 2] = t
    let points[4*n + 3] = previous*vh
    let points[4*n + 4] = t + tedge
    let points[4*n + 5] = bit*vh
    let previous = bit
    let n = n + 1
  end
  alter @vd[pwl] = [ $&points ]
  let tstop = tck0 + (bits - 2)*1n
  tran 20p $&tstop

  * delay of d after the ckb edge at the pins, mean of rise and fall
  let t_ckb_rise = -1
  let t_ckb_fall = -1
  let t_d_rise = -1
  let t_d_fall = -1
  let t_word = -1
  let fall_edge = first_fall + 1
  meas tran t_ckb_rise when v(ckb)=$&vmid rise=1
  meas tran t_ckb_fall when v(ckb)=$&vmid rise=$&fall_edge
  meas tran t_d_rise when v(d)=$&vmid rise=1
  meas tran t_d_fall when v(d)=$&vmid fall=1
  meas tran t_word when v(ck250)=$&vmid rise=1 td=6n
  let missing = (t_ckb_rise lt 0) + (t_ckb_fall lt 0) + (t_d_rise lt 0) + (t_d_fall lt 0) + (t_word lt 0)
  let measured_pin = ((t_d_rise - t_ckb_rise) + (t_d_fall - t_ckb_fall))/2/1p

  * words on q, sampled tsample after each ck250 rising edge
  let errors = 0
  let words = 0
  let tw = t_word + 4n
  while tw + 4n lt tstop
    let kw = floor((tw - tck0)/1n)
    let ts = tw + tsample
    meas tran s0 find v(q0) at=$&ts
    meas tran s1 find v(q1) at=$&ts
    meas tran s2 find v(q2) at=$&ts
    meas tran s3 find v(q3) at=$&ts
    let errors = errors + abs((s0 gt vmid) - prbs[(kw - 4) % 127])
    let errors = errors + abs((s1 gt vmid) - prbs[(kw - 3) % 127])
    let errors = errors + abs((s2 gt vmid) - prbs[(kw - 2) % 127])
    let errors = errors + abs((s3 gt vmid) - prbs[(kw - 1) % 127])
    let words = words + 1
    let tw = tw + 4n
  end
  let missing = missing + (words lt min_words)

  * reset phase, currents, pin charges and output delay, on the first run
  if stage eq 0
    let t_rst = -1
    let t_ck_first = -1
    let t_first500 = -1
    let t_fall500 = -1
    let t_first250 = -1
    meas tran t_rst when v(rst)=$&vmid fall=1
    meas tran t_ck_first when v(ck)=$&vmid rise=1
    meas tran t_first500 when v(ck500)=$&vmid rise=1 td=$&t_rst
    meas tran t_fall500 when v(ck500)=$&vmid fall=1 td=$&t_first500
    meas tran t_first250 when v(ck250)=$&vmid rise=1 td=$&t_rst
    let missing = missing + (t_rst lt 0) + (t_ck_first lt 0) + (t_first500 lt 0) + (t_fall500 lt 0) + (t_first250 lt 0)
    let n_rst = ceil((t_rst - t_ck_first)/1n)
    let n500 = floor((t_first500 - t_ck_first)/1n)
    let n250 = floor((t_first250 - t_ck_first)/1n)
    let edge500 = n500 - n_rst + 1
    let edge250 = n250 - n_rst + 1
    let delay500_rise = (t_first500 - t_ck_first - n500*1n)/1p
    let delay500_fall = (t_fall500 - t_ck_first - (n500 + 1)*1n)/1p
    let delay250 = (t_first250 - t_ck_first - n250*1n)/1p

    * both clocks must stand low from the synchronised reset to the restart
    let held_from = tck0 + 2.5n
    let held_to = t_ck_first + (n_rst + 2)*1n - 0.1n
    let held500 = -1
    let held250 = -1
    meas tran held500 max v(ck500) from=$&held_from to=$&held_to
    meas tran held250 max v(ck250) from=$&held_from to=$&held_to
    let missing = missing + (held500 lt -0.5) + (held250 lt -0.5)
    set carry_reset = "($&edge500) ($&edge250) ($&held500) ($&held250) ($&delay500_rise) ($&delay500_fall) ($&delay250)"

    * mean supply currents over 30 word periods
    let average_from = t_first250 + 8n
    let average_to = average_from + 120n
    let i_div = 1
    let i_des = 1
    meas tran i_div avg i(vdd_div) from=$&average_from to=$&average_to
    meas tran i_des avg i(vdd_des) from=$&average_from to=$&average_to
    let missing = missing + (i_div gt 0) + (i_des gt 0)
    let current_div = -i_div/1u
    let current_des = -i_des/1u
    set carry_current = "($&current_div) ($&current_des)"

    * pin capacitance as charge over swing, mean of a rising and a falling edge
    let qck_rise = 0
    let qck_fall = 0
    let qckb_rise = 0
    let qckb_fall = 0
    let qd_rise = 0
    let qd_fall = 0
    let q500_rise = 0
    let q500_fall = 0
    let q250_rise = 0
    let q250_fall = 0
    let t1 = tck0 + 20n - 0.1n
    let t2 = tck0 + 20n + 0.4n
    let t3 = tck0 + 20n + 0.9n
    meas tran qck_rise integ i(vck_sense) from=$&t1 to=$&t2
    meas tran qck_fall integ i(vck_sense) from=$&t2 to=$&t3
    let t1 = t1 - 0.5n
    let t2 = t2 - 0.5n
    let t3 = t3 - 0.5n
    meas tran qckb_rise integ i(vckb_sense) from=$&t1 to=$&t2
    meas tran qckb_fall integ i(vckb_sense) from=$&t2 to=$&t3
    let t1 = t_d_rise - 0.15n
    let t2 = t_d_rise + 0.35n
    meas tran qd_rise integ i(vd_sense) from=$&t1 to=$&t2
    let t1 = t_d_fall - 0.15n
    let t2 = t_d_fall + 0.35n
    meas tran qd_fall integ i(vd_sense) from=$&t1 to=$&t2
    let t1 = t_first500 + 8n - 0.2n
    let t2 = t_first500 + 8n + 0.8n
    let t3 = t_first500 + 8n + 1.8n
    meas tran q500_rise integ i(vck500_sense) from=$&t1 to=$&t2
    meas tran q500_fall integ i(vck500_sense) from=$&t2 to=$&t3
    let t1 = t_first250 + 8n - 0.2n
    let t2 = t_first250 + 8n + 1.8n
    let t3 = t_first250 + 8n + 3.8n
    meas tran q250_rise integ i(vck250_sense) from=$&t1 to=$&t2
    meas tran q250_fall integ i(vck250_sense) from=$&t2 to=$&t3
    let missing = missing + (qck_rise le 0) + (qck_fall ge 0) + (qckb_rise le 0) + (qckb_fall ge 0)
    let missing = missing + (qd_rise le 0) + (qd_fall ge 0) + (q500_rise le 0) + (q500_fall ge 0)
    let missing = missing + (q250_rise le 0) + (q250_fall ge 0)
    let c_ck = (qck_rise - qck_fall)/2/vh/1f
    let c_ckb = (qckb_rise - qckb_fall)/2/vh/1f
    let c_d = (qd_rise - qd_fall)/2/vh/1f
    let c_ck500 = (q500_rise - q500_fall)/2/vh/1f
    let c_ck250 = (q250_rise - q250_fall)/2/vh/1f
    set carry_caps = "($&c_ck) ($&c_ckb) ($&c_d) ($&c_ck500) ($&c_ck250)"

    * output delay after the ck250 rising edge, over twelve words
    let q_first = 1
    let q_last = 0
    let j = 2
    while j lt 14
      let tw = t_first250 + j*4n
      let from = tw - 0.1n
      let tq0 = -1
      let tq1 = -1
      let tq2 = -1
      let tq3 = -1
      meas tran tq0 when v(q0)=$&vmid cross=1 td=$&from
      meas tran tq1 when v(q1)=$&vmid cross=1 td=$&from
      meas tran tq2 when v(q2)=$&vmid cross=1 td=$&from
      meas tran tq3 when v(q3)=$&vmid cross=1 td=$&from

      * a crossing more than 1 ns after the edge belongs to a later word
      let tq = vector(4)
      let tq[0] = tq0 - tw
      let tq[1] = tq1 - tw
      let tq[2] = tq2 - tw
      let tq[3] = tq3 - tw
      let inside = (tq gt 0)*(tq lt 1n)
      let word_first = vecmin(tq*inside + (1 - inside))
      let word_last = vecmax(tq*inside)
      let q_first = (q_first + word_first - abs(q_first - word_first))/2
      let q_last = (q_last + word_last + abs(q_last - word_last))/2
      let j = j + 1
    end
    let missing = missing + (q_first ge 1) + (q_last le 0)
    let q_first = q_first/1p
    let q_last = q_last/1p
    set carry_q = "($&q_first) ($&q_last)"
  end

  set carry_pin = "$&measured_pin"
  set carry_errors = "$&errors"
  set carry_words = "$&words"
  set carry_missing = "$&missing"
  setplot const
  destroy all

  * A run with a failed measurement counts as a failed run.
  let failed_measures = failed_measures + $carry_missing
  let run_failed = ($carry_errors gt 0) + ($carry_missing gt 0)

  if stage eq 0
    let offset = $carry_pin - 140
    echo "calibration: d pin delay minus source delay = $&offset ps, $carry_words words, $carry_errors bit errors"
    compose reset_figures values $carry_reset
    compose currents values $carry_current
    compose caps values $carry_caps
    compose q_delay values $carry_q
    let total_errors = total_errors + $carry_errors
    let failed_checks = failed_checks + (run_failed gt 0)
    let stage = 1
  else
    echo "run: d $carry_pin ps after ckb, $carry_words words, $carry_errors bit errors, $carry_missing failed measures"
    if stage eq 1
      let total_errors = total_errors + $carry_errors
      let failed_checks = failed_checks + (run_failed gt 0)
      let check_index = check_index + 1
      if check_index ge check_count
        let stage = 2
      end
    else
      if stage eq 2
        if run_failed eq 0
          let setup_pass = delay_pin
        else
          let setup_fail = delay_pin
        end
        if setup_fail - setup_pass le resolution
          let stage = 3
        end
      else
        if run_failed eq 0
          let hold_pass = delay_pin
        else
          let hold_fail = delay_pin
        end
        if hold_pass - hold_fail le resolution
          let stage = 4
        end
      end
    end
  end
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* A search end that never failed means the edge was not found.
let edges_found = (setup_fail lt 1000) + (hold_fail gt -700)

let value = reset_figures[0]
echo "first_ck500_rise_ck_edge_after_rst_fall = $&value"
let value = reset_figures[1]
echo "first_ck250_rise_ck_edge_after_rst_fall = $&value"
let value = reset_figures[2]
echo "ck500_max_in_reset_v = $&value"
let value = reset_figures[3]
echo "ck250_max_in_reset_v = $&value"
let value = reset_figures[4]
echo "ck_to_ck500_rise_ps = $&value"
let value = reset_figures[5]
echo "ck_to_ck500_fall_ps = $&value"
let value = reset_figures[6]
echo "ck_to_ck250_rise_ps = $&value"
let value = currents[0]
echo "divider_current_ua = $&value"
let value = currents[1]
echo "deserializer_current_ua = $&value"
let value = currents[0] + currents[1]
echo "divider_plus_deserializer_current_ua = $&value"
let value = caps[0]
echo "divider_ck_pin_ff = $&value"
let value = caps[1]
echo "divider_ckb_pin_ff = $&value"
let value = caps[2]
echo "deserializer_d_pin_ff = $&value"
let value = caps[3]
echo "deserializer_ck500_pin_ff = $&value"
let value = caps[4]
echo "deserializer_ck250_pin_ff = $&value"
let value = q_delay[0]
echo "ck250_to_q_min_ps = $&value"
let value = q_delay[1]
echo "ck250_to_q_max_ps = $&value"
echo "latest_passing_delay_ps = $&setup_pass"
echo "earliest_passing_delay_ps = $&hold_pass"
let value = setup_pass + 50
echo "setup_margin_early_phase_ps = $&value"
let value = -170 - hold_pass
echo "hold_margin_early_phase_ps = $&value"
let value = setup_pass - 200
echo "setup_margin_operating_phase_ps = $&value"
let value = 80 - hold_pass
echo "hold_margin_operating_phase_ps = $&value"
let value = setup_pass - 450
echo "setup_margin_late_phase_ps = $&value"
let value = 330 - hold_pass
echo "hold_margin_late_phase_ps = $&value"
echo "check_bit_errors = $&total_errors"
echo "failed_checks = $&failed_checks"

* A failed measure or a short run would pass for a timing failure in the
* searches, and a search that never failed measured no edge at all.
if failed_measures gt 0
  echo "Error: $&failed_measures measurements failed or runs were cut short"
  quit 1
end
if edges_found lt 2
  echo "Error: a timing edge lies outside its search bracket"
  quit 1
end
.endc

.end
