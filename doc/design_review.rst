Design review
=============

The plan was reviewed against the requirements before design work, and a second reading of the plan added one more case. Each line below gives the failing case, its severity, the fix that was taken and the test or run that covers it. A run named here is a bench of signoff/teawake.toml unless it says otherwise, and its figures are in the README's results table or in the sign-off report of the run (build/signoff/teawake/spec/table.md). The figures quoted below come from the CI sign-off run of 2026-12-24 (`.ci/run` on a clean clone), on the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With rfb undecoupled, the floating tank puts nearly the whole carrier on MR in antiphase, so the threshold moves to about 100 mV and a 50 mV burst is never detected.
     - serious
     - rfb is decoupled on chip by more than ten times the capacitance of rfin.
     - detect at every corner. The wakeup bench holds rfb_over_rfin, the carrier on rfb over that on rfin, under 0.1 (row wakeup_rfb_carrier), and the detector bench prints the same share for tw_det alone (rfb_share).
   * - 2
     - The generator's 0.16 uA cannot charge the rfb decoupling in time at slow, which takes 80 us against the 40 us wake-up.
     - serious
     - A pre-charge branch of about 3 uA on rfb. It now ends on rfb's own level (second review, case 1).
     - wakeup at every corner (13.0 us at slow). In this design the pre-charge and the rfb generator are one current loop, which sources about 3 uA while rfb is low and its standing 135 nA at the level, so a run without the pre-charge has no counterpart. The detector bench prints rfb_settle_us.
   * - 3
     - After release vdr starts at vss with out, so the first decisions read "above" with no field, and with 15 mV present wake could rise without a burst.
     - serious
     - The qualifier ignores the first 8 decisions after reset and holds its count at zero, and the pre-charge brings vdr up within that window.
     - wakeup, cases nofield and field15, which print the above-threshold decisions after the ignored ones and whether wake rose (rows wakeup_above_nofield, wakeup_wake_nofield, wakeup_above_field15 and wakeup_wake_field15, each 0 at most).
   * - 4
     - A PMOS-input StrongARM resets both outputs low, the forbidden state of a NAND SR latch, so dec races the clock edge that registers it.
     - serious
     - An inverter on each StrongARM output ahead of the NAND latch, so that reset means hold.
     - latch at three corners, which counts moves of dec through the reset half-cycle for both decisions (row latch_hold).
   * - 5
     - A residual offset sigma of 70 uV already breaks the 200 uV row at three sigma, and the input chopper joins vdm's large capacitance to fb's small one, so the injected charge does not cancel.
     - serious
     - Design to a mean under 50 uV and a sigma under 45 uV, a capacitance on fb matched to vdm, minimum switches with half-size dummies, and the pole at fb above 400 kHz.
     - offset with 30 samples at three corners (row offset_residual). The run without the fb capacitance and the fb pole above 400 kHz are open and listed in signoff/pending.
   * - 6
     - The benches add to about 230 CPU minutes, and faults aimed at the long chain benches take CI past its 30 minute aim.
     - serious
     - Faults aimed at short benches, no delay-cell chains, and each bench's CPU time measured.
     - doc/cpu_time.md records each bench's CPU time per run and the CI wall time.
   * - 7
     - The feedback factor includes the replica's source impedance, so with 5 pF on out the loop closes at 75 to 140 kHz and too much unchopped offset leaks into the mid-phase sample.
     - minor
     - About 10 pF on out.
     - loop holds the closed-loop bandwidth to 40 to 70 kHz (row amplifier_bandwidth), offset prints the sampled value of each chopper phase (sample_c1_mv, sample_c2_mv), and threshold prints the threshold of each phase.
   * - 8
     - At W/L 50 MD leaves weak inversion at the 50 mV peak, so the threshold lands about 20 percent above UT ln 1.25 and a model built on that law misses the agreement row.
     - minor
     - W/L about 100 at the same area, and the model takes its law from the detector bench.
     - detector at three corners, which prints the threshold amplitude, the rises at 15 and 50 mV, the ratio to UT ln 1.25 and an estimate of MD's inversion coefficient, with rows detector_clears_50mv, detector_rejects_15mv and detector_offset_sign.
   * - 9
     - A dead time made of hd delay cells spreads 3.6 to 1 between the fast and slow corners and draws about 0.4 uA.
     - minor
     - A current-starved delay stage biased from tw_bias.
     - clkgen at three corners and at 1.4 V, with rows clock_dead_min, clock_dead_max, clock_delay_current and clock_latch_current.
   * - 10
     - A 1 V field during power-down puts nearly 3 V across MD's oxide at the fast corner, and powered up the field reaches 2.05 V.
     - minor
     - The drains of MD and MR open in power-down. The clamp from rfin to rfb is studied with the corners.
     - field at the fast corner, pd high and low, with rows field_pd_gate_drain (met, 0.95 V) and field_on_gate_drain (2.27 V against 1.95 V, pending). The clamp is not studied yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A pre-charge timed by two clock periods runs for anything from 0 to 4 us of charge, depending on where in the clock period pd is released, because pd is asynchronous and the bias may still be starting. With no charge, vdr clears the floor of out only about 50 us after release, against the 40 us wake-up.
     - serious
     - The pre-charge ends when rfb reaches its level, so it depends on no clock, and the clock generator has no pre-charge timer.
     - wakeup with pd released 20 ns before and 20 ns after the falling clock edge that the divider and the qualifier count (cases field50_fall_before and field50_fall_after), which prints each settle time and takes the worse.
