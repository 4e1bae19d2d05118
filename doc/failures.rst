Design failures
===============

Each failure met while designing, with its cause and its fix. Runs are named by bench and corner.

Hold OTA gain
   The first folded cascode gave 59 dB. Its top mirror sat in triode (0.2 V across it against a VDSAT of
   0.31 V) and the bottom sinks at their knee. Longer cascode-bias diodes and L = 2 um cascodes give
   81 dB at typical with the output at 1.2 V (open-loop OTA run, tt).

OTA tail current
   The tail gave 1.16 uA instead of 1.5 uA because mirror devices of different widths fell into
   different model bins of the kit. Every mirror is now built from one unit size, with the ratio set
   by the unit count.

Sink transconductance
   With 10 kohm of degeneration gm_eff stopped at 69.8 uS at full scale: the body effect (gmb/gm about
   0.28) caps it at 1/(R(1 + eta)). The degeneration is now 9.1 kohm, for 74 uS at typical.

Phase margin at code 1
   A zero resistor of 80 kohm left 50 degrees at code 1. With 117 kohm the worst margin of the loop
   bench over the three corners is 55.8 degrees (ff, code 1, path 0).

Trapezoidal integration
   ngspice's trapezoidal rule gave microamp errors in zero-volt ammeter branches of the loop and
   settling benches (the code-1 source read -3.8 uA), and a slow false ramp of about 1 nA/us in the
   settled source current. The block benches use gear integration.

Droop reading
   The difference of two .meas results was rounded to the same -0.023 mV at every corner, and the
   default gmin of 1 pS on each junction of HOLD appeared as -23 uV of droop. The droop bench measures
   the HOLD shift directly in microvolts with gmin at 1e-15.

Sample pedestal
   A half-size dummy left -0.32 mV on HOLD when the sample switch opened, because most of the channel
   charge lands on the HOLD side. The dummy is 0.8 of the switch width.

Source DAC matching
   A single small reference unit (W = 1.6 um, L = 2 um) set every unit and gave a full-scale sigma of
   5.3 uA (8 percent) in eight mismatch samples at typical. Units and reference are now W = 3.84 um,
   L = 8 um, for a sigma of 1.38 uA.

Source DAC reference scaling
   A reference of larger area than a unit, as a 2 by 2 composite or as one 2W by 2L device, moved the
   full scale by +5 to +8 percent, because the kit's threshold depends on W and L. The reference is
   now identical to a unit.

Source DAC headroom
   A cascode-bias diode of W = 0.76 um, L = 4 um left 0.2 V on the unit mains against a VDSAT of
   0.16 V. W = 0.42 um, L = 5 um leaves 0.34 V.

Bridge switch resistance
   Switches of 1 to 2 um width gave 2.2 to 3.7 kohm at typical. About twice the width brings the worst
   switch to 1.68 kohm at slow.

Make-before-break delay
   With 0.2 pF on the SOURCE_TO_SINK gate the switch opened 18 ns after the phase-1 make at typical,
   too close to 20 ns at slow. 0.1 pF gives 7.7 to 12.7 ns over the corners.

Trim bias start-up
   The first trim bias needed its NMOS cascode bias to set its PMOS one and the reverse, so it had a
   zero-current state. This was found by reading the netlist before any run. The PMOS cascode bias now
   mirrors its current from the NMOS cascode bias.

Trim step spread
   Minimum-size trim units gave a step of up to 1.998 pC in eight mismatch samples at typical. Larger
   units bring it to 1.88 pC. The remaining spread comes from ITRIM in the bias block (sigma 36 nA).

d_cosim output width
   A 36-bit output vector read its bit 35 as 0, because ngspice's Verilator shim tests each bit with an
   int shift. The logic now has 32 outputs, and TRIM_OUT[3:0] are taken from the MAG nets, which always
   show the trim register.

Comparator offset
   The first comparator had an offset sigma of about 5 mV (worst of six samples -10.6 mV), from a
   12 um^2 input pair and 1.7 um^2 load diodes. Larger pair and load devices bring it to about 2.6 mV.

VDDL monitor current
   A single W = 0.42 um, L = 20 um PMOS with its gate at VDDL carried about 1.5 uA. A diode-connected
   PMOS and ten such devices in series give 13 to 79 nA over the corners.

Residual read on the first pulse
   The residual bench first read the untrimmed charge on the first pulse after reset, which starts from
   a discharged hold capacitor. In the configuration's residual run at ss, sample 1 gave +5.8 pC on that
   pulse, with a phase-1 charge 9 pC above that of the two later pulses, while the nominal run differed
   by 0.7 pC. During that first acquire SNK runs up before the sink conducts, and the source DAC's output
   then drifts down through phase 1 (0.75 uA at ss in the settling bench), so the held current is below
   the phase-1 average. The bench now reports that first pulse apart (q_first_pc, held to 10 pC as the
   design review asks for a pulse from a discharged hold) and reads the untrimmed charge on the second.

Window of the charge integration
   Integrating to the logic's phase-2 end mark would leave out the end of phase 2 and the equalisation of
   the pads in the last gap. The window runs from the phase-1 make to the closing of the short, both taken
   from the switch controls after their level shifters.

Comparison in a .control let
   The first channel run ended in "ambiguous output redirect" after 14 minutes of simulation, before it
   wrote its waveforms, because a `>` inside a `let` is read as a redirect. The deck compares with `gt`.

Current after a VDDL loss
   The supply bench first read the electrode current 20 to 100 us after VDDL was lost and got -3 uA at
   typical. That is the closed short discharging the double layer (about 85 mV through 22 kohm, tau
   0.34 ms), not a driven current. The bench now reads it 2.8 to 3 ms after the loss, where the
   discharge is under a nanoampere, and gets -0.62 to -0.69 nA over the corners.

Supply bench time-out
   In one configuration run on a more heavily loaded machine (290 CPU-minutes against 222 before) the
   supply bench, 13 to 14 minutes in earlier runs, had not finished within its 20-minute time-out at
   any corner. The channel-level benches now have 45 minutes each.

Droop of the first drawn core
   The first extracted core held its droop row with 0.31 to 0.41 mV (droop bench, 70 C), against
   0.016 mV on the schematic. The OTA output, which rails during hold, had 0.35 fF of wiring to HOLD:
   the sample switch's output drop ran beside its HOLD drop up past the hold track, and the control
   tracks ran under the hold trunk. The hold track is now the lowest of its channel, the control trunks
   sit on the far side of the rows, and a grounded met1 line runs over the switch's gate between the two
   drops. That leaves 0.03 fF and 0.049 to 0.063 mV.

Shield over the wrong gate
   The first grounded line was drawn over the dummy switch's gate, one device too far along the row, and
   left the coupling unchanged. Deleting shapes from a copy of the GDS and extracting it again in Magic
   showed that the coupling was all in the switch's output drop, and the line now sits over the switch.

Upper stack device voltage
   The first stack had an upper device of W = 20 um, with its gate on a W = 20 um PMOS diode. At slow
   corner and 4.5 V it took 2.42 V at code 64 (phase2 bench, ss), close to the 2.5 V bound, while the
   lower device had 0.45 V. Both are now 40 um wide, which raises the upper gate and lowers the upper
   device's VGS, and the worst case is 2.34 V (phase2 bench, ss, code 64).

Stack bias on VREF
   The lower-gate bias was first a diode-connected bias unit with its source on VREF, its current taken
   back out by a mirror. The lower device's channel capacitance then coupled SNK through LOWER into VREF,
   a path around the hold OTA that the loop bench's break does not open. The loop bench read 421.9
   degrees at code 1 (tt), with the loop gain falling at 20 dB a decade from 1 Hz and the phase turned
   by a full circle. A follower and a small amplifier now hold the bias unit's source at VREF, so VREF
   sees only a gate, and the loop bench reads 61.6 degrees at code 1 (tt).

Stack gate kick at the gap's start
   DRAIN and MID float near SNK in phase 1 and jump by up to 3.9 V when the dump closes. With 1 pF on
   UPPER and on LOWER this kicked UPPER by 0.22 V and LOWER by 95 mV, and SNK stood 176 mV from VREF
   200 ns after the edge at code 1 (phase2 bench, ff). With 2 pF on each the figure is 151 mV, and
   82 mV with the replica bias described below.

Hold droop through the OTA output
   With a fixed lower-gate bias SNK fell from 1.70 V at code 1 to 1.49 V at code 127 in the gap and
   phase 2, below VREF above about 6 uA. The hold OTA's output then railed low, and the sample switch,
   at VGS 0 from that side, leaked HOLD down. The droop bench read -0.12 mV (tt) and -0.31 mV (ff) at
   70 C against 0.017 mV before, and the phase2 bench read -20.5 nA at code 127 (ff). The bias unit's
   current now comes from a 1/64 replica of the sink on HOLD and the unit is drawn at 1/192 of the lower
   device, so SNK sits 35 to 60 mV above VREF at every code. The droop bench now reads within
   0.0008 mV at every corner.

Status pins from a second logic instance
   One d_cosim instance carries at most 32 outputs, and adding FAULT made 37. A second Verilator
   library for the status pins, fed the same inputs, made ngspice stop with a segmentation fault right
   after the operating point (sequence bench, tt). One instance now carries 32 bits: A_TO_SINK shares
   the bit of SUPPLY_TO_B, which has exactly its timing, and TRIM_OUT[3:0] is read from the MAG bits.

Pad charge left on the electrode
   With both contacts tied to VREF on the same edge after phase 2, EA's pad charge, 1 pF times EA's
   phase-2 level less VREF, left through the short and stayed on the electrode. The untrimmed charge
   was -3.67 pC (residual, tt), and the calibration, which cannot see it, ended at trim 0. A second
   EB short, closed whenever the sink is off, now ties EB to VREF in cycle 21 while EA is open, and
   EA's pad drains back through the electrode. The untrimmed charge is -0.98 pC (residual, tt).

Cost of the channel-level pulse sequence
   A channel-level bench with ten pulses and two calibrations (2.62 ms) had not finished within its
   45-minute time-out at tt with other runs on the machine, after more than 20 CPU-minutes. Pulses
   cost about twice as much with the logic and its clock as through the level shifters alone. The
   low-code and stored-trim pulses now run at block level (codes bench), and the cases that need the
   logic (AMP 0, the calibration that meets a sag, the capped trim, the phase-1 sag) follow the
   channel bench's two periods, so one calibration serves both.

Planted stack fault that nothing caught
   The first planted slip for the phase-2 stack tied the upper device's gate to VDDA. The lower device
   then took 2.37 V at most (phase2 bench, ff, code 1), under the 2.5 V bound, and the current out of
   EA moved by 13 nA, so no row failed. The planted slip is now the stack's two gates exchanged, which
   puts 3.4 V on the upper device and 60 nA of drain-to-substrate current on EA (phase2 bench, tt,
   code 64).

VDDL monitor threshold
   The monitor set its threshold with one NMOS, gate at VDDL, against the current of a self-biased PMOS
   stack that varied from 13 to 79 nA over the corners, and it released its force at 0.93 V of VDDL at ss,
   4.5 V and 0 C, below the 1.1 to 1.2 V at which a level shifter still switches there. The threshold is
   now the gate voltage at which a stack of long NMOS units carries the current that a longer stack of the
   same units carries with VREF on its gates. Because both stacks are alike, process, temperature and VDDA
   move it by only 60 mV: the monitor forces below 1.41 to 1.47 V and releases above 1.50 to 1.54 V,
   against a lowest working VDDL of 0.90 to 1.14 V for a shifter (monitor bench, every corner at 4.5 and
   5.5 V).

VDDL monitor speed
   The first monitor of that kind took VDDL on the gates of the eight-unit stack itself, and during a 1 us
   sag of VDDL to 1.3 V its sense node rose by only 0.35 V (supply bench, tt). The stack's channel charge,
   about 100 fF of gate, had to be carried by some 10 nA. The stack now only sets a DC level, and a pair of
   small PMOS compares VDDL with it. The short now closes 0.16 to 0.20 us after the start of the sag
   (supply bench, every corner).

Phase time-out length
   With 1.75 pF the time-out fired 133 us after the short opened (supply bench, tt, clock stopped in
   phase 1), too close to 150 us for the slow corner. 1.45 pF gives 110 us at tt.

VDDL monitor current
   With stacks of 13 and 8 units the monitor drew 123 nA from VDDA at tt, 178 nA while forcing. Stacks of
   26 and 15 units halve that to 62 and 90 nA and move the thresholds by under 20 mV.

Short-closing measure
   The first block-level supply bench found the closing of the short with a `when` measure delayed by
   `td` to the fault, and at tt it returned a time 104 us before the start of the run for the VDDL loss.
   The short does not close before the fault in any case, so the bench now takes the first fall of
   SHORT_OPEN with no delay.

Channel bench past its time-out
   With the AMP-0 trigger, a second calibration that met the sag, the capped code-1 pulse and the
   phase-1 sag after its two periods, the channel bench ran 3.6 ms and had not finished after 45 minutes
   at any corner in a configuration run, after 42 CPU-minutes each. The channel bench was cut to 2.7 ms,
   with its start-up calibration meeting the sag, and the other cases moved to the forced bench, which
   loads a stored code through reset and runs 0.3 ms. Once the DACs had been made cheaper to simulate
   (below), the calibration that meets the sag went back into the channel bench, inside its first
   period, which keeps the bench at 2.6 ms.

Patch of the planted stack fault
   The planted fault's patch carried the upper stack device's old width as context, and after the device
   was widened to 56 um the patch no longer applied, so the fault check failed in a configuration run.
   The patch was made again from the present bridge.

Series-resistor charge at a coarse time step
   With trtol at 7 the time step after each phase edge grew past the 20 ns in which EA's pad charges
   through the electrode's 20 kohm, and the charge integrated from the series resistor missed 15 nF times
   the double layer's change by up to 0.15 pC (codes bench, tt; 0.14 pC in the channel bench at tt).
   The channel-level benches run at trtol 2, which keeps it within 0.09 pC.

CI over its CPU budget
   A run of the channel's configuration took 223 CPU-minutes on its own (`signoff run`, 8 cores), against
   150 for the whole of CI. Most of each time point went into evaluating devices: the source DAC's 127
   units and the trim DAC's 30 were each a pair of kit instances, and every instance expands the kit's
   subcircuit with its own parameters (53 s of netlist expansion before a channel run started). Each
   group of equal units is now one instance with `m` and `mult`, which scales the kit's mismatch to the
   group's area, and the logic's output buffers are the kit's buf_1. A phase2 run alone at tt went from
   65 s to 14 s of CPU, and a channel run, with a second calibration added, from about 31 to 17
   CPU-minutes (configuration runs of commits 9542091 and f1ae018). The whole of CI now takes 107.5 to
   140.5 CPU-minutes (configuration runs of commits f1ae018, b6e5199, 8b83821 and 4783aeb).

Bypass of unchanged devices
   ngspice's `bypass` option cut the codes bench from 115 s to 71 s at tt, but it moved the full-scale
   pulse after code 1 from -0.84 to -1.43 pC, the sample pedestal from 170 to 112 uV and the
   series-resistor check to 0.14 pC, past its 0.1 pC row. It is not used.

A CAL during a pulse
   The logic bench found that a CAL raised while a pulse ran was lost: the pulse's branch of the
   sequencer never took the request into its pending flag, so no calibration followed the pulse, although
   the same request at idle or together with a trigger was kept. The pulse now keeps it, and the
   calibration starts once the pulse is over (logic bench, case cal_in_pulse).

Wrong phase-2 operating point in the model's node run
   The model's node run first let SNK float in its phase-2 operating point, solved at a gmin of 1e-15 so
   that HOLD's leakage could be read in the same run. At ss, and at tt with the planted break-delay fault,
   the solver returned SNK at 0.18 to 0.34 V with LOWER near 1.2 V and the stack off, a state that a
   pulse never reaches, and the phase-2 current came out 30 uA low. A nodeset on SNK helped at tt and not
   at ss, and holding SNK at the level that the stack reached in the gap of the phase-1 block run did not
   help either while gmin stayed at 1e-15. At the default gmin the same run gave the stack's own state.
   The leakage now has a deck of its own (the held core alone, at 1e-15), and the node run stays at the
   default gmin. It still holds SNK at its gap level and adds the current that SNK's source supplies to
   what EA gives; whether SNK left free would now solve right at every corner was not tried.

Sampled noise read at HOLD
   The first charge-noise estimate integrated the noise of HOLD itself, about 500 uV, most of it OTA and
   zero-resistor noise above the loop's crossover, which the hold capacitor's plate behind the zero
   resistor does not see. The sample freezes the plate's charge, so the estimate reads the plate (about
   120 uV at every corner), which is four times less.

Flow under a parallel make
   The flow passed when run alone and failed inside `make check`: the stock flow's Makefile inherited the
   job server of `make -j3` through signoff and the script, and its steps then raced (no rule for
   2_1_floorplan.sdc). The script now clears MAKEFLAGS before it calls the flow.

Held force as a latch
   The first held force was a cross-coupled latch, FORCE_B = NOT(FAULT OR (FORCE AND (REQUEST OR
   SINK_ON))). In the supply bench at tt it went to the forced state in a quiet acquire with FAULT at
   0 V throughout, between two time points 2.4 us apart, and once sat at 1.84 V for 12 us; the same deck
   gave -0.9 or +25.7 pC on the pulse after a sag depending on lines written after the transient. Newton
   at a long step had put the bistable loop in its other state. The force is now held on a 0.1 pF
   capacitor that a fault charges and that only idle requests with no fault discharge, which has one
   solution at every step.

Node name of the held force
   The hold's series node was first named H1, which is also a node of the monitor's hysteresis stack, so
   that stack's current charged the hold capacitor to 3.7 V within 15 us of every pulse's start and the
   channel was forced on a normal pulse (supply, case 10, tt: FORCED_L at 1.86 V). The node is now CLEAR.

Window of the held-force figure
   The figure's window first opened where each control fell below a tenth of VDDA, so its first point
   was the threshold itself (0.506 V, 0.101 of VDDA at tt) and a clean run would have failed the row.
   The window opens at 2 % of VDDA and the limit stays at a tenth.

Monitor release after VREF
   In case 17 of the supply bench VREF reached 1.6 V at 120 us and the monitor let go only at about
   133 us at tt, because its nA currents charge long-channel gates, so the second pulse, asked for at
   130 us, was forced too. While forced the logic drops a trigger and sets MISSED, so the bench now asks
   for the second pulse 45 cycles after the first, 78 us after VREF has risen.

Time-out in mismatch
   With mirror units of w = 1 um, l = 8 um the time-out ran from 82.1 to 103.1 us in 20 mismatch
   samples at ff (supply, case with the clock stopped in phase 1), below the 84 us row. Units of
   w = 2 um, l = 16 um, four times the area at the same W/L, gave 87.2 to 96.6 us, and a 1.5 pF timing
   capacitor in place of 1.45 pF 93.1 to 104.2 us (timer, ff). The samples run in the timer bench, which
   holds the bias, the time-out, the monitor and the request shifter alone, at about 1 CPU-second each
   against 19 in the supply bench.

Seed of the model's mismatch copies
   A second `.option seed` after the run's header is ignored (ngspice warns and keeps the first), so the
   model's copies with seeds 2 and 3 came out the same. Each copy now writes its own header with the seed
   replaced and the kit's mismatch switched on.

Ramp read from the make's end
   The model's first ramp term took SRC's slope from 1 us after the make to the sample edge, which
   includes the loop's settling: 4.12 V/ms with 1 pF pads and 3.81 V/ms with 2 pF, against 4.26 V/ms at
   the sample edge. The term takes EA's ramp over the 10 us before the sample edge.

Nodesets for the model's copies
   Nodesets from the nominal operating point cut a copy's operating point from about 780 Newton
   iterations to 13, but KLU refused a nodeset on a node driven by a source alone, and with the blocks'
   inner nodes only HOLD stopped about 1 mV off and was still moving at the make. Each copy solves its
   own operating point.

Step limit of the model's phase-1 run
   A 0.5 us step limit gave about 10 % fewer Newton iterations but more rejected points, and moved the
   pedestal by 1.3 %. The run keeps 0.2 us.

Comparator copies of the model
   Twenty comparator copies took 58 CPU-seconds, and a strobe of 0.2 us in place of 1 us saved nothing
   while it moved offsets by up to 1 mV. The model keeps ten comparator copies, drawn apart from the
   other groups.

Sag in the middle of the window
   With the calibration's sag at 870 us, in the middle of the first magnitude step's integrate window, a
   copy without the restart drained C_int to 0 V and starved the sink, and C_int recovered to 2.97 V by
   the time the integrate switch opened, so the trial was dropped and integrate_sag_trim still passed.
   The sag now ends 1.4 us before the integrate switch opens, where C_int is still at 0.3 to 0.6 V.

Logic activity read from the top-level nets
   OpenSTA's read_vcd annotated only the 56 ports when the VCD held the netlist's top-level nets alone,
   and the power report then took default activity elsewhere (1.68 uW). The dump goes one level into the
   cells, all 1319 pins are annotated (1.34 uW), and the flow script fails on any pin left unannotated.

Power script failures not seen by make
   The stock flow's run target pipes through tee, so a failing power script does not stop make. The
   figures are taken only from a report that holds the annotation summary and exactly one Total line.

Hold-loop margin at the crossings
   At full scale the loop lost its phase to the pole of the 117 kohm zero resistor with HOLD's own
   capacitance, and at code 1 it needs the zero well below crossover, so no OTA current served both
   (IOTA at 0.3 uA: 50.7 degrees at full scale at ss_5v50_0c, 43.1 at code 1 at ff_4v50_70c). The
   resistor is now 76 kohm, the hold capacitor 7.6 pF and IOTA 1 uA, for 53.4 degrees or more at every
   crossing (loop, make corners).

Droop bench after the stack's split
   The core's own configuration has no bridge cell, so once the phase-2 stack had a file of its own the
   droop runs stopped on an unknown subckt bucbal_stack. The droop bench includes the stack's file with
   the bridge's.

Maximum from a crossing
   The held-force figure first took `meas max ... from=` the time each control fell below 2 % of VDDA,
   and ngspice counts the point before that time as well, which lay on the falling edge: the forced
   bench read 0.147 and 0.154 of VDDA at ss and ff on a clean run and failed its row (configuration run
   of commit f5cb1ed). The figure now takes the largest of the points strictly after the fall (0.016 and
   0.009 at ss and ff, forced).

Pad doubling read from the series current
   At the default time step the pads charge through the 20 kohm series resistor within a few time points
   at each phase edge, so the current summed over those points moved the model bench's transistor pulse
   by +0.276 pC with 2 pF pads against +0.165 pC on the double layer, and the model's make loss, summed
   the same way from the phase-1 block run, carried part of that error. The make loss and the transistor
   pulse take the electrode's charge from the double layer (15 nF times its change plus the Faradaic
   charge). A transistor pulse with a 2 ns step limit and 0.02 ns steps over the sample edge moved by
   +0.160 pC on the double layer and +0.154 pC on the series current.

VDDL monitor spread in mismatch
   In 40 mismatch samples at each corner the rising threshold spread by 38 to 39 mV sigma, its mean stood
   only 1.9 to 2.3 sigma under 1.62 V, and two samples at each corner released above 1.6 V, the highest at
   1.639 V at ss (monitor, 40 samples, commit 56343ba). A sample that releases above 1.62 V keeps its
   channel forced at the bottom of the VDDL range. LEVEL takes the ratio of its mirror to REF's with a gain
   of about 0.3 V, and both were single units of w = 1, l = 8 at gm/ID 15, 6 mV apart in sigma. The
   hysteresis came from four more such units, and the comparator's 1 by 1 um pair and 0.42 by 2 um loads
   added about 20 mV. REF's diode and LEVEL's mirror are now stacks of four w = 1, l = 20 units at gm/ID 6,
   the hysteresis is four more units in the level stack, and the pair and loads are 4 by 4 and 1 by 8 um.

Slow monitor after the first resizing
   A first variant, never committed, with 1 by 16 um loads and a tail of REF's 20 nA spread by 6 mV, but
   the force came 0.84 us after a 1 us sag to 1.3 V began (supply, ss, run outside CI), because MIRROR held about 130 fF and XMNL went on sinking after
   the pair had switched. Shorter loads and a tail stack five times as wide (about 65 nA) gave 0.21 to
   0.25 us (supply, ss and ff, commit dd35e2a, outside CI), but the configuration run of commit dd35e2a then failed startup_calibrated
   at ff and fault_clear_before_sag and integrate_sag_fault_clear at ss. The wide stack and a four-unit
   second-stage load put about 670 um2 of gate on REF, so after power-up the monitor let go 35 to 53 us
   into a run whose VDDA ramps from 1 to 11 us, against 13 to 16 us before (monitor, bias and time-out,
   tt, ss and ff), and the start-up calibration met the force and set FAULT. The tail and the second-stage
   load are now one w = 1, l = 20 unit each (about 85 nA for the tail), which lets go at 9.0 to 12.1 us,
   and the channel bench meets every row at ss and ff (commit 97b00d5). With that tail an uncommitted
   default pull-up of 10 nA let the force go at a VREF of 1.07 to 1.21 V, below the earlier monitor's 1.15 to 1.29 V, so
   it is two timer units (about 20 nA), for 1.16 to 1.28 V (VREF ramped over 1 ms, VDDL at the corner's
   value, 4.5 and 5.5 V, tt, ss and ff, runs outside CI).

Monitor bench cost and reach
   The shifter's input went on toggling after its supply had fallen below its floor, and those cycles took
   about 3 of the 8 CPU-seconds of a sample (ngspice alone, one ss sample, outside CI). The toggling now
   stops with the ramp, and the ramp is shorter (1.3 V to 0.8 V), so a run takes 3.7 to 5.7 CPU-seconds
   through signoff (monitor bench, 126 runs, commits dd35e2a and 97b00d5) against 9.6 (commit 56343ba).
   A copy with the hysteresis switch moved down the level stack released below the sweep's 1.2 V bottom,
   so its run gave no falling threshold; the monitor's VDDL now falls to 0.9 V.

Reset released on a slow VDDA ramp
   The documents said that a calibration runs after reset and that the channel powers up forced, but not
   when RST_N may be released. A power-on reset usually releases on the logic supply while VDDA can still
   be rising, and the force does not cover the whole of a slow VDDA ramp, so the start-up calibration then
   runs on a rising VDDA: it finds a wrong trim, and the pulses after it stay unbalanced until the next
   CAL. The circuit is unchanged. The datasheet (Pins, Safety) and the README (Operation) state that RST_N
   is released, and CAL issued, only once VDDA is within 4.5 to 5.5 V.
