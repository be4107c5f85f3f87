Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second reading of the plan and the specification added two cases. The table keeps each finding that held, its severity, the fix and the test or run that covers it. A run named as pending is listed in signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After a separated flip the opposite leg ends near or below ground, is pulled up with its partner when the top PMOS conducts, and re-triggers its detector, which undoes the flip.
     - serious
     - A side is armed only after its detector has been low for 20 µs, no flip is accepted within 50 µs of the last, the detector has 70 mV of hysteresis, with both trips below ground (about -140 and -70 mV at tt), the switch's drain on HB is matched by a dummy on HA, and the flips figure counts only one timely flip per extremum.
     - gain bench, flips (function_typ and function_corners at tt, slow_cold and fast_hot); the imbalance run with HB loaded 20% heavier than HA (make imbalance, tt: 2 timely flips, eta_contact 0.8803)
   * - R2
     - The tracker sampled ENDED before the end sense had produced it, so each side's code moved on the other side's result.
     - serious
     - The driver latches ENDED in a window after switch-off and raises STROBE 600 ns later; ENDED is held until the next flip.
     - logic bench (tracker_tb: ENDED changing 1 ps before and after STROBE on both sides); gain bench, eta_contact
   * - R3
     - The common-mode step of SW_S at switch closure couples into the floating latch through the shifters and can reset it, and the mirror step after a separated flip can set it.
     - serious
     - The latch is set by a pulse and held reset by a static cascoded pull-down whenever FLIP is low, so it is set-dominant during the set pulse and reset-dominant after it.
     - driver bench (benches/driver.sp) with the full common-mode step in both directions, rows driver_contact_flip, driver_separated_flip and driver_mirror_step at tt, slow_cold and fast_hot; gain bench, flips and eta_contact
   * - R4
     - The conducting top PMOS sees its gate on the opposite leg, below ground, so its gate-source voltage exceeds 5.5 V with the store on the clamp.
     - serious
     - Each top gate is fed through a series PMOS whose gate is at ground outside flips, which stops the top gate near \|Vtp\|.
     - ovp bench, top_vsg_a_max_v and top_vsg_b_max_v; gain and quiescent benches print the same figures
   * - R5
     - With the bootstrap charged to the store less a diode, BOOT reaches twice the store and passes 10.5 V during an overshoot.
     - serious
     - The bootstrap is charged through a diode-connected PMOS to the store less \|Vtp\| and the latch pull-downs are cascoded from the store. The 4.5 V bootstrap limit is not met at the 5.5 V store (about 4.8 V).
     - ovp bench, boot_max_v and boot_sws_max_v
   * - R6
     - A 5 nA error amplifier cannot make the shunt both stiff and stable on 22 nF.
     - serious
     - The clamp amplifier's tail follows the shunt current.
     - loops bench, clamp_pm_deg at 100 nA, 10 µA and 200 µA with 22 nF and 1 µF; ovp bench, vstore_max_v
   * - R7
     - Search flips with up to 10 mA left in the inductor dump charge into a store that is already on the clamp.
     - serious
     - No flip while CLAMPING is high, and each side starts from the code of its expected half period.
     - ovp bench, vstore_max_v
   * - R8
     - Below about 1.3 V of store the switch gate is undefined and the switch can load the harvester.
     - serious
     - SW_G is tied to SW_S by a kit poly resistor, the floating latch is held reset while FLIP is low and the sequencer is held reset until VDDL_OK.
     - coldstart bench, rows pg_time and coldstart_switch_before_ok at tt, slow_cold and fast_hot; power-good also waits for VDDL_OK (row vddl_at_pg)
   * - R9
     - On a 10 µs store ramp the LDO cannot hold the pass gate, so VDDL follows the store above 1.95 V.
     - serious
     - The pass gate is held at the store until the bias is alive, VDDL has a discharge path above 1.9 V.
     - startup bench, ready
   * - R10
     - Two whole circuits in one deck made the gain run too long for CI.
     - serious
     - The gain bench runs the flipping and the reference circuit as separate decks in parallel.
     - CI's time, recorded in the README
   * - R11
     - One delay range for both sides forces coarse steps and lets the separated side lock at three half periods.
     - minor
     - A range per side, A 4.5 to 11 µs and B 1.2 to 3.5 µs, set by a code-selected capacitor bank.
     - delay-line bench (benches/delayline.sp), rows delayline_a_shortest, delayline_a_longest, delayline_b_shortest, delayline_b_longest and delayline_monotonic at tt, slow_cold and fast_hot, and at four crossings (make crossed)
   * - R12
     - A ±10 ms window at 1 Hz cannot show the drop, and a drop from the stroke's peak counts the bridge's forward drop.
     - minor
     - The detection window runs from -5 ms to +15 ms and the drop is taken from the current reversal.
     - detect bench, drop_v
   * - R13
     - A width within 1% of the half period is finer than one delay step.
     - minor
     - The target is one delay step.
     - gain bench, eta_contact
   * - R14
     - A flip efficiency of 0.85 needs a switch of at most 24 ohm.
     - minor
     - The switch is two 250 µm devices, about 15 ohm at typical.
     - gain bench, eta_contact_stretch
   * - S1
     - From an empty, unloaded 22 nF store the second stroke can pass 5.5 V before a slow bias lets the clamp work.
     - serious
     - The clamp amplifier's tail has a bias-free share and a capacitive path from the store, so the shunt works before the bias has settled.
     - supervisor bench with the bias absent and 6 ms late (benches/clamp_start.sp); the overvoltage bench's run from an empty store past power-good (ovp_peak at tt, slow_cold and fast_hot)
   * - S2
     - At 1 Hz the shunt carries under 1 µA, so an interlock on shunt current never acts and an unconverged flip can push the store above 5.5 V.
     - serious
     - CLAMPING also rises when the store passes about 5.23 V, by a comparator on the clamp divider.
     - clamp bench, CLAMPING thresholds; the overvoltage bench's run at 1 Hz from reset (ovp_peak at tt, slow_cold and fast_hot)

Review of the first landed circuit
----------------------------------

The landed blocks were read as netlists and the flip path was simulated in short decks at tt. A run named as pending is listed in signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The 190 kohm keeper from SW_G to SW_S drained the bootstrap with a 4 µs time constant, so the switch opened mid-ring.
     - serious
     - A 10 Mohm kit resistor against a 30 pF bootstrap, and the gate driver's own pull-down holds the gate off whenever the driver is powered.
     - driver bench, rows driver_drive and driver_droop over a 12.5 µs flip at tt, slow_cold and fast_hot
   * - F2
     - The current-starved timers lost their charge to the sink's drain node and ran 5 to 15 times short.
     - serious
     - Timers up to 1 µs are RC delays through kit poly resistors into MIM capacitors; the 20 µs and 50 µs timers keep starved sinks into NMOS gate capacitors ten times the switched node.
     - driver bench, rows driver_arm, driver_blank and driver_deglitch, and every short timer's delay printed, at tt, slow_cold and fast_hot
   * - F3
     - A refused detector edge stayed pending and fired when the refusal ended.
     - serious
     - An edge disarms its side 150 ns later whether or not the flip was accepted.
     - driver bench lane r, row driver_refused for edges while blanked, clamping, with FLIP_EN low, and not yet armed
   * - F4
     - The gate driver's PMOS saw 5.42 V, from a 4.71 V bootstrap and a set pull-down that dragged its gate below SW_S.
     - serious
     - Three diode drops charge the bootstrap (3.7 V at a 5.0 V store), and long set and reset pull-downs lose against the latch NMOS, which hold each latch node near SW_S.
     - driver bench, row driver_vgs and undershoot_max_v
   * - F5
     - The timers followed the supply at power-up, so a side could be armed at reset release.
     - serious
     - Arming and blanking are held idle while the logic rail is not good or RST_N is low, and blanking lasts 50 µs from reset release.
     - driver bench lane r, the edge 10 µs after reset release, row driver_refused
   * - F6
     - The whole circuit had no operating point and fell back to a transient start.
     - serious
     - RST_N also resets the driver; nodesets on the self-biased loops and the bridge legs (benches/reset_state.sp).
     - op bench, row reset_op at tt, slow_cold and fast_hot
   * - F7
     - The whole circuit was too slow for sign-off.
     - serious
     - The tracker runs in Icarus through d_cosim in the long benches, 2.4 times faster per simulated microsecond at tt. KLU is not used, because it breaks the operating point.
     - tracker_cosim bench, rows tracker_cosim_codes and tracker_codes; the gain bench in the sign-off configuration at three corners (2 µs maximum step with step pacing near the detector thresholds, doc/failures/tools-ngspice-latch-jumps.md); the README's timing table
   * - F8
     - Flips were counted from FLIP, not from the switch.
     - serious
     - A flip is a pulse of inductor current above 1 mA (figures.flip_pulses).
     - tests/test_figures.py, including FLIP high with no current
   * - F9
     - The clamp rows were measured with an ideal bias.
     - serious
     - The clamp and clamp-loop benches take IB_SUP from the bias block.
     - clamp_onset and clamp_stability at tt, slow_cold and fast_hot
   * - F10
     - The startup bench left the detectors out.
     - serious
     - Both detectors on VDDL from the bias block, with their legs and loads, and ready requires their levels and bias.
     - startup row at tt, slow_cold and fast_hot
   * - F11
     - In a separated flip the LX pad, winding and snubber ride on HB, which the dummy on HA does not match.
     - minor
     - Open.
     - the imbalance run with HB loaded 20% heavier than HA (make imbalance, tt: 2 timely flips, eta_contact 0.8803)
   * - F12
     - Blanking ran 58 to 64 µs, because the large sinks of the short timers kicked the shared bias node.
     - minor
     - The short timers no longer use the bias node, which carries 1 pF.
     - driver bench, row driver_blank
   * - F13
     - HA reached 6.43 V and LX 5.90 V in the reset-release flip.
     - minor
     - The flip at reset release is gone with F5.
     - gain bench, leg_max_v and leg_min_v at tt, slow_cold and fast_hot; overvoltage bench, leg_a_max_v, leg_b_max_v and lx_max_v
   * - F14
     - A driver latch was accepted in its other state after a step longer than a detector's regeneration: flips with no detector edge, flips ended with no DONE, in every gain deck and 7 of 24 detection seeds.
     - serious
     - No driver state between events is held by feedback alone. Arm is a timer, the flip state is charge on a MIM capacitor that a 5 nA leg drains to its idle value, and SIDE, ENDED and the floating latch are forced idle by a level and hardened with a kit poly resistor into a MIM capacitor (1.45 µs or more at fast_hot), their set and reset driving the capacitor node directly. doc/failures/driver-latch-wrong-states.md.
     - driver bench, rows driver_flip_write, driver_flip_clear, driver_side_write, driver_ended_write and driver_float_write at tt, slow_cold and fast_hot; tests/test_driver_long_step.py (a 2 µs step); the gain bench at tt, slow_cold and fast_hot and the detection bench at 8 seeds a corner, each run checked for events without their cause (signoff run)
   * - F15
     - The detection bench's step pacing never engaged at its 10 µs maximum step.
     - serious
     - The pacing is removed from every deck, and so is the tight charge tolerance. Each whole-circuit deck prints its longest step while a hardened latch holds a state (hold_step_ns), which stays below the shortest hardening time constant at fast_hot. doc/failures/whole-circuit-step-pacing.md.
     - gain, detection and overvoltage benches, hold_step_ns at every corner and seed (signoff run)
   * - F16
     - With VREF absent, PG and VDDL_OK followed the store while VDDL was 12 mV.
     - serious
     - A presence check on VREF and a reference-free floor on VDDL in the LDO hold VDDL_OK, and so PG, low while VREF is absent or far low. doc/failures/coldstart-reference-absent.md.
     - cold-start benches with VREF held at 0 V for 20 ms and with VREF at 0.9 V, rows late_reference_pg, late_reference_pg_early, late_reference_ok_early, low_reference_pg and low_reference_ok at tt, slow_cold and fast_hot
   * - F17
     - CI took 3783 s on 8 cores, half of its limit, before layout, the model and the overvoltage bench joined it.
     - serious
     - F14 first, then KLU in every transient deck that the co-simulated tracker runs, default tolerances, no pacing, a 5 µs step in the gain and overvoltage decks, and boundary cells of the co-simulated tracker no larger than its output cells, with MIM loads for the pin capacitance. A run whose operating point falls back to a transient start is rejected (benches/start_check.py).
     - the README's table of bench times and CI's own time (ci-time in signoff/pending while over 30 minutes)
   * - F18
     - With RST_N pulled low mid-flip the switch opened at -10.9 mA, above the 10 mA for which the LX clamp junctions were sized.
     - minor
     - Each LX clamp is two drain junctions, sized for the 13 mA peak of a contact ring.
     - flip deck (make flip), its reset run, printing the current at reset and the extreme LX and leg voltages after it
   * - F19
     - With RST_N low, ENDED glitched and STROBE fired.
     - minor
     - STROBE is gated by reset.
     - driver bench, row driver_strobe_reset at tt, slow_cold and fast_hot; flip deck, strobes_in_reset
   * - F20
     - The detector's own rows ran their 8 seeds at tt only.
     - minor
     - The rows name all three corners.
     - detector bench, rows detector_rise, detector_fall and detector_delay at 8 seeds a corner (signoff run)
   * - F21
     - The README gave neither VREF's value nor the harvester's polarity, and its quiescent figure read as settled.
     - minor
     - The README states VREF at 1.2 V, HA low at contact, and the quiescent bench's averaging window.
     - documents only, no run
   * - F22
     - At ff, 70 C and 5.2 V with the kit's capacitors high, and at ss, 0 C and 4.5 V with them low, the arming and blanking timers left their windows (25.6 and 61.7 µs, and 43.0 µs), because their MIM capacitors followed the capacitor corner.
     - serious
     - The long timers discharge NMOS gate capacitors, with the sinks recentred on the spread (doc/failures/driver-timers-crossed.md).
     - signoff/crossed.toml, rows driver_arm_crossed and driver_blank_crossed at those two crossings; make crossed, the short bench of each block at four crossings (doc/crossed-corners.md)
   * - F23
     - Over 8 mismatch seeds at tt the bias block's 5 nA reference spanned 2.06 to 9.52 nA, so the driver's arming ran 8.7 to 42.9 µs and its blanking 23.6 to 115.9 µs, and the first contact flip's width spread likewise.
     - serious
     - A pair ratio of 8, core legs of four w=16 devices in series, every ratio-setting pmos at least 8 µm wide, and the core at 2.55 nA a branch so that it keeps the old core's rise from slow_cold to fast_hot, which the driver's timers rely on. The outputs spread 3.98 to 5.11 nA over 8 seeds at each corner (doc/failures/bias-reference-mismatch.md).
     - bias bench, rows bias_driver_current and bias_delayline_current at 8 seeds a corner; driver bench at the three corners and four crossings
   * - F24
     - Fed from the bias block rather than an ideal 5 nA source, the delay line's code 0 was longer than the planned range on both sides at every corner, and at ss, 0 C and 4.5 V with capacitors low its code 63 fell short.
     - minor
     - A smaller base capacitor and a larger unit widen both ranges (doc/failures/delayline-range-corners.md).
     - delay-line bench, rows delayline_a_shortest to delayline_monotonic at every corner, and at four crossings (make crossed)
   * - F25
     - With the rebuilt bias block the quiescent bench read 14.46 µA: its operating point had left both legs near 4.45 V, and from a contact start ngspice accepted a tracker bit between the rails at a 4.4 µs step, which pulled VDDL to 1.61 V and reset the tracker. Its codes also moved with no strobe at the default charge tolerance.
     - serious
     - The deck starts the legs as at contact, runs the transistor tracker at the flip deck's tolerances with a 2 µs step, and its post rejects a code change with no strobe or a bit between the rails (doc/failures/quiescent-tracker-midrail.md).
     - quiescent bench, row iq at tt, with its post's checks
   * - F26
     - The delay line's long ends fell short at ss, 0 C and 4.5 V with capacitors low (10.85 and 3.47 µs) once the rebuilt bias block ran 4 percent higher there.
     - minor
     - The unit capacitor grew from 2.828 to 2.95 µm square (doc/failures/delayline-range-corners.md).
     - delay-line bench at every corner, and at four crossings (make crossed)
   * - F27
     - The overvoltage comparator's threshold, about 5.23 V, lay 30 mV above the 5.2 V store of fast_hot, and its weak-inversion mirror and the store divider spread it by more: 3 of 8 seeds at fast_hot held CLAMPING at 5.2 V and gave no flip.
     - serious
     - The comparator's pair at 5:8 (about 5.27 V) and its mirror at 120 µm² a device (doc/failures/supervisor-overvoltage-margin.md).
     - detection bench, rows detect_once and detect_drop at 8 seeds a corner; clamp bench, clamp_onset; overvoltage bench
