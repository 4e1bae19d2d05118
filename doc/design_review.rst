Design review
=============

Before any circuit work the plan was read by readers who had only the specification and the plan, and
who reported only faults they could show with a failing case (R1 to R11). A second reading of the plan
against the specification added four cases (S1 to S4). The table keeps each finding, the change it caused, the
bench or run that covers it, and where it stands now. Figures in the status column name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A trim held at midscale (0.8 uA) while the sink samples exceeds the 0.5 uA code-1 source, so the
       OTA rails and the loop has no gain at code 1.
     - serious
     - The trim DAC is sign and magnitude and carries no current while the sink samples.
     - loop and settling rows at code 1; forced bench (AMP 0); codes bench (codes 1 and 2)
     - Fixed. The loop rows at code 1 and the settling row are in the README (loop, settling, config); a trigger at AMP 0 gives no pulse (forced, config), and codes 1 and 2 are judged by the codes bench (config).
   * - R2
     - Phase 1 starts from the gate that the previous pulse left (or from a discharged hold capacitor),
       the source starves while the OTA slews, and 15 to 210 pC of phase-1 charge is lost.
     - serious
     - 16 us of acquire through SOURCE_TO_SINK with the electrode shorted, then a make-before-break
       handover to the electrode with the loop closed.
     - settling bench from HOLD at 0 V (q_phase1_pc); codes bench, full scale after code 1; residual
       bench, first pulse after reset (row first_pulse_from_discharged_hold)
     - Fixed. From HOLD at 0 V the sink is within 6.0 nA of the source 16 us into phase 1 (settling, config); full scale right after code 1 and the first pulse from a discharged hold, the latter in 20 mismatch samples at ss, are in the README's results table (codes and residual, config).
   * - R3
     - The integration window opened on the edge that released SNK from VDDA, dumping SNK's charge and
       any overlap current into C_int, always upward.
     - serious
     - During the delay the reset switch holds SNK and C_int at VREF; the window opens and closes on single
       switch edges; the trial code is set at the start of the delay.
     - channel bench, window_edge_mv (C_int step at each window edge of the five steps)
     - Fixed. The C_int steps across the window edges are in the README (channel, config). The SAR ends at trim 0 at every corner, in the start-up calibration and in the one that met a sag (channel, config), and the code interpolated from the residual bench is -0.53, -0.58 and -0.56 at tt, ss and ff, and -0.61 to -0.53 in the 20 samples at ss (residual, config), so the two lie within one code at every corner.
   * - R4
     - Through SOURCE_TO_SINK, SNK carries about 0.7 pF instead of 2.5 pF, so the loop crosses over two to four
       times higher, with 24 to 39 degrees of margin.
     - serious
     - A replica load (MIM through res_high_po) on SNK whenever the direct path samples.
     - loop row at path 0 and path 1, codes 1 and 127
     - Fixed. The replica load is now 1.3 pF; the loop margins of both paths are in the README (loop, config), and the crossings are in doc/corners.rst.
   * - R5
     - The loop bench's operating point, with the 15 nF open at DC, carries at most 0.33 uA, so it measures a
       loop that does not exist.
     - serious
     - The loop bench's electrode carries a DC path across the double layer.
     - loop bench prints the operating-point sink current; row loop_operating_point within 1 %
     - Fixed, and the row replaced under F4: SNK against VREF and the source against its nominal current (loop, config).
   * - R6
     - Losing VDDL leaves cross-coupled shifters latched, so the bridge can stay closed and DC reaches the
       electrode.
     - serious
     - A VDDL monitor on VDDA forces the bridge open, the short closed and the source, OTA and sample off.
     - supply bench: power-up with VDDL at 0, VDDL lost, held at 1.0 V or 1.1 V, or sagging to 1.3 V in phase 1; monitor bench: thresholds against the lowest VDDL of a shifter
     - Fixed. The monitor forces below 1.41 to 1.45 V of VDDL, 0.313 V or more above the lowest VDDL at which a shifter switches (monitor, config, every corner at 4.5 and 5.5 V), and 0.300 V or more in 40 mismatch samples at each corner. With VDDL lost in phase 1 the short closes 0.26 to 0.40 us after the fall starts, and 2.8 to 3 ms later the electrode carries -0.55 to -0.58 nA; with VDDA rising and VDDL at 0 it carries 0.13, 0.06 and 1.53 nA at tt, ss and ff (supply, config).
   * - R7
     - The model left out pad charge, node charge, the sink's output conductance, edge skew and comparator
       offset, so it missed the transistors by 2.3 to 2.8 pC.
     - serious
     - The model carries these terms, each with its parameter from a block run.
     - model_agreement row; pad-capacitance doubling target (`make pad_doubling`)
     - Fixed. The model carries the pedestal, droop, finite gain, phase-2 path, make loss, SRC node, source drift, EA pad, stack drain and edge skew, with the comparator offset and trim quantisation in its calibration, each from a block run of the same corner. It differs from a transistor pulse at trim -3 by +0.060 pC at tt (model, config). With 2 pF pads the transistors move by +0.165 pC and the model by +0.164 pC (`make pad_doubling`, commit 2b28849).
   * - R8
     - The charge budget was summed low and left out comparator offset and SRC and SNK node charge.
     - minor
     - The budget carries them; layout is to keep C_SRC under 0.3 pF and C_SNK under 0.5 pF.
     - channel bench before-trim (residual bench) and after-trim figures; window bench, an integrate step
       with source, sink and trim off (row window_redistribution)
     - Fixed. The before-trim and after-trim figures are in the README (residual and channel, config) and each term of the budget is measured (README, charge terms). With source, sink and trim off, C_int moves 1.99, 2.12 and 2.32 mV over the window at tt, ss and ff, 0.04 to 0.05 pC on 20 pF (window, config); without the comparator it moved 0.05 mV at tt, so most of it comes from the comparator turning on as the reset switch opens.
   * - R9
     - The power budget was counted low (source dump to cycle 19, OTA on for 80 us).
     - minor
     - Source off in the gap; recount of about 27 uW.
     - power row
     - Fixed. The power is in the README (channel, config); the phase-2 stack's bias and replica added about 10 uW.
   * - R10
     - The simulation time has little margin for CI.
     - minor
     - Faults aim at short benches; channel and residual run times are recorded.
     - README run times
     - Fixed. Four configuration runs of the same figures (commits f1ae018, b6e5199, 8b83821 and 4783aeb) took 107.5 to 140.5 CPU-minutes and 18.2 to 25.6 minutes on 8 cores, and their longest runs, channel runs, 16.9 to over 20 CPU-minutes (README, run times).
   * - R11
     - Phase-1 headroom is 0.4 V, not 0.5 V.
     - minor
     - None needed beyond keeping switch drops under budget; the channel bench prints the least headroom.
     - channel bench headroom_v
     - Measured. The least headroom in phase 1 is 1.32 V at ss (channel, config).
   * - S1
     - The SAR keeps a magnitude trial when C_int ends above VREF whatever the sign, so a negative residual
       is driven to the end of the range (-15) or left uncorrected.
     - serious
     - For a negative sign the trial is kept when C_int ends below VREF.
     - channel bench (calibrated charge); logic bench, SAR cases of both signs
     - Fixed in the logic. The channel calibration ends at +0 at every corner, so it does not exercise a negative sign; the logic bench runs the search for every magnitude of both signs with no mismatch (logic, config), and the planted fault that keeps a trial whatever the sign is caught there.
   * - S2
     - Calibration after reset runs at whatever AMP shows, often 0, and measures only leakage.
     - serious
     - Calibration always runs at code 127; the channel bench holds AMP at 0 until calibration is done.
     - channel bench
     - Fixed. Calibration runs at code 127 with AMP at 0 (channel).
   * - S3
     - Scaling the trim by the code ratio is wrong because the residual depends little on amplitude.
     - serious
     - The trim is applied unscaled at every code.
     - codes bench, pulses at codes 1 and 2
     - Fixed. The trim is applied unscaled; codes 1 and 2 and the stored-trim pulses are in the README (codes, config).
   * - S4
     - Integrating up to the logic's phase-2 end mark leaves out the end of phase 2 and the pad
       equalisation in the last gap, hiding a negative residual.
     - serious
     - The unbalanced charge is integrated in one window from the phase-1 make to the closing of the short,
       both taken from the switch controls after their level shifters; the double layer is read at the
       same two times.
     - bucbal.charge and its tests; charge_measurement_agreement row
     - Fixed. Tests of bucbal.charge cover a swapped phase, a factor of 2, a truncated waveform and a charge between phase 2 and the short; the double-layer check is in the README (channel, config).

Review of the first channel
---------------------------

The first whole channel was then run as a new user would, on cases its benches did not cover (F1 to
F9), and the change of plan that followed was read by a reader who had no part in it (A1 to A7). The
second short on EB in cycle 21 departs from the plan's idle potential, so it was read on its own
before it was built (E1 and E2). Figures name their run; ``config`` is the configuration run of
``bash .ci/run`` recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - In phase 2 SNK followed EA up to VDDA, where the sink's cascode had up to 3.8 V across it and drew
       impact-ionisation current: -16.3 pC with a 5 kOhm, 5 nF electrode at typical.
     - serious
     - A phase-2 stack of two NMOS devices between EA and SNK, the lower gate biased from a 1/64
       replica of the sink and the upper gate 0.7 to 0.95 V below VDDA.
     - phase2 bench rows phase2_current, phase2_snk, phase2_device_voltage; codes bench at code 64
     - Fixed. See the README's results table (phase2 and codes rows, config).
   * - F2
     - The trim's PMOS half had no headroom in phase 2 below mid-scale, so a negative trim did nothing at
       low codes.
     - serious
     - SNK now sits 35 to 85 mV above VREF in phase 2 at every code, so the remove half keeps about 3 V.
     - trim bench with SNK at 1.6 V; codes bench at codes 1 and 10 with remove trims; channel bench at
       code 1 with a stored -15
     - Fixed. See the README (trim, codes and channel rows, config).
   * - F3
     - The monitor let go at 0.93 V of VDDL while the shifters could not switch below 1.2 V, so a sag to
       1.0 V left the bridge latched.
     - serious
     - The monitor compares VDDL with a level derived from VREF (falling threshold 1.41 to 1.45 V, rising
       1.50 to 1.53 V, monitor, config).
     - supply bench cases 3 and 4; monitor bench
     - Fixed. See the README (supply and monitor rows).
   * - F4
     - The loop bench's operating-point row compared two currents that are one branch and could not fail.
     - serious
     - The row compares SNK with VREF (within 20 mV) and a second row the source with the code's nominal
       current (within 5 %).
     - loop_operating_point, loop_source_current
     - Fixed. See the README (loop rows, config).
   * - F5
     - The calibration trimmed nothing: -3 to -6 pC stayed, made of terms it cannot see.
     - serious
     - Each term measured (README, charge terms); the largest, EA's pad charge, is returned through the
       electrode by the second EB short in cycle 21.
     - make terms; residual and channel benches
     - Fixed in part. The untrimmed charge is about -1 pC and the calibration still ends at trim 0, because
       what is left is under one step; the calibrated charge is within the 2 pC aim (README).
   * - F6
     - CI cost 222 to 304 CPU-minutes.
     - serious
     - Analog rows at block level through the real shifters (residual, codes, supply); the logic runs only
       in the channel bench, which also carries the forced-state cases.
     - the configuration run's CPU time
     - Fixed. The source and trim DACs' unit groups are single instances with m; the configuration run of
       commit f1ae018 took 107.5 CPU-minutes and 18.2 minutes on 8 cores, and three later runs of the same
       figures 129.6 to 140.5 CPU-minutes and 23.4 to 25.6 minutes (README, run times).
   * - F7
     - A stopped clock left the source on the electrode.
     - minor
     - A phase time-out on VDDA watches the short request and forces the safe state after about 110 us.
     - supply bench cases 5 to 8, timeout_expiry
     - Fixed. See the README (supply rows).
   * - F8
     - The droop bench drove the sample switch and its dummy with edges the channel does not make.
     - minor
     - The droop bench and every transient run of the model drive SAMPLE and SAMPLE_B through the
       channel's level shifter.
     - droop bench (pedestal_mv); model bench
     - Fixed. The pedestal is 0.127, 0.117 and 0.134 mV at tt, ss and ff at 70 C against 0.170, 0.165 and
       0.142 mV with ideal edges, and the droop 0.028, 0.025 and 0.033 mV (droop, commit 5062c7f).
   * - F9
     - Without its logic library a channel run simulates on for its whole length.
     - minor
     - Every target that runs the channel builds the logic first.
     - Makefile
     - Fixed.
   * - A1
     - A precision loop on the phase-2 cascode cannot be ready at the gap's edge.
     - serious
     - The lower gate comes from a replica bias that is settled before the gap; the logic caps the remove
       magnitude at 6 at code 1.
     - phase2 bench (snk_gap_min_v, hold_step_mv); channel bench at code 1 with a stored -15
     - Fixed. See the README (phase2 and channel rows).
   * - A2
     - A single cascode moves the impact-ionisation current instead of removing it.
     - serious
     - Two stacked devices, each under 2.5 V.
     - phase2_device_voltage at every corner and at the crossings
     - Fixed. The phase-2 rows run at 5.5 V at every corner; 2.489 V at most, at ss and code 64 (phase2, config).
   * - A3
     - A time-out on the bridge switches turns itself off and on again.
     - serious
     - The time-out watches the short request through its own unforced shifter and holds its force until
       the request drops.
     - supply bench cases 5 to 8 (short closed, current within 10 nA after 3 ms)
     - Fixed. See the README (supply rows).
   * - A4
     - The logic never learns that the analog side was forced, so a sag in an integrate step leaves a
       wrong trim with CAL_DONE set.
     - serious
     - FORCE is shifted down into the logic, caught asynchronously and synchronised; a forced pulse ends in
       the short state, a forced calibration starts again once the force has gone, and FAULT is set until
       the next CAL or reset.
     - channel bench rows integrate_sag_trim, integrate_sag_restarted, integrate_sag_calibrated,
       integrate_sag_fault; forced bench rows phase1_sag_short, phase1_sag_no_phase2, phase1_sag_fault
     - Fixed. The calibration that met the sag ran again, ended at the start-up calibration's trim and left FAULT set at every corner (channel, config), and a sag in phase 1 ends the pulse in the short state (forced, config).
   * - A5
     - The shifters are hardest to switch at slow, 0 C and 5.5 V.
     - minor
     - The monitor's threshold is judged against the shifter at 4.5 and 5.5 V at every corner.
     - monitor_margin at vdd 4.5 and 5.5
     - Fixed. The margin is at least 0.337 V (monitor, ss, config).
   * - A6
     - The stack's drain node dumps charge onto EA at the start of phase 2.
     - minor
     - In the charge table; the drain node is 26 to 28 fF.
     - make terms
     - Measured: +0.04 pC at every corner (terms).
   * - A7
     - The hold OTA must not serve another loop with its inputs exchanged while the sample switch conducts.
     - minor
     - None needed; the OTA serves the hold loop alone.
     - none
     - No case in the design.
   * - E1
     - If the charge window closed at the phase-2 mark, the pad charge returned in cycle 21 would fall
       outside it and the model would miss it by about 2 pC.
     - serious
     - The window already runs from the phase-1 make to the closing of the short in cycle 22, and a test
       of bucbal.charge puts a current between the phase-2 mark and the short.
     - bucbal.charge tests; charge_measurement_agreement
     - Fixed. The cycle-21 return is 1.70 to 2.72 pC and lies inside the window (terms).
   * - E2
     - The written budget still named the idle potential as the first margin step and summed to -8.5 pC.
     - minor
     - The README's charge table replaces the budget with measured terms.
     - README, charge terms
     - Fixed.

Review of the corners, layout and model landings
------------------------------------------------

The design at commit 2e1d046 was read against the netlists and benches of its configuration run, which
passed, and the faults below were shown with cases that the rows did not see (G1 to G10). The plan for
the shared bias network was read with the held force of G1 (N1 to N5). N2, N4 and N5 belong to the
bias network, which is not built yet, and stand in signoff/pending. Failing-copy runs are scratch copies
of the tree with one change, run at the corner named and not kept: those of the monitor and time-out on
the tree of commit 1cdb481 (the forced bench's on that of 5fd1a02), the settling copy on that of
ae75743, the calibration copy on that of fc09f27 and the stack copies on that of 277361e.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - FORCE followed its cause, while the logic sees a force two or three cycles late: after a 1 us sag
       of VDDL to 1.3 V at 242 us (forced bench, tt) SOURCE_TO_A and SHORT_OPEN closed again from 244.2
       to 254.0 us, about 0.6 nC of phase 1 with no phase 2.
     - serious
     - The monitor holds FORCE on a 0.1 pF capacitor that a fault charges and that is discharged only
       with no fault and both the short request and SINK_ON low, each through its own unforced shifter.
     - supply cases 11 to 15 (sag in acquire, phase 1, at the sample edge, in the gap, in phase 2), rows
       sag_safe_state_held, sag_opened, sag_next_pulse_charge, sag_next_pulse_runs; forced bench,
       phase1_sag_held
     - Fixed. See the README (supply and forced rows, config). On a copy whose force clears as soon as
       its cause has gone (the idle input of the hold's discharge tied high) sag_safe_state_held read
       1.004 in all five cases and phase1_sag_held 1.004 (supply and forced, tt). On a copy whose force
       never clears (that input tied low) the next pulse never made phase 1 and both next-pulse rows were
       not measured (supply, case 12, tt). On a copy that never forces sag_opened read 12.0 us (supply,
       case 12, tt).
   * - N1
     - A force held only while the short is asked open lets go in acquire, before the short opens, and the
       logic then opens the short and closes the bridge for up to two cycles of phase 1.
     - serious
     - The hold also lasts while SINK_ON is asked, which covers acquire.
     - supply case 11 (sag in cycle 2 of acquire)
     - Fixed. See G1; case 11 is the first of the five.
   * - N3
     - With VREF absent or still rising the monitor's currents are missing and GOOD floats, so nothing
       forces.
     - serious
     - About 20 nA from the timer's bias pull the monitor's comparator output up, so the monitor forces
       until VREF's current beats them (at 1.16 to 1.28 V of VREF, tree of commit 97b00d5). The same bench also found that with
       IBIAS missing and the clock stopped in phase 1 the electrode carried 364 nA at tt and 4.9 uA at ff,
       since the time-out had no current: a node pulled up from VREF's current and down by the timer's
       bias now forces when IBIAS is missing.
     - supply case 16 (VDDA rising with VREF and VDDL at 0), case 17 (a pulse asked for before VREF
       rises, then the next pulse), case 18 (IBIAS absent, clock stopped); rows vref_absent_safe_state,
       vref_absent_force, vref_absent_current, ibias_absent_current
     - Fixed. See the README (supply rows, config). Without the pull-up, then 5 nA, vref_absent_current read
       -15.4 nA (case 16, tt); the force and safe-state rows held on that copy because the time-out's
       comparator, with both inputs at 0 V, reads expired. On a copy whose FORCE never rises
       vref_absent_force read 0, vref_absent_current -4119 nA and vref_absent_safe_state 1.004 (cases 16
       and 17, tt). Before the IBIAS detector, ibias_absent_current read 364 nA at tt and 4944 nA at ff.
   * - G2
     - The settling row compared two currents of the phase-1 branch, so it could not fail: with the sample
       switch held open it read -0.39 nA at code 127.
     - serious
     - After the transient an operating point holds HOLD at its 16 us value, SNK at VREF and the double
       layer at its nominal 16 us voltage through bench resistors, so the sink's current at its gate and
       the source's current at the code are no longer one branch. SNK less VREF at 16 us has a row.
     - sink_settling, sink_settling_snk
     - Fixed. See the README (settling rows, config). With the sample switch held open the rows read -504
       and -63,993 nA, and 2349 and 2410 mV, at codes 1 and 127 (settling, tt).
   * - G3
     - The calibration sag fell in the sign step, where a calibration that went on ends at the same trim,
       so integrate_sag_trim could not fail.
     - serious
     - The sag ends 1.4 us before the first magnitude step's integrate switch opens, where C_int has been
       drained to about 0.5 V; the post prints the step whose window holds the sag.
     - integrate_sag_trim, integrate_sag_step
     - Fixed. See the README (channel rows, config). On a copy whose sequencer goes on with a forced
       calibration the trim changed by -8, integrate_sag_restarted read 1 and the second period's charge
       10.56 pC (channel, tt). A sag placed in the middle of the window did not catch that copy (design failures, sag in the middle of the window).
   * - G4
     - The power window opened at the second pulse's phase-1 make and held no acquire, and the logic drew
       nothing in its d_cosim model.
     - minor
     - The window opens at BUSY's rise before the second pulse and runs one 1 ms period; the flow
       estimates the logic's power from the routed netlist's activity over the same period.
     - power row; flow figure logic_power_estimate_uw
     - Fixed. See the README (channel and flow, config).
   * - G5
     - The model's Monte Carlo drew only the source's scale, the trim bits, the comparator offset and a
       pedestal on ideal edges from ten copies, so its untrimmed charge spread a fifth as much as the
       transistors' and could not fail.
     - serious
     - Twenty mismatch copies of the phase-1 block run through the channel's level shifters, each giving
       its own pedestal, make loss, SRC node, drift, ramp and skew; trim DAC and comparator copies beside
       them; each group drawn on its own.
     - model_yield at tt and 4.5 V; make montecarlo beside the residual bench's 20 samples at that point
     - Fixed in part. See the README (model Monte Carlo). With the planted break-delay fault the yield
       reads 0 % and fails (model, tt and 4.5 V). The phase-2 terms and droop stay nominal, and the
       model's centre lies above the transistors' (signoff/pending, model_coverage and model_offset).
   * - G6
     - The time-out fired 91.5 us after the short opened at ff against the 74 us of a normal pulse, with no
       mismatch run.
     - minor
     - Mirror units of four times the area and 1.5 pF; a timer bench of the bias, time-out, monitor and
       request shifter runs 20 mismatch samples at ff.
     - timeout_expiry_mismatch (at least 84 us), normal_pulse_force_mismatch
     - Fixed. See the README (timer rows, config). The first units gave 82.1 to 103.1 us in 20 samples at
       ff (supply, ff). With a 1 pF timing capacitor the rows read 60.2 to 67.4 us and a force of 1.98 V on
       every normal pulse (timer, ff).
   * - G7
     - The phase-2 stack's lower-gate bias loop (the replica on HOLD, the follower unit, the small amplifier
       and 2 pF on LOWER, unity gain near 150 kHz) is a feedback amplifier whose stability and start-up no
       bench showed.
     - minor
     - The stack and its gate biases are a block of their own, with the amplifier's input on a SENSE port
       that the bridge ties to FOLLOW. One bench opens the loop there and takes its gain by Middlebrook's
       double injection at codes 1, 64 and 127, with the stack idle as in phase 1 and conducting as in
       phase 2; another ramps VDDA in 1 us and 1 ms with HOLD at 0 V and at full scale.
     - stack_bias_phase_margin, stack_bias_startup, stack_bias_startup_lower (every corner and the
       crossings)
     - Fixed. See the README (stack_loop and stack_startup rows, config). With the 2 pF on FOLLOW in place
       of LOWER the margin fell to 4.5 degrees (stack_loop, ss, code 1, conducting), with the amplifier's
       tail gate on VSS FOLLOW sat 1.6 V below VREF and LOWER 3.1 V below its level, and with LOWER stuck
       at VDDA FOLLOW read +2.2 V (stack_startup, tt); each copy failed its row.
   * - G8
     - The hold loop kept 44.95 degrees at slow, 0 C and 5.5 V (code 127, through the electrode), and the
       phase-2 device voltage reached 2.489 V at that crossing, outside CI.
     - minor
     - The zero resistor went from 117 to 76 kohm and the hold capacitor from 5.1 to 7.6 pF, which keeps
       the zero and raises the pole of the resistor with HOLD's own capacitance; IOTA went from 0.5 to
       1 uA for the code-1 crossover. The drawn core grew to 190.2 by 70.6 um. The phase2 rows run at
       5.5 V at every corner.
     - hold_loop_phase_margin; hold_loop_crossing_margin (at least 50 degrees, make corners); phase2 rows
       at 5.5 V
     - Fixed. 53.4 to 69.8 degrees at the four crossings (make corners, tree of commit 277361e); the
       previous core read 44.95 degrees there and failed the crossing row. At 5.5 V the phase-2 device
       voltage keeps 11 mV to its row at ss, code 64 (README, phase2 rows, config).
   * - G9
     - C_HOLD was read at 100 kHz through the zero resistor, 12 % low, and the pad term was always zero,
       so doubling the pads moved the model by +0.07 pC against +0.21 pC on transistors.
     - minor
     - C_HOLD is read at 1 kHz. A ramp term counts the current that charges SRC and EA's pad as they ramp
       with the double layer, which the sink does not sample; the pad's charging at the phase edges nets
       to zero because EA starts and ends the pulse at VREF.
     - make pad_doubling
     - Fixed. With 2 pF pads the model moves by +0.164 pC and the transistors by +0.165 pC, both taken
       from the double layer (make pad_doubling, commit 2b28849). Taken from the series current summed over
       the time points the transistors moved by +0.276 pC, an error of the summation at the phase edges
       (design failures, pad doubling read from the series current).
   * - G10
     - A scratch deck was committed, a 20 fF estimated load sat on the extracted HOLD in four decks, and
       the planted-fault patches lay outside tests/cases/.
     - minor
     - The deck is gone, the load is gone (the channel has none on HOLD either), and the patches are in
       tests/cases/faults/.
     - repository
     - Fixed.

Review of the changed plan
--------------------------

The changes above to the plan (the held and default forces, the time-out's timing, the hold loop's
values and the phase-2 stack as a block with its SENSE port, and the benches that cover them) were
read by one reviewer who had no part in them, with only the specification and the changed plan, working
by hand. The findings and what became of each:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - H1
     - The held force floats on its capacitor, so leakage could release a held force or raise a released
       one: 10 pA would take 30 ms to release it, and 60 pA would raise it by 0.3 V over a calibration.
     - serious, as reported
     - None needed. The capacitor sits behind an inverter pair, so FORCE itself is driven, and a stopped
       clock keeps the time-out's fault active, which recharges the node. With gmin at 1e-15 the held node
       moved 0.11 V in 2 ms at ff, 70 C and 5.5 V, and a released one 0.05 V (monitor alone, 2 ms, tt, ss
       and ff), against 100 us that it floats in a pulse or a calibration step.
     - the run named, outside CI; sag and stopped-clock cases of the supply bench
     - Not a fault of the design as built.
   * - H2
     - FORCE had no power-up state: with the capacitor to VSS it starts released, and with VREF absent the
       5 nA path takes about 15 us to force.
     - serious
     - The capacitor now returns to VDDA, so the force is up as VDDA rises and only a monitor that sees
       no fault, with idle requests, clears it.
     - supply cases 1 and 16 (VDDA rising with VDDL, and VREF, at 0)
     - Fixed. 0.128 and 0.018 nA at tt, and at most 1.53 and 0.024 nA at the three corners (supply, config).
   * - H3
     - The default force lets go at a VREF of 1.15 to 1.3 V, where the VDDL threshold, which follows
       VREF, may lie below the shifters' lowest working VDDL (1.14 V at ss and 5.5 V), and where the sink
       has lost its headroom, so a slowly rising VREF can let pulses or a calibration run wrong.
     - serious
     - Open. The channel has no level that does not come from VREF; a reference-ready signal belongs with
       the bias network, which is not built yet.
     - none yet
     - Listed in signoff/pending (vref_rising_release).
   * - H4
     - A forced calibration could deadlock: the force waits for SINK_ON to fall, and a calibration that
       waited for the force to go would keep SINK_ON high.
     - serious, as reported
     - None needed. On a force the sequencer leaves the calibration for idle at once, which drops SINK_ON,
       and starts it again once FORCED has gone; a force at idle holds the start-up calibration pending.
     - logic bench (the force in every state of a pulse and a calibration and at idle); channel rows
       integrate_sag_restarted and integrate_sag_calibrated
     - Not a fault of the design as built. A channel run with VREF late after reset was not made.
   * - H5
     - After a loss of VDDL without a reset the logic's flops may return with SHORT_OPEN and SINK_ON low
       but SUPPLY_TO_B high, so the force lets go with the short closed and EB at VDDA, until the next
       clock edge decodes the outputs again.
     - serious
     - Open. An interlock on VDDA that holds the bridge switches open unless the unforced short request is
       high would close it.
     - none yet
     - Listed in signoff/pending (brownout_without_reset).
   * - H6
     - HOLD leaves the drawn core to reach the stack's 1/64 replica in the bridge, beside nodes that swing
       after the sample opens; 1 fF from a 3.8 V step is 0.5 mV on 7.6 pF.
     - serious
     - Open. The replica was in the bridge before this change as well; its coupling is seen once the
       bridge is drawn and extracted with coupling capacitance.
     - none yet
     - Listed in signoff/pending (hold_route_to_stack).
   * - H7
     - The plan's power sum was not recomputed: the OTA at about 8 uA, the stack replica and the idle trim
       DAC come to 42 to 47 uW by hand.
     - minor
     - The measured figure stands in the README (channel, tt).
     - power row
     - Measured. See the README (channel, config).
   * - H8
     - The new benches' CPU time had no budget.
     - minor
     - The time-out's samples run in the timer bench alone; the whole run is measured.
     - the configuration run's CPU time
     - Measured. See the README (run times).
   * - H9
     - The sag is fixed at 1.3 V and 1 us, so a threshold near 1.3 V or a slow monitor would pass unseen,
       and a sag just above the threshold, which the logic must ride through, is not run.
     - minor
     - None in CI. The falling threshold is 1.41 to 1.45 V (monitor), 110 mV or more above the sag, and the
       force comes at most 0.18 us after the sag starts (supply, sag_opened, config).
     - monitor rows; sag_opened
     - A sag just above the threshold was not run.

Later findings
--------------

Two faults were shown on the built channel after that reading, each with its failing case and runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - J1
     - Rising-threshold sigma 39 mV; 2 of 40 samples above 1.6 V at each corner (monitor, 56343ba).
     - serious
     - Long matched mirror stacks, larger comparator, stack hysteresis.
     - four monitor mismatch rows
     - Fixed (config); margin rows failed with the switch at D4 (dd35e2a).
   * - J2
     - RST_N released on a slowly rising VDDA: the start-up calibration finds a wrong trim.
     - serious
     - Datasheet and README: release RST_N, or issue CAL, once VDDA is in range.
     - documents only
     - Stated; the circuit still fails this case.
