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
     - loop and settling rows at code 1; sequence bench (codes 0, 1, 2)
     - Fixed. Loop margin at code 1 is 55.8 to 70.5 degrees and sink error -0.04 nA at every corner (loop, settling); codes 0, 1 and 2 give no pulse, -3.80 and -3.95 pC at tt (sequence).
   * - R2
     - Phase 1 starts from the gate that the previous pulse left (or from a discharged hold capacitor),
       the source starves while the OTA slews, and 15 to 210 pC of phase-1 charge is lost.
     - serious
     - 16 us of acquire through SOURCE_TO_SINK with the electrode shorted, then a make-before-break
       handover to the electrode with the loop closed.
     - settling bench from HOLD at 0 V (q_phase1_pc); sequence bench, full scale after code 1; residual
       bench, first pulse after reset (row first_pulse_from_discharged_hold)
     - Fixed. From HOLD at 0 V the sink is within 5 nA of the source 16 us into phase 1 and phase 1 carries 2.046 nC at tt (settling); full scale after code 1 leaves -3.53 pC at tt, -2.92 at ss, -5.79 at ff (sequence); the first pulse after reset, from a discharged hold, leaves -3.27 pC at tt (residual) and up to +5.8 pC in one of 20 mismatch samples at ss.
   * - R3
     - The integration window opened on the edge that released SNK from VDDA, dumping SNK's charge and
       any overlap current into C_int, always upward.
     - serious
     - During the delay the reset switch holds SNK and C_int at VREF; the window opens and closes on single
       switch edges; the trial code is set at the start of the delay.
     - channel bench, window_edge_mv (C_int step at each window edge of the five steps)
     - Fixed. The worst C_int step across a window edge is 4.9 mV at tt, 4.2 at ss, 5.7 at ff (channel). The comparison of the SAR result with the code interpolated from the residual bench is not made yet.
   * - R4
     - Through SOURCE_TO_SINK, SNK carries about 0.7 pF instead of 2.5 pF, so the loop crosses over two to four
       times higher, with 24 to 39 degrees of margin.
     - serious
     - A replica load (MIM through res_high_po) on SNK whenever the direct path samples.
     - loop row at path 0 and path 1, codes 1 and 127
     - Fixed. Path 1 margin 59.2 to 64.0 degrees against 60.6 to 71.4 for path 0 at code 127 (loop, all corners). A calibration transient was watched for ringing on HOLD only in the channel plot at tt.
   * - R5
     - The loop bench's operating point, with the 15 nF open at DC, carries at most 0.33 uA, so it measures a
       loop that does not exist.
     - serious
     - The loop bench's electrode carries a DC path across the double layer.
     - loop bench prints the operating-point sink current; row loop_operating_point within 1 %
     - Fixed. Operating-point sink current within 0.003 % of the source at codes 1 and 127, both paths, every corner (loop).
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
     - model_agreement row; pad-capacitance doubling target
     - not built yet (model), listed in signoff/pending
   * - R8
     - The charge budget was summed low and left out comparator offset and SRC and SNK node charge.
     - minor
     - The budget carries them; layout is to keep C_SRC under 0.3 pF and C_SNK under 0.5 pF.
     - channel bench before-trim (residual bench) and after-trim figures
     - Open. The after-trim figures are -3.0 to -5.8 pC (channel) and the before-trim figure -3.6 pC at tt (residual); the integrate step with source and sink off is not run yet.
   * - R9
     - The power budget was counted low (source dump to cycle 19, OTA on for 80 us).
     - minor
     - Source off in the gap; recount of about 27 uW.
     - power row
     - Fixed. 17.7 uW at tt (channel).
   * - R10
     - The simulation time has little margin for CI.
     - minor
     - Faults aim at short benches; channel and residual run times are recorded.
     - README run times
     - Open. Alone, the channel bench takes 11.7 minutes on one core at tt and a residual sample about 4 minutes; in the configuration run (8 runs at once, 33.5 minutes on 8 cores) the channel bench took 16.0 to 17.1 minutes and a residual sample 4.1 to 4.7, against 15 and 3 minutes (README, run times).
   * - R11
     - Phase-1 headroom is 0.4 V, not 0.5 V.
     - minor
     - None needed beyond keeping switch drops under budget; the channel bench prints the least headroom.
     - channel bench headroom_v
     - Measured. The least headroom in phase 1 is 1.32 V at ss (channel).
   * - S1
     - The SAR keeps a magnitude trial when C_int ends above VREF whatever the sign, so a negative residual
       is driven to the end of the range (-15) or left uncorrected.
     - serious
     - For a negative sign the trial is kept when C_int ends below VREF.
     - channel bench (calibrated charge); logic bench with both signs (not built yet)
     - Fixed in the logic. The channel calibration ends at +0 at every corner, so it does not exercise a negative sign; the logic bench with both signs is not built yet.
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
     - sequence bench, pulses at codes 1 and 2
     - Fixed. Trim unscaled; codes 1 and 2 after calibration at 127 leave -3.0 to -5.2 pC at every corner (sequence).
   * - S4
     - Integrating up to the logic's phase-2 end mark leaves out the end of phase 2 and the pad
       equalisation in the last gap, hiding a negative residual.
     - serious
     - The unbalanced charge is integrated in one window from the phase-1 make to the closing of the short,
       both taken from the switch controls after their level shifters; the double layer is read at the
       same two times.
     - bucbal.charge and its tests; charge_measurement_agreement row
     - Fixed. Tests of bucbal.charge cover a swapped phase, a factor of 2 and a truncated waveform; the double-layer check agrees within 0.014 pC at every corner (channel).
