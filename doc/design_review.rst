.. =============================================================================
.. design_review.rst -- review findings of the lenmodo plan and their cover
.. =============================================================================

1. Findings
===========

Before circuit design the plan was checked against the specification with
concrete cases worked by arithmetic, and no simulation. The table below keeps each finding with its failing case, its
severity, the fix taken into the design, and the test or run that covers it.
Where the covering part is not built yet, the table says so, and the part
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Triode sub-drivers compress the levels, so the swing between one and
       three units cannot exceed 0.268 VDRV (102 mV at 0.38 V). The first
       levels of 75 and 225 mV were impossible.
     - high
     - Levels from a DC solve of resistive units. The even unit is sized near
       its swing optimum (about 70 ohm on at tt), and the slow-corner eye is
       the tightest row.
     - driver bench prints level_low_mv and level_high_mv at every corner;
       lane30 prints eye_height_mv at every corner (the row waits for the
       extracted driver)
   * - DR2
     - The calibration input forced only the odd data, so with idle zeros
       after reset every slicer was trimmed 35 to 64 mV low and PRBS never
       locked.
     - high
     - Each slicer's flip code is found with its pair held steady low and
       then steady high, and the mean code is loaded. There is no
       calibration input.
     - lane30 and lane8 load the trim codes that OFFSET found on the model
       of their corner; logic bench case 8 moves the reference 30 mV above
       and below the levels' mid, and every loaded threshold lands within
       0.69 mV of its wire's mid-level
   * - DR3
     - A two-unit calibration level sits 7 to 13 mV above the mid-point of the
       compressed levels, against a half-eye of 14 to 19 mV at ss.
     - high
     - Same trim at both levels. The trim DAC has a full scale of at least
       80 mV and an LSB of 1.3 to 1.8 mV.
     - slicer_trim design deck (every code at tt, ss and ff); the offset
       bench (16 mismatch samples at tt, ss and ff, row offset) runs the
       logic's search at both 30 mm levels and holds the residual to 10 mV
   * - DR4
     - An odd-to-even weight of Z_even/Z_odd = 1.5 is a current-mode ratio.
       With resistive units it leaves 12 to 15 mV of static mode crosstalk.
     - medium
     - The odd unit is sized from the DC solve, 7/6 of the even conductance.
     - driver bench prints static_crosstalk_mv at every corner
   * - DR5
     - Without mutual resistance the odd mode loses 1.5 times as much as the
       even mode, so aligning the modes leaves a trained FEXT ratio near
       0.66. A skin branch strong enough for the loss moves the mode
       impedances to about 95 and 65 ohm.
     - high
     - Mutual resistance of 0.2 R11 in the DC and skin parts, modelled as the
       shared return conductor of the ladder. The loss is the DC resistance
       of a fine-line trace. Terminations match the lossy 1 GHz mode
       impedances (76.0 and 51.5 ohm).
     - tests/test_channel.py compares each ladder with the analytic RLGC and
       prints the modal loss ratio (0.991 at 30 mm); the fext bench and the
       model bench print fext_ratio at every corner (the transistor row is
       unmet, signoff/pending)
   * - DR6
     - The sequencer ran on the word clocks of the dividers that it held in
       reset, so bring-up hung in RESET.
     - high
     - Sequencer on a free-running reference clock; each divider synchronises
       its own reset.
     - the dividers synchronise their reset (lane runs release it while the
       clock runs); the reset test holds both halves in reset with
       their word clocks stopped and finds none of 20 outputs unknown (reset
       bench); every logic bench case brings both halves up from reset
   * - DR7
     - A dead wire reached READY, because a flat tie of zero hits was accepted
       and the checker locked on all zeros.
     - high
     - MODAL shrinks its margin until a hit appears and fails with its own
       cause otherwise; a checker locks only after words holding both values.
     - logic bench case 7: a wire stuck low ends in FAIL in OFFSET, and an
       aggressor without crosstalk in FAIL in MODAL, both with the dead-wire
       cause (LR2 and LR4 below)
   * - DR8
     - The forwarded clock skipped the final multiplexer's delay, so both
       phases sampled 60 to 100 ps early.
     - medium
     - The clock is launched through a replica of the final multiplexer and
       a copy of the driver (tx_clock_driver, generated from those blocks),
       and the data's last-stage clock passes a replica of the receiver's
       clock path (tx_clock_delay).
     - lane30 prints sample_offset_ps at every corner, the slicers'
       sampling instant (clock edge plus the slicer's decision delay) against
       the eye centre, with the in-phase rx_clock_delay code that PHASE
       found on the model
   * - DR9
     - 0.5 nH with 2 nF resonates at 159 MHz with a Q near 5.
     - medium
     - About 4 ohm of series damping in each wire's decoupling, 0.5 ohm for
       the bus.
     - lane benches include the package network and all eight decouplers;
       the droop bench runs eight extracted drivers on them, 6.82 to 7.40 mV
       peak-to-peak at the three corners
   * - DR10
     - On the corrected channel the code-zero FEXT is about one LSB of a
       6-bit trim DAC.
     - medium
     - A 7-bit trim DAC with an LSB of 1.3 to 1.8 mV.
     - slicer_trim design deck; the model bench prints its hits and FEXT
       against code at every corner, with 1 mV rms of slicer noise; logic
       bench case 9 trains within one code of the least-FEXT code at tt, ss
       and ff

2. Second review
================

A second reading of the plan and the specification, without simulation, gave
the six cases below. Each was held against the design as built, by the shortest
run that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The data's last-stage clock passes a replica of the receiver's clock
       path, but the receiver sits on another die. The receive path takes
       644 ps at ss and 344 ps at ff, and the replica 664 and 360 ps, so a
       slow transmitter with a fast receiver samples 320 ps early and the
       reverse 285 ps late, beyond half a UI (rxclock_path design bench at
       ss and ff, schematic).
     - high
     - A coded delay in the clock path that the sequencer trains to the eye
       centre, checked in the model with the two dies at opposite corners.
     - rx_clock_delay on both clocks of rx_slice (rxclock_delay design bench
       at tt, ss and ff); the crossed-die shifts need codes 7 to 41 modulo
       the UI (rxclock_path); PHASE trains the in-phase code on the model
       with the dies at one corner and at opposite corners (logic bench cases
       1 and 2), and the lanes take it from the logic
   * - R2
     - The plan has one sequencer for both dies and no signal between them,
       so a receiver can trim while the far transmitter sends PRBS7, and no
       transmitter learns its hit counts.
     - high
     - The sequencer is split into a transmit half and a receive half joined
       by a slow sideband port (request, acknowledge, hit result).
     - logic bench case 5: the transmit half released 104 us after the
       receive half, and reset in READY, with user words compared after each
       training
   * - R3
     - The reference sits at the 30 mm mid-level, so on 8 mm the trim search
       with the pair high needs most of the DAC's full scale before any slicer
       offset. At tt the 8 mm far-end levels are 126.5 and
       201.7 mV against a reference of 112.1 mV, and the search flips at
       codes +9 and +57 of 63, which leaves about 9 mV for the slicer's own
       offset (the lane8 level solve and trim search at tt, schematic).
     - high
     - rx_reference has a second tap at the 8 mm mid-level (0.41 of VDRV),
       chosen by its short input before the trim. At 8 mm the search then
       flips at -20 and +21 (same runs), and lane8 leaves 42 codes.
     - lane8 prints its trim search and fails at full scale; the offset
       bench runs the 30 mm levels only, so the 8 mm search with mismatch is
       not run
   * - R4
     - The quadrature clock carries the forwarded path's own timing error, and
       the far-end crosstalk pulse lasts only about 35 ps, so a slicer that
       samples 50 ps early sees the quiet level at every modal code.
     - medium
     - A coded delay on the quadrature clock, set to each wire's crossing
       with the aggressor toggling before MODAL, and the lane's measured
       sampling offset used in the model's training.
     - the model trains with the quadrature sample at the partner's
       crossing, quantised to the delay's step; CROSSING puts the quadrature
       sample within 7.3 ps of the crossing in logic bench cases 2 and 3
   * - R5
     - The RX divider's reset is released on any 1 GHz cycle, so the received
       word boundary falls at any of eight positions, and the PRBS checker
       locks at every one.
     - medium
     - After PRBS a known marker word is sent and the RX gearbox slips until
       it matches, with a time-out.
     - logic bench case 10: four restarts by register, user words compared
       after each
   * - R6
     - Capacitance-only extraction leaves the straps, contacts and pad route
       of the drawn driver at zero ohms, about 2 mV of the slow-corner eye,
       and hides resistive supply bounce.
     - medium
     - Extraction stays capacitance only (CR1): the layout script counts
       the resistance of the straps and of the sub-drivers' diffusion
       contacts on VDRV, ground and the pad, and the decks place it in series
       with the extracted driver.
     - layout bench and blocks/tx_driver_straps.spice; lane30, lane8, fext,
       driver and droop benches on the extracted driver with those resistors
       (CR1)

3. Review of the changed plan
=============================

The changes that answered R1 to R6 (the coded receive clock delays, the two
sequencer halves and their sideband, the PHASE, CROSSING and ALIGN states, the
strap resistance of the drawn driver, and the voltage and CI budgets) were
reviewed in one more round by reading and arithmetic. The table below keeps its
five findings with the run that covers each. Where the covering part is not
built yet, the table says so, and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR1
     - The slow-corner voltage budget left out the drawn driver's strap
       resistance (about 0.86 mV an ohm) and understated droop, which moves
       both levels and costs about 0.26 of its peak-to-peak. The arithmetic
       then gave about 27 mV against the 30 mV limit.
     - high
     - Straps held to 0.2 ohm on VDRV and on ground and 0.5 ohm to the pad,
       computed by the layout script and placed in series with the extracted
       driver. Droop target 10 mV.
     - layout bench: straps of 0.185 ohm on VDRV, 0.044 ohm on ground and
       0.150 ohm to the pad (own rows strap_vdrv, strap_vss, strap_pad), and
       2.2 and 1.9 ohm of diffusion contacts on VDRV and the pad, all placed
       in series with the extracted driver; droop bench, eight extracted
       drivers: 6.82, 7.40 and 7.22 mV at tt, ss and ff; lane30 eye_height_mv
       on the extracted driver: 38.56 mV at ss, 33.81 mV at ff (the lowest)
   * - CR2
     - CROSSING counted both slicers of a toggling 1010 wire, which read
       opposite bits, so the search stopped at code 0. The mean over wires
       and the PHASE run also broke where the codes wrap at the end of the
       delay range.
     - high
     - CROSSING counts one slicer, starts half a UI from the PHASE code and
       averages modulo the UI in codes. PHASE joins error-free runs that touch
       both ends of the scan.
     - logic bench case 3 moves the eye centre and the crossing to codes 2
       and 61: PHASE samples +10.3 and -1.4 ps from the eye centre and
       CROSSING +5.1 and +3.7 ps from the crossing, against 27.4 ps; case 2
       puts the dies at opposite corners (LR1 and LR3 below)
   * - CR3
     - With the reference at the 30 mm mid-level, the 8 mm steady-high trim
       search needed about 90 mV of an 82 to 95 mV full scale.
     - high
     - rx_reference has a tap at the 8 mm mid-level, selected before OFFSET
       (R3).
     - lane8 trim search and the row trim_reach8; the offset bench runs the
       30 mm levels only, so the 8 mm search with mismatch is not run
   * - CR4
     - The RX word clock follows the forwarded clock while the RX reference
       clock runs up to 200 ppm away, so a word FIFO between them slips a word
       every 40 us.
     - high
     - The RX gearbox, checkers and counters stay in the RX word-clock domain,
       and only codes, counts and status cross to the reference clock.
     - logic bench case 4: 200 ppm between the reference clocks, 219,992
       user words compared over 220 us, none wrong
   * - CR5
     - LINK timed out when the transmitting die left reset late, FAIL had no
       exit, and a transmitting die reset in READY left the receiver in READY
       with every word rotated.
     - medium
     - LINK waits without a time-out and shows the partner absent, the
       transmit half holds a ready level on the sideband, and a register
       restart leaves FAIL.
     - logic bench case 5: LINK waits 104 us with the partner absent; a
       transmit reset in READY gives one new training; FAIL from stopped word
       clocks leaves by a register restart; user words compared after each

4. Findings while building the logic
====================================

Building the logic on the model showed four more faults in the plan's training
table. Each was fixed in the RTL, and the logic notes give the rules as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR1
     - A toggling 1010 wire repeats every two UI, so the one-UI step back of
       the quadrature code at the wrap inverts one slicer's reading. CROSSING
       took the wrap for the crossing (at tt, every wire at step 8 of 44), and
       MODAL then sampled between the aggressor's edges.
     - high
     - The reading is inverted past the wrap before it is compared.
     - logic bench cases 1 to 3 (quadrature sample within 7.3 ps of the
       crossing)
   * - LR2
     - With 1 mV rms of slicer noise, a victim trimmed to its quiet level plus
       zero margin always shows hits, so MODAL's dead-aggressor FAIL is never
       reached and a dead aggressor passes with a code drawn by the noise.
     - high
     - A pair shows crosstalk only where its most and least hit codes differ
       by 128 of 1024 decisions; otherwise the margin shrinks, and at zero
       margin the pair fails with the dead-wire cause.
     - logic bench case 7 (an aggressor without crosstalk) and case 9
   * - LR3
     - At ff the in-phase range covers about 1.1 UI, so a scan often holds a
       single error region and no two error edges of one kind, and the UI in
       codes, which the joining of runs needs, cannot be taken from it.
     - medium
     - PHASE then scans the quadrature code as well; an in-phase and a
       quadrature edge of one kind lie half a UI apart in codes.
     - logic bench cases 1 to 3 (UI of 55 to 56 codes found at ff)
   * - LR4
     - A wire stuck low never reaches MODAL: both OFFSET searches find its
       low level, which leaves the threshold on that level, and PHASE then
       fails for no eye with no sign of the dead wire.
     - medium
     - OFFSET fails with the dead-wire cause where a slicer's two searches
       lie fewer than 8 codes apart.
     - logic bench case 7 (FAIL in OFFSET, dead wire, wire 2)

5. Review of the built slice: the quiet wire's exchange
=======================================================

A review of the built slice found that the quiet wire's own exchange of
sub-drivers held the trained crosstalk near its code-zero value and that the
model could not see it. The plan was changed (a gate-low rail for the last
predriver stage, the driver in the model unit by unit) and reviewed once
more. The rows below are those of the driver, the model, the logic and the
receiver's quadrature clock. The rows of the receive clock's supply and of the
lane's own sampling instants (BR12 to BR14) are not built yet and stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - BR1
     - The model gave every sub-driver edge one symmetric ramp, so the quiet
       wire's exchange glitch could not appear (0.4 mV of same-sign part
       against the transistors' 7 mV at tt, code 0).
     - high
     - The driver enters the model as four units, each with its own turn-on
       and turn-off edge measured at the pads of the simulated view behind
       the final multiplexer, at the same corner.
     - model bench prints fext_same_sign_code0_mv; the fext bench prints the
       model's figures at the transistors' codes; ``make fext-sweep`` holds
       the model's FEXT of every code against the 32-code transistor sweep
       (run outside CI in parts at tt, ss and ff, figures in the model notes)
   * - BR2
     - The modal delay per code was timed at the predriver gates with the
       code-zero offset taken out, so the model's null sat about three codes
       above the transistors'.
     - high
     - Modal delay timed at the pads from the units' output currents, with
       the code-zero offset kept. Code zero, each bit's own code and full
       code are simulated and the others summed from their bits.
     - fext bench prints best_code_offset, the transistors' least of the
       logic's code and one code either side, less the logic's code
   * - BR3
     - The FEXT figure never entered the eye or the BER, so training bought
       width the budget could not see.
     - medium
     - The crosstalk of all seven aggressors, the unit driver's glitch
       included, closes the height at the sampling instant and, over the
       edge slope, the width at the threshold, counted once.
     - model bench prints the crosstalk at the sampling instant and the
       width it costs at every corner
   * - BR4
     - model_error_pct sampled the model at the transistors' own offset, on
       the pair-alone eye, as an absolute value.
     - medium
     - The model's pattern eye at its own predicted instant against the
       lane's eye, signed, for each slicer phase.
     - lane30 and lane8 print model_error_e_pct, model_error_o_pct and the
       worse phase's signed model_error_pct
   * - BR5
     - The voltage budget left out the droop, and the BER was one
       Q-function at a stated 1 mV.
     - medium
     - Droop (from the eight wires' pad currents through the package and the
       decoupling) and off-current lines in the budget; the BER is a bathtub
       from the convolved cursors, crosstalk, noise and jitter.
     - model bench prints both lines and bus_ber_log10 from the bathtub; the
       bathtub plot is committed
   * - BR6
     - MODAL counted hits above one threshold on a victim held low, so it
       could not measure the crosstalk's size or see a dip.
     - high
     - The victim's trim is searched as an ADC of the crosstalk at the
       quadrature instant, victim quiet low and quiet high, against its
       quiet level; the least deviation at the worse level is kept. The
       model trains by the same rule.
     - logic bench cases modal_training_finds_least_fext and
       modal_training_with_same_sign_glitch (7 mV glitch of either sign)
   * - BR7
     - The transmit half waited on its clock crossing with no time-out.
     - high
     - Every transmit-half wait ends after 512 reference cycles, and a
       sideband break returns it to idle.
     - logic bench case transmit_word_clock_stopped (TX word clock stopped,
       FAIL, then started and retrained by register)
   * - BR8
     - In READY the checkers ran on user data, so the error counters
       saturated and lock dropped on a healthy link.
     - high
     - The checkers count and lock only while a PRBS pattern is commanded.
     - logic bench case ready_monitor_after_user_words (error and lock
       registers read after user words)
   * - BR9
     - PHASE's repeat moved the in-phase code in one write on a running RX
       word clock.
     - medium
     - Every in-phase code change of more than one step is made with the RX
       dividers held.
     - the logic bench's RX word clock follows the in-phase code and counts
       runts; every case checks that none occurred
   * - BR10
     - One tick drove both dies and every word clock, and the front had none
       of silicon's impairments.
     - high
     - Two reference clocks 200 ppm apart, the TX word clock from the TX
       die and the RX word clock from the forwarded clock; jitter, slicer
       offsets, skew between wires, coupling between neighbouring pairs and
       the unit-by-unit driver in the front; whole user words checked
       across the bus.
     - logic bench cases on the silicon front, reference_clocks_200_ppm_apart;
       ``make lane-quadrature`` runs lane30 with the quadrature clock
       selected
   * - BR11
     - The receiver's quadrature clock was an ideal bench pulse timed from
       the transmitter.
     - high
     - rx_slice takes the quadrature clock from the restored forwarded clock
       through the second rx_clock_delay, loaded as the in-phase delay is;
       PHASE and CROSSING work on one delay table for both clocks.
     - the lane decks fail on any bench source in the receiving die's clock
       tree; ``make lane-quadrature`` prints lane30.quadrature_offset_ps
   * - BR15
     - The forwarded clock's driver was a copy of the schematic driver with
       estimated wire loads, so it no longer replicated the drawn data
       driver.
     - medium
     - Not fixed. A replica of the drawn driver with its straps was built and
       run: it moved the forwarded clock 60 ps later against the data at tt,
       and the logic's PHASE then ended in FAIL at 8 mm, because the 0.98 UI
       eye left no error code in the in-phase scan. The copy of the
       schematic, now on VGL, stays until PHASE handles an eye with no
       error region.
     - stands in signoff/pending (clock_replica_drawn)
   * - BR16
     - With the partner high, the odd mode followed the code half as far,
       13.9 ps at ff. All four bench edges had it low.
     - high
     - Bank units 0.595 um wide, bits 0 and 4 trimmed.
     - driver bench, eight edges
   * - BR17
     - The word clock was not named, and the odd slicers' words come from
       the other divider, half a 1 GHz period later.
     - medium
     - ck250e named as rx_half's word_clock.
     - none in CI: the lane reads each slicer on its own word clock
   * - BR18
     - The driver bench fed ideal edges; behind tx_final_mux the step reaches
       3.59 ps at ss_cold.
     - high
     - A driver_mux bench drives the pair from the multiplexers; three
       multiplexer sizings failed.
     - driver_mux at the crossed corners; signoff/pending
       (crossed_modal_step)
   * - PR1
     - A standard PMOS pull-down to VGL cuts off near 1 V, and an NMOS to a
       1 V rail has no overdrive at ss, so the turn-off would slow where the
       last current flows.
     - high
     - Pull-down by a low-threshold PMOS with its n-well on the sub-driver
       gate: 0.49 V of overdrive at VGL at ss and 100 C, 0.36 V at ss and
       0 C.
     - driver_exchange design deck (gate edges and the exchange's current
       sum at tt, ss and ff); driver bench modal_step at every corner
   * - PR2
     - The sub-driver's turn-off point moves about 126 mV between a wire's
       levels, so VGL cannot suit both, and the off-current had no budget
       line.
     - high
     - VGL at the low level's 2 % point. The odd units' own turn-off skew was
       tried and not used, since it helped the quiet-high victim and hurt
       the quiet-low one as much. The off-current has its own line in the
       datasheet's voltage budget.
     - fext bench with the victim quiet low and quiet high at every corner;
       lane30 eye at every corner
   * - PR3
     - No bench loaded the gate-low rail with its bus, and 1 mV on VGL moves
       the far-end zero by about 0.18 mV.
     - high
     - tx_gate_bias with about 1.15 nF of decoupling and a local sink loop;
       the droop bench holds it with eight drivers, and the lane's bench
       sources for the other three pairs put their gate charge into VGL.
     - gate_bias design bench (VGL, output impedance, pulse load); droop
       bench prints vgl_pp_mv and vgl_shift_mv at every corner
   * - PR4
     - A 32-code transistor sweep at three corners costs about two CPU hours.
     - medium
     - In CI the fext bench runs code zero and the logic's code with one
       code either side; the sweep is a make target outside CI.
     - ``make fext-sweep``; fext bench in CI
   * - PR5
     - The glitch would be counted twice, inside the crosstalk and again as a
       budget item.
     - medium
     - Counted once, inside the crosstalk of the unit-by-unit driver, and
       printed apart only as a figure.
     - model bench figures fext_same_sign_code0_mv and
       fext_same_sign_trained_mv
