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
     - lane30 and lane8 search each slicer at both data levels before the
       PRBS run; the logic bench case with levels off the reference is not
       built yet
   * - DR3
     - A two-unit calibration level sits 7 to 13 mV above the mid-point of the
       compressed levels, against a half-eye of 14 to 19 mV at ss.
     - high
     - Same trim at both levels. The trim DAC has a full scale of at least
       80 mV and an LSB of 1.3 to 1.8 mV.
     - slicer_trim design deck (every code at tt, ss and ff); the offset
       bench with mismatch samples is not built yet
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
       model are not built yet
   * - DR6
     - The sequencer ran on the word clocks of the dividers that it held in
       reset, so bring-up hung in RESET.
     - high
     - Sequencer on a free-running reference clock; each divider synchronises
       its own reset.
     - the dividers synchronise their reset (lane runs release it while the
       clock runs); the logic and its Icarus reset test are not built yet
   * - DR7
     - A dead wire reached READY, because a flat tie of zero hits was accepted
       and the checker locked on all zeros.
     - high
     - MODAL shrinks its margin until a hit appears and fails with its own
       cause otherwise; a checker locks only after words holding both values.
     - the lane's comparison reports a stuck stream as such and counts every
       bit of it as an error; the logic bench case is not built yet
   * - DR8
     - The forwarded clock skipped the final multiplexer's delay, so both
       phases sampled 60 to 100 ps early.
     - medium
     - The clock is launched through a replica of the final multiplexer and
       a copy of the driver (tx_clock_driver, generated from those blocks),
       and the data's last-stage clock passes a replica of the receiver's
       clock path (tx_clock_delay).
     - lane30 prints sample_offset_ps at every corner; the rxclock_path
       design bench holds the replica within 16 to 24 ps of the receive path,
       but the lane's clock edge falls 52 to 104 ps ahead of the eye centre,
       which stands in signoff/pending as sample_offset
   * - DR9
     - 0.5 nH with 2 nF resonates at 159 MHz with a Q near 5.
     - medium
     - About 4 ohm of series damping in each wire's decoupling, 0.5 ohm for
       the bus.
     - lane benches include the package network and all eight decouplers;
       the droop bench is not built yet
   * - DR10
     - On the corrected channel the code-zero FEXT is about one LSB of a
       6-bit trim DAC.
     - medium
     - A 7-bit trim DAC with an LSB of 1.3 to 1.8 mV.
     - slicer_trim design deck; the model's FEXT against code is not built
       yet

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
     - rxclock_path design bench at tt, ss and ff (the crossing is taken from
       its figures); the coded delay and its training are not built yet
   * - R2
     - The plan has one sequencer for both dies and no signal between them,
       so a receiver can trim while the far transmitter sends PRBS7, and no
       transmitter learns its hit counts.
     - high
     - The sequencer is split into a transmit half and a receive half joined
       by a slow sideband port (request, acknowledge, hit result).
     - logic bench with the two halves started at different times; the logic
       is not built yet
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
     - lane8 prints its trim search and fails at full scale; the offset bench
       with mismatch samples is not built yet
   * - R4
     - The quadrature clock carries the forwarded path's own timing error, and
       the far-end crosstalk pulse lasts only about 35 ps, so a slicer that
       samples 50 ps early sees the quiet level at every modal code.
     - medium
     - A coded delay on the quadrature clock, set to each wire's crossing
       with the aggressor toggling before MODAL, and the lane's measured
       sampling offset used in the model's training.
     - logic bench and model training with a sampling offset; the logic and
       the model are not built yet
   * - R5
     - The RX divider's reset is released on any 1 GHz cycle, so the received
       word boundary falls at any of eight positions, and the PRBS checker
       locks at every one.
     - medium
     - After PRBS a known marker word is sent and the RX gearbox slips until
       it matches, with a time-out.
     - logic bench comparing whole user words over several restarts; the
       logic is not built yet
   * - R6
     - Capacitance-only extraction leaves the straps, contacts and pad route
       of the drawn driver at zero ohms, about 2 mV of the slow-corner eye,
       and hides resistive supply bounce.
     - medium
     - The drawn driver is extracted with resistance as well as capacitance,
       at least on VDRV, ground and the pad, and that netlist returns to
       lane30 and the droop bench.
     - the layout is not built yet
