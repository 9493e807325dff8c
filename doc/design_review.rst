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
     - A hold stage that only an evaluation can set, so that reset means hold. It was first an inverter on each StrongARM output ahead of the NAND latch. It is now a pair of inv_1 keepers set and cleared by nfets on the two outputs, since the tail is gated off after each decision ("Clock generator and latch above their current line").
     - latch at three corners, which counts moves of dec through the reset half-cycle for both decisions (row latch_hold).
   * - 5
     - A residual offset sigma of 70 uV already breaks the 200 uV row at three sigma, and the input chopper joins vdm's large capacitance to fb's small one, so the injected charge does not cancel.
     - serious
     - Design to a mean under 50 uV and a sigma under 45 uV, a capacitance on fb matched to vdm, minimum switches with half-size dummies, and the pole at fb above 400 kHz.
     - offset with 30 samples at three corners (row offset_residual), and the same samples without the fb capacitance from `make offset-without-fb`, recorded in "Offset without the fb capacitance". loop at three corners prints the feedback factor's lowest point up to 400 kHz against its value at 100 Hz (row fb_pole, -3 dB at least).
   * - 6
     - The benches add to about 230 CPU minutes, and faults aimed at the long chain benches take CI past its 30 minute aim.
     - serious
     - Faults aimed at short benches, no delay-cell chains, and each bench's CPU time measured.
     - "CPU time of the benches" records each bench's CPU time per run and the CI wall time, 1737 s in the clean-clone run of c7a10b9. The four planted faults are aimed at short checks: the demodulator's phase at stability in loop, the mirror's diode at LVS of tw_ota, the replica's units at detector_offset_sign in detector, and the qualifier's miss at logic_bench in qualifier. They took 122 s in that run.
   * - 7
     - The feedback factor includes the replica's source impedance, so with 5 pF on out the loop closes at 75 to 140 kHz and too much unchopped offset leaks into the mid-phase sample.
     - minor
     - About 10 pF on out.
     - loop holds the closed-loop bandwidth to 40 to 70 kHz (row amplifier_bandwidth), offset prints the sampled value of each chopper phase (sample_c1_mv, sample_c2_mv), and threshold prints the threshold of each phase.
   * - 8
     - At W/L 50 MD leaves weak inversion at the 50 mV peak, so the threshold lands about 20 percent above UT ln 1.25 and a model built on that law misses the agreement row.
     - minor
     - W/L about 100 at the same area, and the model takes its law from the detector bench.
     - detector at three corners, which prints the threshold amplitude, the rises at 15 and 50 mV, the ratio to UT ln 1.25 and an estimate of MD's inversion coefficient, with rows detector_clears_50mv, detector_rejects_15mv and detector_offset_sign. The model bench runs the detector bench's staircase at each corner and takes the model's law from it (row model_agreement).
   * - 9
     - A dead time made of hd delay cells spreads 3.6 to 1 between the fast and slow corners and draws about 0.4 uA.
     - minor
     - A current-starved delay stage biased from tw_bias.
     - clkgen at three corners and at 1.4 V, with rows clock_dead_min, clock_dead_max, clock_delay_current and clock_latch_current.
   * - 10
     - A 1 V field during power-down puts nearly 3 V across MD's oxide at the fast corner, and powered up the field reaches 2.05 V.
     - minor
     - The drains of MD and MR open in power-down. A clamp of two diode-connected nfet_01v8 of W 20 L 0.5 from rfin to rfb, one each way, passes 0.2 nA at 0.3 V and 0.3 mA at 0.85 V at fast, so it stays off for the fields near the threshold and holds rfin about 0.86 V from rfb under a 1 V field.
     - field at the fast corner, pd high and low, with rows field_pd_gate_drain (0.68 V) and field_on_gate_drain (1.86 V against 1.95 V, 2.27 V before the clamp), `signoff sim` at fast on 2026-12-24, schematic.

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

Review of the first chain
-------------------------

The landed first chain was measured and read again, and its faults are listed below with the fix and the run that covers each. The amplifier's changed plan was then read by one reviewer who had only the specification and that plan, and its findings follow as R1 to R6. The figures in this table come from `signoff sim` runs of the named benches on 2026-12-24, on the schematic unless they say extracted, and the closing CI run repeats every covering run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The single-stage OTA drives the 1.5 MOhm divider, so its gain falls from 76.7 dB unloaded to 32.6 dB loaded, the loop gain is about 3 and the closed-loop gain 9.5 to 10.1.
     - serious
     - A 10 MOhm divider of 20 res_high_po units with a lead capacitor across the upper string. The OTA's transconductance tracks 1/R of the bias resistor and the divider tracks R, so the loaded gain is near 270 at every corner. The loop gain is 13.6 to 16.1 and the closed-loop gain 18.5 to 18.7 at the nodes.
     - loop prints loop_gain. offset holds amplifier_gain to 18 to 22 at every corner.
   * - 2
     - At fast vdr is 0.36 V and the NMOS output cascode has 33 mV across it with no field.
     - serious
     - The detector's level now comes from a replica of the OTA's sink unit, 0.56 to 0.60 V over the corners, and the cascode sources sit at 0.25 to 0.27 V.
     - offset holds the closed-loop gain with out at vdr - 0.15 V and vdr + 0.25 V (rows amplifier_gain_low and amplifier_gain_high), so a device leaving saturation there fails a row.
   * - 3
     - The residual's slope against chopping frequency is -13.9 to 43.5 uV/MHz and changes sign between corners, far above what the input spikes give.
     - serious
     - The cascodes' unequal drain voltages were the cause. The mirror moved to the folding sinks, whose diode node sits within 20 mV of vdr, which cut the slope to -5.6 to -18.0 uV/MHz on the schematic.
     - law injects a known 2 fC spike into vdm at each transition through the detector's source impedance and holds the slope over 2 V_inj T_0 to 0.5 to 2 (row residual_law, 1.17 to 1.30 on the schematic). It prints the slope with nothing injected beside it (law_own_slope).
   * - 4
     - The amplifier benches hold their inputs at 0.45 V, a level the chain never sees.
     - serious
     - offset, law, loop and noise read the level of a tw_det in the same deck from an operating point and put both inputs there.
     - offset, law, loop and noise print level_mv at each corner.
   * - 5
     - The latch samples at mid-phase, where 210 and 232 uV stood at mean plus three sigma for the two phases at fast.
     - serious
     - offset_residual is kept as it was, and two rows hold each phase's mid-phase sample, taken at the latch inputs behind the same filters as in the macro. The ripple at mid-phase grows with the square of the loop's bandwidth, and at fast the samples read -249 and 277 uV at mean and 3 sigma, so the rows are missed there and listed in signoff/pending. The input pair and the top sources set most of the unchopped offset of 1.04 mV sigma. Both at four times the area met the rows at fast but doubled the circuit's own law slope at typical, so that change is not kept ("Mid-phase samples at fast").
     - offset, rows offset_sampled_c1 and offset_sampled_c2 with 30 samples at three corners, extracted core.
   * - 6
     - The detector bench loads tw_det with a stand-in amplifier.
     - minor
     - The detector bench loads tw_det with tw_amp and its chopper clocks.
     - detector at every corner.
   * - 7
     - With no mismatch the two chopper states are mirror images, so the loop bench's worse state is one value twice.
     - minor
     - Stability also runs on 5 mismatch samples at fast.
     - loop, row stability_mismatch.
   * - 8
     - A changed architecture needs a review before the circuits change.
     - serious
     - One reviewer read the specification and the changed plan, findings R1 to R6.
     - this table.
   * - 9
     - The threshold margin at 50 mV is smallest at fast and the one at 15 mV smallest at slow, because the threshold UT ln 1.25 rises with temperature while the rise at a given field falls.
     - minor
     - The sink units grew to W 2.2 L 8, which cut the threshold's sigma at slow from 0.73 to 0.570 mV and so widened every margin in sigma. A 5:4 ratio of equal units cannot move one corner alone, so the balance at fast is open and listed in signoff/pending.
     - threshold with 30 samples at slow in CI, and `make threshold-mismatch` at typical and fast, recorded in "Threshold mismatch at typical and fast" from before the sink change.
   * - R1
     - With vdr at 0.6 V the latch's pfet_01v8 input pair has about 0.9 V of source-gate voltage at slow and 1.5 V against a threshold near 1.0 V. The reviewer's StrongARM took 319 ns at slow, and none decided at slow and 1.4 V.
     - serious
     - An lvt input pair of W 48 L 1.5.
     - latch at every corner and at 1.4 V (latch_resolve, 22 ns at slow and 1.4 V), latch_offset with 30 samples (2.28 mV).
   * - R2
     - res_high_po was reported to make no thermal noise in .noise, which would leave the divider's and the sinks' resistors out of noise_500k.
     - serious
     - None needed here. Under the sign-off's ngspice settings a kit unit of L 75 and one of L 500 each make exactly 4kTR of their resistance at 1 kHz (35.4 and 90.9 nV/rtHz), so the noise bench counts them.
     - noise prints rg_nv, the share of the unit from fb to vdr, which would read zero if the resistors were silent.
   * - R3
     - A 0.6 pF lead capacitor does not compensate a string that has about 1.3 pF to the substrate. The feedback factor dips to 0.035 near 50 kHz and a step overshoots by 15 percent.
     - minor
     - The lead capacitor was sized against the string's own capacitance, so the feedback factor stays within 6 percent of its DC value to 100 kHz.
     - loop prints peaking_db (0 dB at every corner) and divider_step_db.
   * - R4
     - The gain of 18.6 is at the nodes. From the detector's unloaded difference the gain is about 17.5, because the divider's current loads the replica.
     - minor
     - None. amplifier_gain is at the nodes as its row states, and the threshold rows measure the whole chain, so they include the loading.
     - threshold and detect at every corner.
   * - R5
     - pfet_01v8_lvt of W 160 has no model bin.
     - minor
     - None needed. The pair is drawn as 16 fingers of 10 um in the schematic and as eight units of four fingers in the layout, which the kit bins.
     - every amplifier bench simulates it.
   * - R6
     - At slow and 1.4 V an lvt input switch of W 0.84 has 56 kOhm, which puts the noise over 60 nV/rtHz at that supply.
     - minor
     - None. The noise row holds at 1.5 to 1.95 V and the 1.4 V rows are stretch rows on detection. Wider switches would double the charge that the residual depends on.
     - The crossing runs are still open and listed in signoff/pending.

Review of the built macro
-------------------------

The built macro was read as netlists, benches, sign-off logs and failure notes, and run on cases of its own. Its findings, and those of the reading of the next stage's plan, are below with the repair taken and the run that covers each. The threshold select was then read as a changed schematic against the plan by one reviewer who had no part in its design, before the sign-off run, and its findings follow as S1 to S3. The figures come from `signoff sim` runs of the named benches on 2026-12-25, with the extracted tw_ota and every other block on its schematic, unless they name the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - After the start-up kick the beta multiplier fell back to 5.8 nA at slow and 1.5 V and to 2.5 nA at slow and 1.4 V, then crept back for up to 28 us, because the sense ended the kick before the loop's gate node was charged. The dead time at slow and 1.4 V read 0.11 to 173 ns.
     - serious
     - The kick now ends on the loop's own ratio of MN2 to MN1 current, which is 4 with no current and 1 at the final point, so it holds until the loop and vbn carry about three quarters of their final current. A catch-up pull brings vbp down while MP1 lags, and hysteresis on the gate node gives one kick ("Chopper dead time at slow and 1.4 V", fourth attempt).
     - startup prints kick_share, the lowest unit current after the kick over its final value, held to at least 0.5 at every corner (startup_kick_share, 0.716 at slow) and in each of 30 samples at slow (startup_kick_share_mismatch, 0.601 at worst). clkgen at 1.4 V gives 22.47 to 22.92 ns at slow (clock_dead_min_1v4, clock_dead_max_1v4).
   * - 2
     - The third start-up attempt was taken back for 389 uV of mid-phase sample at fast, but tw_bias was the top cell's first instance, so its added devices re-dealt every later mismatch draw and the two sets of 30 samples were different samples.
     - serious
     - tw_bias is now instantiated after every other block in the top cell and in every bench, so a change to the bias re-deals no other block's draws. The move itself re-dealt the other blocks once. The start-up repair was judged on the offset bench at fast with the bias last in both runs.
     - The paired offset runs at fast differ by under 0.04 uV in every sample's extreme, so the 389 uV was the re-deal ("Chopper dead time at slow and 1.4 V", section on pairing). The sink units of the threshold select are compared over 100 unpaired samples and say so ("Sink units split for the threshold select").
   * - 3
     - offset_sampled_c1 and c2 read -247 and 284 uV at fast, because the latch input filter lags the 250 kHz ripple by about 57 degrees and the mid-phase sample misses the ripple's zero crossing.
     - serious
     - Both latch input filters are 125 kOhm of res_high_po with the same 2 pF, a quarter of the former lag, which puts the filtered ripple's zero crossing back on the mid-phase sample at every corner. Moving the latch clock instead would have needed a delay near 0.5 us that tracks the corners, and shortening the out side alone left the kick unequal on the two inputs and gave wrong latch decisions at fast ('Mid-phase samples at fast', fourth attempt). The offset samples were paired, since no device was added.
     - offset with 30 samples at three corners, rows offset_sampled_c1 and offset_sampled_c2 (-45 to 56 and -53 to 66 uV at fast, 142.5 uV at worst at slow, extracted core). latch and latch_offset hold the decisions and the 2.04 mV offset behind the new filters. The loop bench now loads out with the same filters, which shows amplifier_bandwidth at 29.1 kHz at slow, missed and listed.
   * - 4
     - The macro had no power-on reset. With pd held low through a 20 us supply ramp the qualifier's flip-flops started unknown and the chain read above for up to 95 us at slow, so silicon could start with wake high.
     - serious
     - tw_bias has a reset output, high while pd is high or the start-up kick holds, and it drives the qualifier's reset in place of pd. The qualifier's wrapper judges its logic levels against the rising supply ("No power-on reset for the qualifier").
     - powerup ramps the supply from 0 V in 20 us with pd low and no field, with rows powerup_wake (wake high or unknown once the supply passes 0.5 V) and powerup_above (above-threshold decisions after the ignored ones, to 200 us), both 0 at every corner.
   * - 5
     - tw_ota's own row held the loaded open-loop gain at 40 dB, but a loop gain of 10 with a feedback factor near 1/14 needs 43 dB.
     - minor
     - The bar of ota_gain is 43 dB.
     - ota_gain in signoff/tw_ota.toml, 46.76 dB at fast and 47.64 dB at slow on the extracted core.
   * - 6
     - The clean-clone CI took 213 CPU-minutes, about 110 minutes on a 2-core machine against a 120-minute limit, before the threshold select's rows.
     - serious
     - Not closed. The latch bench runs on a 1 ns largest step with trtol 1, the offset bench sweeps its gain in 2 mV steps, and the detect, wakeup and threshold runs end where their figures are decided, each with its accuracy check. These cut about 50 CPU-minutes, and the threshold select, the power-up bench and the model's three other codes added about 35. The qualifier's co-simulation takes about 45 percent of every chain run and is the next place to look.
     - "CPU time of the benches", from the clean-clone run of ae18c23: 205 CPU-minutes, listed in signoff/pending as ci_cpu_minutes.
   * - 7
     - At fast the model bench read threshold_error_mv = 0.0068 mV, which signoff took for a figure without its unit's prefix, so a better model would fail CI.
     - minor
     - The model bench lists threshold_error_mv and each code's threshold error in as_printed.
     - model_agreement and model_agreement_00, _10 and _11.
   * - 8
     - With the sinks split into ten and nine units, the planted replica fault (one unit lost) gives code 10's ratio at code 01, whose offset of about -9.4 mV sits inside detector_offset_sign's -12 to 0 mV, so the fault would pass.
     - serious
     - Each code's no-field offset over UT ln(N_D / N_R) is a row, 0.9 to 1.2, and the fault is aimed at code 01's.
     - detector, rows offset_ratio_00 to offset_ratio_11 (1.00 to 1.07 as built). On a patched copy at typical offset_ratio_01 reads 1.637, while detector_offset_sign reads -9.45 mV and passes.
   * - 9
     - The threshold select's rows as first planned cost about 66 CPU-minutes, a release and a staircase for each code in each sample.
     - serious
     - One detector run a corner serves every code: each code's no-field offset comes from an operating point and shifts the code 01 staircase. The sigma at each code comes from the four codes' offsets alone, in one short run a sample.
     - detector (code_step, offset_ratio rows), select_offset (select_sigma_00 to select_sigma_11, 0.44 to 0.48 mV at slow over 30 samples), and "CPU time of the benches".
   * - 10
     - The model bench centred a fixed span of peak squared on the threshold, which has no room below 27.7 mV, so it could not run at code 00.
     - minor
     - The ramp's half-span in peak squared is 77 percent of the centre, as in the sign-off deck, for model and transistors alike.
     - model at typical, rows model_agreement_00, model_agreement_10 and model_agreement_11.
   * - 11
     - The plan gave the threshold as n UT ln(N_D / N_R), which at code 11 and fast is 2.2 mV high, four times the model's bar.
     - minor
     - The threshold comes from the detector bench's measured law at each code, and the offset is held against UT ln(N_D / N_R).
     - detector, offset_ratio rows, 1.00 to 1.07 at every corner.
   * - S1
     - The first unit of the split, W 1.1 L 8, kept the area but two units carried only 0.814 to 0.905 of a W 2.2 L 8 unit, so MD's current fell from 0.87 to 0.75 uA at typical, against the plan's equal current.
     - minor
     - The unit is W 1.2 L 7.33, of the same area, and two carry 0.982 to 1.080 of the former unit ("Sink units split for the threshold select").
     - detector prints md_current, 0.90, 0.70 and 1.16 uA at typical, slow and fast.
   * - S2
     - select_chain as planned (code 11 at 1.2 times its peak, code 00 at 0.8 times its own) would pass with a select that did nothing, since code 01's peak lies between the two fields.
     - minor
     - Each end code gets both fields, 0.8 times its peak with no above decision and 1.2 times with wake. The reversed case found that the deck had held thr1 high, so its second release ran at code 10, and the deck was mended. Code 00 released into its 0.8 field reads above on the 17th decision, one past the 16 ignored, and that row stays a listed miss ("Threshold codes in the chain bench").
     - select_chain at typical, rows select_reject_11, select_wake_11, select_reject_00, select_wake_00 and select_reject_00_release.
   * - S3
     - The detector bench took its four codes' operating points without a node set, and a copy with two probe devices on vbn found the bias off at code 10 at fast.
     - minor
     - The detector rig points every operating point at the running state, as the amplifier rig does, and a point with the bias off voids the codes' figures.
     - detector at every corner, and the crossings.

Also worked through and not a fault: N_R = 9 - thr holds at every code with no switch in a unit's current path; the pass switch passes vbn within 0.3 mV at slow and 1.4 V, and an off switch leaks 0.08 pA at typical and 1.85 pA at fast; a switched gate settles within 0.2 mV of vbn 1 us after release; the codes' operating points agree with the transient's no-field offsets within 10 uV; every code's threshold peak sits at least 20 percent above the one below at every corner.

Review of the drawn blocks
--------------------------

Before tw_det, tw_latch and tw_bias were drawn, the threshold's sigma was split by block, as the shared review's finding 30 asked. Once they were drawn, one reviewer who had no part in the layouts read the scripts, the pictures and the extracted netlists for matching, symmetry and parasitics, before the sign-off run. Its findings follow as L1 to L5. The figures come from the extracted netlists of 2026-12-25 and from ngspice runs on them, unless they name the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - The threshold's sigma at slow did not close against its parts, so arrays drawn for the detector's matching alone might not move it.
     - minor
     - With mismatch on in one block at a time, the detector gives 0.570 mV of the whole 0.646 mV over 15 samples, and the squares of the four blocks add to the whole within a percent. The amplifier's and the latch's shares fall on steps of a quarter and a half of the ramp's decision spacing, which is the part that did not close. Within the detector, MD and MR set 53 percent of the no-field offset's variance and the sink units 37 percent, and both are drawn in common centroid with dummies.
     - "Threshold mismatch at typical and fast", section on where the sigma comes from. The sign-off run's threshold bench, row threshold_sigma.
   * - L1
     - The first drawing of tw_latch put both mid spines over midp stripes and both out spines over outn stripes, so outp couples 3.50 fF into midp against 3.66 fF from outn into midn. With its inputs at the level of vdr, the extracted latch alone trips at +1.46 mV at typical and 0.45 V and at +9.57 mV at fast and 0.36 V, while the latch benches drive their inputs at 0.6 V, where it trips within 0.25 mV. At the detector output 9.57 mV is about 0.7 mV.
     - serious
     - The second drawing moves the spines into the gaps between units and keeps each pair's buses equal within each channel (see "Drawn latch in the chain's latch bench at fast", attempt 2). The extracted latch of the second drawing alone trips at -0.33 mV with its inputs at 0.45 V at typical and at fast, and at -0.72 and -0.68 mV at 0.36 V at typical and fast. No bench holds the trip point at vdr's level yet, and the item stays open in signoff/pending.
     - A trip-point search on the extracted latch alone with its inputs at 0.36 and 0.45 V, 0.1 ns largest step. The chain's threshold, detect and select rows carry the latch at vdr's real level.
   * - L2
     - midn runs 2.85 um above the reset gate bus and midp 4.85 um, so midn couples 0.25 fF to reset against 0.03 fF for midp, and inn couples 0.41 fF to done while inp does not.
     - minor
     - Part of the residual after L1. The second drawing moved the reset switches to the top of the NMOS region. Its couplings were not read again.
     - As L1.
   * - L3
     - tw_bias's MP1 and MP2 sit side by side with no common centroid, 5.64 um apart, and their outer neighbours differ (MP3 of W 4 beside MP1, MP4 of W 1 beside MP2). A mirror error moves the unit current by 0.72 of it.
     - minor
     - Not redrawn. The item stays open in signoff/pending. Half units of MP1 and MP2 in ABBA with equal outer neighbours would remove it.
     - startup_pd_mismatch and startup_kick_share_mismatch over 30 samples at slow hold with the drawn bias in the sign-off run.
   * - L4
     - The channel under tw_det's centre sink row holds select0, select1 and a tap strip, so the row pitches are 5.425 and 4.425 um. The detector and replica centroids part by -0.067 to +0.100 um in y over the four codes.
     - minor
     - Not redrawn. The item stays open in signoff/pending. Equal channel heights and tap strips mirrored about the centre row would remove it.
     - offset_ratio rows at every code in the sign-off run.
   * - L5
     - Three of the five metal4 lines in tw_det's capacitor array carry vdr, so vdr has 772 fF of wiring against 723 fF on vdm, 0.4 percent of the 11.25 pF source capacitors. drain_mr couples 10.5 fF into vdm against 2.2 fF from drain_md into vdr.
     - minor
     - Not redrawn. The item stays open in signoff/pending.
     - The detector bench's ripple and margins in the sign-off run.

Also read and not a fault: the MD and MR array, the sink array, the CD and CR checkerboard and the interleaved resistor strings each share a centroid in x; rfin couples 0.07 fF into vdr, and lclk 0.003 and 0.002 fF into inp and inn; tw_bias's K = 4 array is centred on MN1 with full-size dummies at both ends. tw_det was later redrawn with single-finger followers and fewer dummies to shorten the chain's runs ("Device count of the extracted tw_det"), which kept both arrays' centroids.

Review of the latch's self-timed reset
--------------------------------------

The residual offset, read with the amplifier loaded by the clocked drawn latch, missed its row at fast. The latch's reset then moved from lclk falling to a few nanoseconds after the decision, and one reviewer who had only the specification and that changed plan worked cases through it before the layout was redrawn. Its findings follow as K1 and K2. The figures come from `signoff sim` runs of the offset and latch benches on 2026-12-25, with the latch named in each line.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - The latch reset on each chopper transition, and the chopping turned its kick into up to 232.8 uV of residual offset at fast, on the drawn latch.
     - serious
     - The latch clears itself a few ns after deciding.
     - offset, row offset_residual
   * - K1
     - A reset that follows done at once pulls the winning output down before the hold stage has flipped. With no delay the schematic lost 4 to 15 of 30 alternating decisions of 0.1 to 10 mV at each corner.
     - serious
     - The reset gate takes slowdone, which follows done through 200 kOhm and 30 fF, so the output holds a few ns. With 50 kOhm every alternating decision of 2 and 10 mV was already written at slow, at 1.4 V and at fast.
     - latch at three corners, whose last eight decisions turn the sign of 2 mV over each time (row latch_decisions)
   * - K2
     - A device added to tw_latch re-deals the mismatch draws of every device expanded after it, so a before and after set of 30 samples would not be paired.
     - minor
     - The offset bench instantiates the drawn latch last. Its own draws still move, since its extracted netlist changed.
     - offset, before and after, 30 samples at fast

The change touches three findings of the first review. Finding 4's hold stage now holds dec from the self-timed reset to the end of lclk's high half as well, which the latch bench checks by reading every counted decision 0.9 us after lclk rises, shortly before the qualifier registers it (row latch_decisions), while latch_hold still covers the low half. Finding 5's study deck follows the new offset deck, and at fast without mismatch it read 214.2 uV without the fb capacitance against -3.3 uV with it (`signoff sim` on the drawn latch, 2026-12-25). The mismatch sets of 30 samples were not run again without it. Finding 7's mid-phase samples keep their rows, offset_sampled_c1 and offset_sampled_c2, now read on the drawn latch.

The reviewer also worked these cases through, in a schematic rebuilt from the plan, and found no fault. No kick of the latch's core reaches its inputs at lclk falling any more. The keeper holds done at 0 V for 50 us with lclk high at fast and 70 C, and it never fights the precharge. After the reset the input pair drains the floating tail node into the cleared mid nodes, about 12 fC a cycle. Power-down, its release with lclk in either state and a stopped clock leave the latch static. Decisions resolve in 14 to 115 ns, well inside the microsecond before the qualifier registers dec.
