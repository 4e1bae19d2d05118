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
     - Fixed. From HOLD at 0 V the sink is within 5.1 nA of the source 16 us into phase 1 (settling); full scale right after code 1 and the first pulse from a discharged hold, the latter in 20 mismatch samples at ss, are in the README's results table (codes and residual, config).
   * - R3
     - The integration window opened on the edge that released SNK from VDDA, dumping SNK's charge and
       any overlap current into C_int, always upward.
     - serious
     - During the delay the reset switch holds SNK and C_int at VREF; the window opens and closes on single
       switch edges; the trial code is set at the start of the delay.
     - channel bench, window_edge_mv (C_int step at each window edge of the five steps)
     - Fixed. The C_int steps across the window edges are in the README (channel, config). The SAR ends at trim 0 at every corner, in the start-up calibration and in the one that met a sag (channel, config), and the code interpolated from the residual bench is -0.68, -0.69 and -0.73 at tt, ss and ff, and -0.61 to -0.75 in the 20 samples at ss (residual, config), so the two lie within one code at every corner.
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
     - Fixed. The monitor forces below 1.41 to 1.47 V of VDDL, 0.32 V or more above the lowest VDDL at which a shifter switches (monitor, every corner at 4.5 and 5.5 V). With VDDL lost in phase 1 the short closes 0.28 to 0.34 us after the fall starts, and 2.8 to 3 ms later the electrode carries -0.54 to -0.59 nA; with VDDA rising and VDDL at 0 it carries 0.13, 0.04 and 1.64 nA at tt, ss and ff (supply).
   * - R7
     - The model left out pad charge, node charge, the sink's output conductance, edge skew and comparator
       offset, so it missed the transistors by 2.3 to 2.8 pC.
     - serious
     - The model carries these terms, each with its parameter from a block run.
     - model_agreement row; pad-capacitance doubling target (`make pad_doubling`)
     - Fixed. The model carries the pedestal, droop, finite gain, phase-2 path, make loss, SRC node, source drift, EA pad, stack drain and edge skew, with the comparator offset and trim quantisation in its calibration, each from a block run of the same corner. It differs from a transistor pulse at trim -3 by -0.064 pC at tt (model, config). With 2 pF pads the transistors move by +0.21 pC and the model by +0.07 pC, so the error grows to -0.20 pC (`make pad_doubling`, commit 3c5cac9).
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
     - The monitor compares VDDL with a level derived from VREF (falling threshold 1.41 to 1.47 V, rising
       1.50 to 1.54 V).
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
     - None in the droop bench; the block-level benches (residual, codes, terms) drive SAMPLE through the
       real shifter, and the charge terms measure the pedestal there.
     - make terms (sample pedestal row)
     - Measured: the pedestal is +0.14 to +0.19 mV on HOLD, -0.31 to -0.48 pC, and calibration sees it
       (terms, all corners).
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
     - Fixed. 2.44 V at most at the crossing of slow, 0 C and 5.5 V (phase2, make corners).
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
     - Fixed. The margin is at least 0.32 V (monitor, ss).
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
