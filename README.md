# Bucbal

Bucbal is one charge-balanced biphasic stimulation channel for a 16-channel cochlear-implant stimulator on
SKY130. It drives up to 63.5 uA (7 bits, 0.5 uA LSB) through an electrode pair with no blocking capacitor.
A cascoded PMOS source DAC sets the first phase. The NMOS sink that carried the first phase samples it with a
folded-cascode holding OTA, holds its gate on a 7.6 pF MIM capacitor and alone draws the second phase through
a two-device phase-2 stack that keeps it where it was sampled, so the two phases match without relying on
device matching. A start-up calibration measures what charge injection and droop still leave, with the
electrode disconnected, and trims it with a sign-and-magnitude DAC of about 44 nA steps in the second
phase. A VDDL monitor and a phase time-out force a safe state that the logic also sees.

```
 IREF IBIAS VREF                       VDDA
   |    |    |                           |
 [bias]-+----+--------------.     [source DAC 7b]--SRC--+--source_to_a-------EA---.
   |                        |                           |                          |
 [VDDL monitor]--.          |                     source_to_sink               electrode
 [phase time-out]+ FORCE    |                           |                    20k + (15n || 10M)
   |   [hold OTA]<--sense---+-----------SNK-------------+--b_to_sink-------EB   1 pF pads
   |      |    ^ VREF       |            |              +--[phase-2 stack]--a_to_sink--EA
   |   sample switch        |     [sink + cascode]      +--replica load        supply_to_b--VDDA
   |      |                 |            |              +--[trim DAC +-15]     short: EA, EB to VREF
   |   HOLD--Rz--C_hold-----'         R_deg             +--[integrator C_int]--[comparator]--.
   |                                   VSS                                                    |
 [level shifters] <=========== [logic: synchroniser, sequencer, SAR, trim register] <=========+
                    FORCED ===>   CLK RST_N TRIG AMP CAL TRIM_LOAD TRIM   ===> FAULT
```

## Results

These figures come from the configuration run of commit 97b00d5, `bash .ci/run` on a clean clone with an
empty HOME and a copy of shared/ beside it. tt is tt_5v00_27c, ss is ss_4v50_0c and ff is ff_5v50_70c.
The core (hold OTA, sample switch, hold capacitor, sink) is simulated from its extracted layout in every
bench that holds it; the other blocks are schematics with estimated wire loads, which signoff prints as
met on the schematic. Every row is met, the channel's configuration ends in `SIGNOFF PASS` with its three
planted faults caught, and so does the core's own configuration. The rows the specification does not name
are the project's own, from the design reviews.

| row (bench) | limit | tt | ss | ff |
|---|---|---|---|---|
| unbalanced charge per full-scale pulse after calibration, two pulses (channel) | within 10 pC | -0.476 to -0.46 pC | -0.519 to -0.517 pC | -0.702 to -0.685 pC |
| untrimmed charge, trim 0 (residual) | reported | -0.749 pC | -0.807 pC | -0.807 pC |
| mean electrode current, second period (channel) | within 5 nA | 0.475 nA | 0.479 nA | 0.469 nA |
| first-phase charge, full scale (channel) | 2.032 nC within 2 % (tt), 5 % | 2.05 nC | 2.04 nC | 2.05 nC |
| power less stimulation current over a 1 ms period from the acquire (channel) | at most 80 uW at tt | 36.7 uW | - | - |
| untrimmed residual in the trim range, 20 samples at ss (residual) | at most 80 % | - | 2.5 to 5.66 % | - |
| largest trim step, 20 mismatch samples (trim) | at most 2 pC | 1.43 to 1.7 pC | - | - |
| sink at HOLD's 16 us value with SNK at VREF, less the source at the code driving a phase 1 into VREF, codes 1 and 127 (settling) | within 64 nA | -5.77 to -0.117 nA | -5.97 to -0.12 nA | -5.61 to -0.116 nA |
| SNK less VREF 16 us into phase 1, codes 1 and 127 (settling) | within 20 mV | -0.301 to -0.185 mV | -0.135 to -0.053 mV | -1.08 to -0.73 mV |
| hold droop at 70 C (droop) | within 0.5 mV | 0.0183 mV | 0.0161 mV | 0.0227 mV |
| hold-loop phase margin, codes 1 and 127, both paths (loop) | at least 45 degrees | 61.9 to 65.0 degrees | 59.6 to 69.7 degrees | 53.6 to 67.7 degrees |
| SNK less VREF at the loop's operating point (loop) | within 20 mV | -0.301 to -0.184 mV | -0.135 to -0.0511 mV | -1.08 to -0.729 mV |
| source current against the code's nominal current (loop) | within 5 % | 0.779 to 0.9 % | 0.64 to 0.756 % | 0.918 to 1.05 % |
| stack-bias phase margin, codes 1, 64 and 127, idle and conducting (stack_loop) | at least 45 degrees | 88.3 to 89.7 degrees | 88.2 to 89.7 degrees | 88.4 to 89.6 degrees |
| stack bias 200 us after 1 us and 1 ms VDDA ramps, HOLD at 0 V and full scale: FOLLOW less VREF (stack_startup) | within 20 mV | 2.24 to 3.88 mV | 0.627 to 2.06 mV | 4.51 to 6.51 mV |
| the same: LOWER less its working level (stack_startup) | within 20 mV | -0.016 to -0.0042 mV | -0.0157 to -0.00613 mV | -0.0319 to -0.0105 mV |
| series-resistor charge against the double layer (channel) | within 0.1 pC | -0.017 to -0.0165 pC | -0.0122 to -0.0114 pC | -0.0198 to -0.0185 pC |
| C_int step at the calibration window edges (channel) | within 10 mV | 5.7 mV | 4.21 mV | 5.63 mV |
| C_int change over an integrate step with source, sink and trim off (window) | within 35 mV | 1.99 mV | 2.12 mV | 2.32 mV |
| CAL_DONE once the start-up calibration is over (channel) | 1 | 1 | 1 | 1 |
| calibration step whose integrate window holds the sag (channel) | 1 to 4 | 1 | 1 | 1 |
| trim after a calibration that met a sag at the end of its first magnitude step's integrate window, less the start-up trim (channel) | 0 | 0 | 0 | 0 |
| CAL_DONE where that calibration would have ended undisturbed (channel) | 0 | 0 | 0 | 0 |
| CAL_DONE once it has run again (channel) | 1 | 1 | 1 | 1 |
| FAULT before the sag (channel) | 0 | 0 | 0 | 0 |
| FAULT after the sag (channel) | 1 | 1 | 1 | 1 |
| pulses from a trigger at AMP 0 and one at code 1 (forced) | 1 | 1 | 1 | 1 |
| code 1 with a stored -15, capped at -6, less its nominal share (forced) | within 10 pC | 0.105 pC | 0.0307 pC | 0.255 pC |
| FAULT before the phase-1 sag (forced) | 0 | 0 | 0 | 0 |
| short closed after a 1 us sag to 1.3 V in phase 1 (forced) | at most 5 us | 0.211 us | 0.211 us | 0.215 us |
| phase 2 after that sag (forced) | 0 | 0 | 0 | 0 |
| bridge switches and short after that sag, largest as a share of VDDA, to the end of the run (forced) | at most 0.1 | 0.00582 | 0.0082 | 0.00875 |
| FAULT after that sag (forced) | 1 | 1 | 1 | 1 |
| code 1 after full scale (codes) | within 10 pC | 0.167 pC | 0.107 pC | 0.0811 pC |
| full scale right after code 1 (codes) | within 10 pC | -0.711 pC | -0.763 pC | -0.77 pC |
| code 2 (codes) | within 10 pC | 0.101 pC | 0.127 pC | 0.0618 pC |
| code 64 (codes) | within 10 pC | -0.275 pC | -0.285 pC | -0.424 pC |
| code 1, remove 6, less its nominal share (codes) | within 10 pC | 0.17 pC | 0.189 pC | 0.304 pC |
| code 10, remove 8, less its nominal share (codes) | within 10 pC | 0.0859 pC | -0.0219 pC | 0.297 pC |
| code 1, add 15, less its nominal share (codes) | within 10 pC | 0.026 pC | 0.286 pC | -0.566 pC |
| current out of EA in phase 2 less the sampled current, codes 1, 64, 127, VDDA 5.5 V (phase2) | within 50 nA | -2.01 to 8.2 nA | -1.57 to 8.65 nA | -1.85 to 8.55 nA |
| SNK's largest distance from VREF in gap and phase 2, VDDA 5.5 V (phase2) | at most 200 mV | 67.5 to 82.9 mV | 57.8 to 86.4 mV | 71.8 to 84.8 mV |
| largest voltage across a device of the phase-2 path, VDDA 5.5 V (phase2) | at most 2.5 V | 2.26 to 2.34 V | 2.42 to 2.49 V | 2.05 to 2.16 V |
| first pulse from a discharged hold (residual) | within 10 pC | -0.631 pC | -0.544 pC | -0.68 pC |
| first pulse from a discharged hold, 20 samples at ss (residual) | within 10 pC | - | -0.591 to -0.353 pC | - |
| comparator offset, 20 samples (comparator) | within 30 mV | -4.25 to 7.25 mV | - | - |
| trim full-scale add current after 1 us and 1 ms VDDA ramps (startup) | 600 to 900 nA | 662.8 nA | 655.4 nA | 680.1 nA |
| trim full-scale remove current after those ramps (startup) | 600 to 900 nA | 663.7 nA | 656.1 nA | 676.9 nA |
| VDDA rising with VDDL at 0: electrode current (supply) | within 10 nA | 0.128 nA | 0.0556 nA | 1.53 nA |
| VDDL lost in phase 1: short closed after (supply) | at most 5 us | 0.341 us | 0.261 us | 0.404 us |
| VDDL lost: electrode current once drained (supply) | within 10 nA | -0.546 nA | -0.584 nA | -0.548 nA |
| VDDL held at 1.0 or 1.1 V: short closed after (supply) | at most 5 us | 0.626 to 0.708 us | 0.485 to 0.555 us | 0.733 to 0.803 us |
| 1 us sag to 1.3 V in phase 1: short closed after (supply) | at most 5 us | 0.17 us | 0.179 us | 0.168 us |
| that sag: FORCED_L peak (supply) | at least 1.0 V | 1.3 V | 1.3 V | 1.3 V |
| normal pulse: FORCED_L peak (supply) | within 0.1 V | 7e-05 V | 6e-05 V | 6e-05 V |
| 1 us sag to 1.3 V in acquire, phase 1, at the sample edge, in the gap, in phase 2: bridge switches and short, largest as a share of VDDA, to the next pulse (supply) | at most 0.1 | 0.0003 to 0.0031 | 0.00024 to 0.0157 | 0.00029 to 0.011 |
| those sags: all four controls open after (supply) | at most 5 us | 0 to 0.173 us | 0 to 0.179 us | 0 to 0.172 us |
| the full-scale pulse after each sag, and after VREF has risen (supply) | within 10 pC | -0.694 to -0.534 pC | -0.704 to -0.43 pC | -1.03 to -0.767 pC |
| its first-phase charge (supply) | 1.930 to 2.134 nC | 2.05 nC | 2.04 nC | 2.05 nC |
| VREF absent, VDDA rising or a pulse asked for: bridge switches and short, largest as a share of VDDA (supply) | at most 0.1 | 1.7e-09 to 9.3e-07 | 1.3e-09 to 6.3e-07 | 9.9e-09 to 1.6e-06 |
| VREF and VDDL absent, VDDA up: least FORCE as a share of VDDA (supply) | at least 0.9 | 1 | 1 | 1 |
| VREF and VDDL absent, VDDA rising: electrode current (supply) | within 10 nA | 0.0184 nA | 0.0209 nA | 0.0237 nA |
| IBIAS absent, clock stopped in phase 1: electrode current (supply) | within 10 nA | -0.00014 nA | -0.00012 nA | 0.00049 nA |
| clock stopped in acquire, phase 1, gap, phase 2: short closed after (supply) | at most 150 us | 0 to 97.8 us | 0 to 116.5 us | 0 to 79.0 us |
| time-out after the short opens, clock stopped in phase 1 (supply) | 80 to 150 us | 115.8 us | 134.6 us | 97.0 us |
| the same, 20 mismatch samples at ff (timer) | 84 to 150 us | - | - | 90.9 to 106.2 us |
| normal pulse: FORCED_L peak, 20 mismatch samples at ff (timer) | within 0.1 V | - | - | 5.9e-08 to 8.5e-08 V |
| electrode current once drained, VDDL held low or clock stopped (supply) | within 10 nA | -3.68 to 1.48 nA | -4.65 to 2.38 nA | -3.12 to 0.883 nA |
| monitor falling threshold less the shifter's lowest VDDL, 4.5 and 5.5 V (monitor) | at least 0.03 V | 0.390 to 0.402 V | 0.313 to 0.324 V | 0.510 to 0.514 V |
| monitor rising threshold, 4.5 and 5.5 V (monitor) | at most 1.6 V | 1.516 to 1.520 V | 1.528 to 1.532 V | 1.503 to 1.507 V |
| monitor rising threshold, 40 mismatch samples (monitor) | at most 1.6 V | 1.507 to 1.543 V | 1.517 to 1.554 V | 1.497 to 1.532 V |
| monitor falling threshold less the same sample's shifter floor, 40 mismatch samples (monitor) | at least 0.03 V | 0.368 to 0.428 V | 0.300 to 0.349 V | 0.476 to 0.537 V |
| 1.62 V less the rising threshold, sigma over mean of the 40 samples (monitor) | at most 0.25 | 0.077 | 0.087 | 0.068 |
| that margin over the shifter floor, sigma over mean of the 40 samples (monitor) | at most 0.25 | 0.030 | 0.037 | 0.024 |
| model less transistors, full-scale pulse at trim -3 (model) | within 2 pC at tt | 0.0598 pC | - | - |
| the model's unbalanced charge after its calibration (model) | within 10 pC | -0.661 pC | -0.584 pC | -0.692 pC |
| the model's untrimmed charge in the trim range (model) | at most 80 % at tt | 3.05 % | - | - |
| charge noise per pulse, estimate from .noise (model) | at most 1 pC rms, stretch | 0.285 pC | 0.267 pC | 0.307 pC |
| model Monte Carlo yield, 1,000 samples at 4.5 V (model) | at least 99 %, stretch | 100.0 % | - | - |
| logic bench failures (logic) | 0 | 0 | - | - |
| unknown outputs in the reset test (reset) | 0 | 0 | - | - |
| routing violations (flow) | 0 | 0 | - | - |
| setup slack, slow and fast corners with 5 % derate (flow) | at least 0 ns | 15.2 ns | - | - |
| hold slack, slow and fast corners with 5 % derate (flow) | at least 0 ns | 0.121 ns | - | - |

The start-up calibration ends at trim 0 (remove sign) at every corner, since what it sees of the residual
is under one step, and the calibrated charge is the untrimmed one, about -0.5 to -0.7 pC. A second
calibration, called by CAL after the first pulse, meets a 1 us sag of VDDL to 1.3 V that ends 1.4 us before
the integrate switch of its first magnitude step opens, where C_int has been drained to about 0 V, so a
calibration that went on would keep the trial of 8. It is dropped, runs again and ends at the same trim
with FAULT set, and the second period runs on that trim. Power is averaged over one 1 ms period that opens
with the second pulse's acquire (BUSY's rise). The logic's own power over the same period is estimated by
the flow at 1.34 uW (1.44 uW over the start-up calibration): the routed netlist runs the start-up
calibration and full-scale pulses 1 ms apart in Icarus, and OpenROAD reads the switching back at
tt_025C_1v80 (flow, same run). The drawn core's configuration gives 0.016 to 0.023 mV of droop on the
extracted core at 70 C, clean DRC in KLayout and Magic, an LVS match in netgen, and catches its planted
layout fault. The channel configuration catches its planted stack fault through phase2_current, the
break-delay fault through model_untrimmed_range and the SAR fault through logic_bench. The datasheet is
doc/datasheet.rst.

![channel at typical](doc/channel_typical.png)

The start-up calibration and the first full-scale pulse at tt, drawn from the channel bench's waveforms
of the same run (`make channel` redraws it).

## Core layout

![bucbal_core](doc/core_layout.png)

The precision part of the channel (hold OTA, sample switch and its dummy, zero resistor, hold capacitor
and sink) is drawn as one leaf cell, `bucbal_core`, by `layout/bucbal_core.py`, a short gdstk script
that places every device by hand from the kit's layer numbers. `make layout` writes
`build/gds/bucbal_core.gds`, and `make layout_png` redraws the picture above through KLayout.

The transistors sit in six rows, three NMOS rows on the substrate and three PMOS rows in one n-well,
each with its own tap strip. Gates are wired down into a channel of met2 tracks below their row and
sources and drains up into one above it. Nets that leave a row climb met3 trunks at the sides: the
switch controls and the OTA's inner nets on the left, the supplies, the inputs and HOLD on the right.
The matched groups are:

| group | order, left to right |
|---|---|
| input pair (w = 4, l = 2 each half) | dummy, XP1, XP2, XP2, XP1, dummy |
| NMOS units (1/4) | dummy, XNB3, XNB, XN1, XN2, XN2, XN1, XN1, XN2, XN2, XN1, XN1, XN2, XNB, XNB3, dummy |
| PMOS units on PBIAS (2/4) | dummy, XPT, XPB1, XPD, XPT, XPB2, XPT, dummy |
| top mirror, sink mirror, cascodes | dummy, pair, dummy (XP5 and XP6, XPD and XPM of the sink, XN3 and XN4) |
| sample switch | XS and its dummy XD side by side |

A single diode unit cannot share the centroid of the three tail units, so the PBIAS group keeps
XPB1 and XPB2 about the centre and the tail within 0.7 of a unit pitch of XPD. Every dummy has its gate,
source and drain on its rail, so LVS drops it.

The 7.6 pF hold capacitor is one block of six 25 x 25 um MIM units, two rows of three, beside the sink,
their top plates joined in met4 and their common bottom plate grounded. The zero resistor (six straight
segments of 39 um in series, 76 kohm) and the degeneration resistor (one of 27 um) lie under that grounded
plate. HOLD runs on the lowest track of its channels between ground tracks and on a trunk between two
ground trunks, and no switch-control track passes under it. A grounded met1 line over the sample switch's
gate keeps the OTA output, which rails during hold, off HOLD.

Results of `signoff run -j 2 signoff/bucbal_core.toml` on the core with the 7.6 pF capacitor (tree of
commit 277361e); the droop figures of the configuration run are in the results table above:

| item | result |
|---|---|
| area | 190.2 x 70.6 um, 13,427 um2 |
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS, netgen | 51 devices match |
| extracted HOLD, to every other net | 42.8 fF |
| extracted SNK | 5.2 fF |
| hold droop at 70 C on the extracted core (droop), tt, ss, ff | 0.020, 0.019, 0.023 mV |
| planted fault (dummy switch gate on SAMPLE) | caught by LVS |

The channel configuration simulates this extracted core in every bench, and no bench carries an estimated
wire load on HOLD. SNK keeps its 60 fF because it also runs through the bridge, the integrator and the
trim DAC.

## Set-up on a fresh machine

`signoff` is a required tool: it is the project's tested sign-off command, and only a run whose last line
is `SIGNOFF PASS` is signed off. The other tools are ngspice 45 (with d_cosim and `ngspice vlnggen`),
Verilator, Icarus Verilog, Yosys with its built-in read_slang, the OpenROAD flow scripts under
`$FLOW_HOME`, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. Python packages are in
`requirements.txt`.

    make channel    # the whole channel at typical; writes doc/channel_typical.png
    make check      # the tests (charge measurement, charge terms, model, noise), and signoff run on the core and the channel, side by side

`.ci/run` installs what the project uses and calls `make check`. The channel's configuration also runs the
model bench, the logic bench, the reset test and the flow, and plants its three faults.

## Operation

A pulse starts on the first clock edge after the synchronised trigger, with the amplitude code latched
then. For 16 us the source feeds the sink directly (acquire), a replica load gives SNK the capacitance that
the electrode will give it, and the hold OTA servoes the sink's gate until SNK sits at VREF. Phase 1 then
hands the current over to the electrode (make before break) for 32 us, with the loop still closed. The
sample switch opens half a clock before phase 1 ends. In the one-cycle gap that follows, the sink draws
its current from VDDA through the phase-2 stack, and phase 2 then switches the stack's drain onto EA while
EB goes to VDDA, so the held sink draws the current back out of EA for 32 us, with the trim current added
or removed. In cycle 21 EB is tied to VREF while EA is still open, so the charge on EA's pad drains back
through the electrode, and from cycle 22 the short ties both contacts to VREF until the next pulse.

| clock cycles (4 us) | state |
|---|---|
| 0 to 3 | acquire: source into the sink through SOURCE_TO_SINK, replica load on, short closed |
| 3.5 | short opens |
| 4 to 11 | phase 1: SOURCE_TO_A and B_TO_SINK, sample closed |
| 11.5 | sample opens |
| 12 | gap: source off, stack drain to VDDA (DUMP), trim on |
| 13 to 20 | phase 2: SUPPLY_TO_B, stack drain to EA (A_TO_SINK), trim on |
| 21 | gap: bridge open, sink and trim off, EB to VREF through the second EB short |
| 22 on | short closed, OTA off |

The phase-2 stack is two NMOS devices between the stack's drain and SNK. The lower device's gate comes from
a bias unit that carries the current of a 1/64 replica of the sink on HOLD, with a small amplifier holding
the unit's source at VREF, so the gate is ready before the gap at every code and SNK stays 35 to 85 mV
above VREF in the gap and in phase 2. The upper device's gate sits 0.7 to 0.95 V below VDDA, so neither
device has more than about 2.5 V across it (2.49 V at ss and 5.5 V). Without the stack SNK followed EA up towards VDDA, where the
sink's cascode drew impact-ionisation current from its drain and the trim's remove half lost its headroom.

The stack, its upper-gate bias and the lower-gate bias loop form a block of their own
(`circuit/bucbal_stack.spice`) inside the bridge. The loop amplifier's input is a port of the block (SENSE)
that the bridge ties to FOLLOW, so the stack_loop bench can open the loop there and take its gain by
Middlebrook's double injection. The loop keeps 88 to 90 degrees at 138 to 162 kHz at every code and
corner, idle and conducting, and settles within 7 mV of VREF 200 us after VDDA ramps up in 1 us or 1 ms
from a hold at 0 V or at full scale (stack_loop and stack_startup, config).

Calibration runs after reset and on a CAL pulse, always at code 127. Release RST_N, or issue CAL, only once
VDDA is within 4.5 to 5.5 V, because a calibration on a rising VDDA finds a wrong trim. The electrode stays
shorted and disconnected. Each of five steps samples the source into the sink for 8 cycles, holds, runs
source and held sink together with the trial trim for 8 cycles while the integrator's reset switch holds
SNK and C_int at VREF, then opens the reset switch and integrates the net current on 20 pF for 8 cycles.
The comparator then reads whether C_int rose above VREF. The first step decides the sign with the trim off
and four steps find the magnitude. For a positive sign a trial is kept when C_int still rose; for a
negative sign it is kept when C_int still fell. The trim is applied unscaled at every code, except that at
code 1 a remove magnitude above 6 is applied as 6, so that the stack still carries at least 0.2 uA.
TRIM_LOAD writes the trim register directly and TRIM_OUT reads it back (TRIM_OUT[3:0] shows the capped
magnitude while such a code-1 pulse runs). A TRIM_LOAD held through the release of reset loads a stored
code in place of the start-up calibration, and CAL_DONE then stays low until a calibration has run.

When the analog side forces its safe state, the force reaches the logic as FORCED. It is caught
asynchronously, so a force shorter than a clock period is seen, and synchronised. A pulse then ends at
once in the short state, a calibration is dropped and starts again once the force has gone, a trigger is
dropped and flagged on MISSED, and FAULT is set until the next CAL or reset.

### Supply and clock faults

Every logic output reaches VDDA through a cross-coupled level shifter, and the safety shifters (source
enables, OTA, sample, the bridge switches, the short, dump and replica) have a force input that opens the
bridge, closes the short and turns the source, OTA and sample off. Two circuits on VDDA drive that force.

The VDDL monitor forces the channel while VDDL is too low for the shifters. A PMOS pair compares VDDL with
a level made from VREF: the current that a stack of 26 long NMOS units carries with VREF on its gates is
mirrored into a diode-connected stack of 15 such units. Since both stacks are alike, the level moves little
with process and temperature. It does move by about 0.3 V for each unit of ratio between the two mirror
currents (1 % more current into LEVEL moved it 3.1 mV, an operating point at tt outside CI), so REF's
diode and LEVEL's mirror are stacks of four long PMOS units (80 um2 each, estimated from the kit's
mismatch and the gm/ID tables to match to about 1.2 %), and the pair and its loads are 4 by 4 and 1 by 8 um. While forced, four more units at the
foot of the level stack raise the level for the hysteresis. The monitor forces below 1.41 to 1.45 V and
releases above 1.50 to 1.53 V at 4.5 and 5.5 V, while a shifter still switches down to 0.90 V at ff and
1.14 V at ss and 5.5 V (monitor bench, config). In 40 mismatch samples at each corner the rising threshold
spreads by 7.7 to 8.0 mV sigma and reaches at most 1.554 V, so its mean stands at least 11 sigma under
1.62 V, and the falling threshold stays 0.300 V or more above the same sample's shifter floor, at least
27 sigma (monitor, config).

Every current of that comparator comes from VREF, so without VREF it would float. About 20 nA from the
timer's bias (IBIAS) pull the comparator's output up, and the monitor forces until VREF's current beats
them, which it does once VREF passes 1.16 to 1.28 V (monitor with the bias and time-out, VREF ramped over 1
ms with VDDL at the corner's value, tt, ss and ff, a run outside CI on the tree of commit 97b00d5). After
power-up it lets go 9.0 to 12.1 us into a run whose VDDA ramps up from 1 us to 11 us (same blocks and
corners). Without IBIAS the time-out below has no current and would never fire, so a node that about 10 nA
from VREF's current pull up and about 40 nA from the timer's bias pull down forces the channel when IBIAS
is missing. With both missing nothing in the monitor carries current, and neither do the source, sink and
OTA biases.

The force is held once raised. The logic sees a force two or three cycles late and would close the bridge
again behind a sag of a microsecond, so the force is kept on a 0.1 pF capacitor that a fault charges and
that is discharged only once the fault has gone and both the logic's short request and SINK_ON are low,
each read through a shifter of its own that is never forced. SINK_ON covers acquire, before the short
opens. Between the two the capacitor floats, and the off-state leakage of its charging PMOS pulls it
towards the force. A cross-coupled latch in its place was flipped by the simulator at long time steps
with no fault present (design failures, held force as a latch).

The phase time-out stops a pulse that the logic never ends, as when the clock stops in phase 1. It watches
the logic's short request through its own unforced shifter, because forcing closes the short and would
clear the time-out at once. While the short is requested open, about 20 nA mirrored from the bias block's
ITIMER output, through PMOS units of w = 2 um and l = 16 um for matching, charges 1.5 pF, and once that
passes VREF the time-out forces the channel through the monitor. A normal pulse keeps the short open for
74 us, and the time-out fires 97 to 135 us after the short opens (supply bench, ff and ss, config) and 90.9 to
106.2 us in 20 mismatch samples at ff (timer bench, config).

The combined force is shifted down to VDDL as FORCED_L for the logic.

## Charge terms

Calibration sees the source against the held sink with the electrode disconnected, so it cannot see
charge that moves only when the electrode is in the bridge. `make terms` (outside CI) runs two full-scale
pulses at trim 0 through the block-level fixture at each corner, measures each term from the run (node
charges from a swept current into the floating node after the pulse, the make loss from the electrode
and SRC charge, the pedestal and drift from HOLD times the sink's gm_eff found from a code-126 pulse), and
sets their sum against the net charge of the same pulse. The figures below come from those runs, made
before the replica load went to 1.3 pF, the upper stack device to 56 um and ITRIM to its two-by-two
mirror; values are pC per full-scale pulse.

| term | tt | ss | ff |
|---|---|---|---|
| EA pad, with the cycle-21 return | -0.007 | -0.006 | -0.009 |
| EA pad as it was, without the return | -2.21 | -1.70 | -2.73 |
| phase-1 make: source charge into SNK while SOURCE_TO_SINK opens | -0.634 | -0.714 | -0.641 |
| SRC node over phase 1 (C_SRC 134, 138, 130 fF) | -0.198 | -0.209 | -0.191 |
| SNK node over phase 2 | 0.000 | 0.000 | 0.000 |
| stack drain onto EA at phase 2 (C_DRAIN 26 to 28 fF) | +0.038 | +0.042 | +0.038 |
| source current in phase 1 against the sampled current | +0.286 | +0.271 | +0.306 |
| sample pedestal (HOLD +0.164, +0.144, +0.186 mV) | -0.389 | -0.313 | -0.479 |
| HOLD drift to the end of phase 2 | +0.006 | +0.021 | -0.011 |
| phase-1 against phase-2 switch time | +0.001 | +0.005 | 0.000 |
| sum | -0.896 | -0.903 | -0.987 |
| net charge of the same pulse | -0.947 | -0.951 | -1.070 |
| not explained | -0.051 | -0.047 | -0.083 |

The largest term was EA's pad charge, which left through the short when both contacts were tied to VREF on
one edge. The second EB short, closed while the sink is off, now returns it through the electrode in
cycle 21. The largest term left is the make loss, the source current that flows into SNK for the 8 to 13 ns
that SOURCE_TO_SINK stays closed after the phase-1 make; a shorter break delay would cut it. The pedestal is
the only large term the calibration sees, and what is left unseen is under one trim step, so the
calibration ends at trim 0 and the calibrated charge is the untrimmed one, about -1 pC.

## Charge model

`bucbal/model.py` computes the net charge of a full-scale pulse as the sum of the charge table's terms,
each a short function with its equation in its docstring. The model bench (`python3 -m bucbal.model`,
run by signoff at every corner) simulates the blocks it needs through the run's own models and netlists,
so the core is the extracted one, and takes every parameter from those runs:

| block run (bench/model/) | what it gives |
|---|---|
| phase1: acquire, phase 1, the gap and a 3 us phase 2 of a full-scale pulse on the block fixture, trim off, every control through the channel's level shifters | sampled current, HOLD and its pedestal, SNK at the sample edge and in the gap, EA in phase 2, SRC's levels and ramp, EA's ramp at the sample edge, the charge lost into SNK at the make, the switch times of SOURCE_TO_A and A_TO_SINK |
| nodes: operating points and small-signal runs with HOLD, SNK, SRC, EA and INT driven, HOLD at 1 kHz and the others at 100 kHz | gm_eff, the sink at VREF and at its sampling level, the source's output conductance, C_SRC, C_HOLD, C_EA, C_DRAIN, C_int, the phase-2 current out of EA, the stack's drain in the gap and in phase 2, the trim current of all 31 codes in phase 2 |
| leak: the held core at gmin 1e-15 | leakage of HOLD |
| the comparator bench | comparator offset |

The terms are the sample pedestal (-gm_eff dV T), droop from the leakage, the sink at its sampling level
against VREF (the OTA's finite gain), the phase-2 path against the sink at VREF (output conductance and
the stack's drain current), the make loss, SRC's node charge, the source's drift as SRC ramps, the
charging of SRC and EA's pad under the ramp, the stack's drain node, and the edge skew. The sink samples
the current that flows through the electrode, and in phase 1 that is the source's current less what
charges SRC and EA (with its pad) as they ramp with the double layer, about 6 nA at full scale. Phase 2
returns that much less for 32 us, which the ramp term counts as (C_SRC + C_EA) dV/dt T, with EA's ramp
over the 10 us before the sample edge. EA's pad also charges and discharges through the electrode at
every phase edge, but EA starts and ends the pulse at VREF, so the edges leave nothing in the net charge.
C_HOLD is read at 1 kHz, well below the corner of the zero resistor with the hold capacitor. The model of
the calibration takes the pedestal and droop that the integrate window sees, turns the comparator's offset
into charge on C_int (C_int V_off), and runs the SAR of the logic on it; the trim it finds is applied with
the trim DAC's own current at that code, which gives the quantisation. kT/C on the hold capacitor is
printed beside them.

The model's terms, in pC per full-scale pulse at trim 0 (model bench, configuration run of commit
97b00d5):

| term | tt | ss | ff |
|---|---|---|---|
| sample pedestal | -0.224 | -0.178 | -0.280 |
| droop from leakage | 0.000 | 0.000 | 0.001 |
| sink at its sampling level against VREF | -0.010 | -0.010 | -0.003 |
| phase-2 path against the sink at VREF | -0.018 | -0.019 | -0.025 |
| make loss | -0.359 | -0.362 | -0.326 |
| SRC node over phase 1 | -0.506 | -0.544 | -0.501 |
| source drift in phase 1 | +0.042 | +0.063 | +0.031 |
| SRC and EA pad charging under the ramp | +0.194 | +0.197 | +0.195 |
| stack drain onto EA | +0.120 | +0.146 | +0.127 |
| edge skew | +0.100 | +0.123 | +0.090 |
| untrimmed, sum of the terms | -0.661 | -0.584 | -0.692 |

The pedestal is smaller than on the 5 pF core (-0.391 pC at tt) because the same injected charge lands
on 7.6 pF. The bench then runs one full-scale pulse on transistors with the trim register at -3, from
the block fixture's acquire state, and prints the model less the transistors: +0.060 pC at typical
(3.585 pC against 3.525 pC), against the specification's 2 pC. The transistors' charge is the double
layer's (15 nF times its change, plus the Faradaic charge). At the default time step the pads charge
through the series resistor within a few time points at each phase edge, and the current summed over
those points reads 3.485 pC; the model's make loss takes the electrode's charge over the make's first
microsecond from the double layer for the same reason. With each contact's pad doubled to 2 pF (`make
pad_doubling`, commit 2b28849) the transistors move by +0.165 pC to 3.690 pC and the model by +0.164 pC
to 3.749 pC. Most of the move is the ramp term (+0.137 pC), and the make loss falls by 0.032 pC. A
transistor pulse with a 2 ns step limit and 0.02 ns steps over the sample edge gives 3.591 and 3.751 pC
from the double layer, a move of +0.160 pC. The skew and stack-drain terms read 0.10 and 0.08 pC above
what `make terms` measured on a pulse of an earlier design.

The planted fault `tests/cases/faults/break_delay_capacitor.patch` draws the source-to-sink switch's break-delay
capacitor 70 by 70 um instead of 7 by 7 um. The switch then stays closed for about 1 us after the
phase-1 make, the model's untrimmed charge goes to 188.7 % of the trim range, and the model row
model_untrimmed_range fails (fault check of the configuration run of commit 20c81b2). In a model run at
tt on a copy with the patch, made while the model was being built (before commit ea86262), the make term
went to -39.4 pC and the untrimmed charge to -40.1 pC, and the transistor pulse followed it (-35.76 pC at
trim -3, model -35.89 pC).

### Charge noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the charge noise is an
estimate from .noise (`bucbal/noise.py`, called by the model bench). The first run takes the hold loop at
the sample instant of a full-scale pulse and integrates the noise on the hold capacitor's plate from
0.1 Hz to 1 GHz, which times gm_eff and 32 us is the sampled charge. The second takes the held sink with
the sample switch open and weights its output current noise by the 32 us window of phase 2. The two are
added as if independent. A pulse cancels much of the slow source and sink noise that both count in full,
so the result is an upper estimate. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the
sample switch is replaced in these runs by its on-resistance at the same operating point, and the estimate
is refused if the remaining switches' negative contributions would cancel more than 1 % of a run. The run
also checks that every res_high_po contributes noise.

| corner | sampled (pC) | phase 2 (pC) | total rms (pC) | gm_eff (uS) |
|---|---|---|---|---|
| tt | 0.281 | 0.044 | 0.285 | 73.9 |
| ss | 0.264 | 0.039 | 0.267 | 68.2 |
| ff | 0.303 | 0.050 | 0.307 | 80.5 |

The figures come from the model bench of the configuration run of commit 97b00d5. The source DAC's
reference device gives most of the variance and the res_high_po resistors 4 to 6 %. Three sigma is 0.80
to 0.92 pC.

### Model Monte Carlo

At 4.5 V and typical the model bench runs 20 copies of its phase-1 block run with the kit's mismatch
switched on, each with a seed of its own, on the block fixture and through the channel's level shifters.
Each copy gives its own sampled current, pedestal, make loss, SRC levels and ramp, EA's ramp and switch
times, so its pedestal, make, SRC node, drift, ramp and skew terms are its own. The trim DAC's current at
each code comes from 20 copies of the DAC and its bias, built from its bits, and the comparator's offset
from 10 copies of the comparator bench's search. The phase-2 terms and the droop stay at their values
without mismatch. The bench draws 1,000 samples (seed 1) from the normal distribution that each group of
copies spans, centred on the run without mismatch, adds the .noise estimate as a random charge, and counts
the samples whose calibrated charge is within 10 pC and whose untrimmed charge lies within 80 % of the
trim range. With the planted break-delay fault the same run gives 0 % and fails model_yield (model, tt
and 4.5 V, on a copy with the patch, commit 6f12f50).

The model's untrimmed spread against the residual bench's 20 transistor samples at the same point, in pC.
The model's figures come from `make montecarlo` on the tree of commit 2b66cec, and the transistors' from
`signoff sim signoff/bucbal.toml residual --corner tt_5v00_27c --at vdd=4.5 --samples 20` on the tree of
commit 63054d5, whose circuits the residual bench holds are the same:

| untrimmed charge at tt, 4.5 V | without mismatch | least | largest | sigma |
|---|---|---|---|---|
| residual bench, 20 transistor samples | -0.794 | -0.824 | -0.708 | 0.029 |
| model, its 20 phase-1 copies | -0.567 | -0.601 | -0.508 | 0.027 |
| model, 1,000 draws | -0.567 | -0.652 | -0.480 | 0.027 |

The model now spreads as the transistors do, where the pedestal copies alone gave a sigma of 0.009 pC,
and its yield is 100 % with trim 0 in every sample. Its centre lies 0.23 pC above the transistors', an
error of the model itself rather than of mismatch, and its phase-2 terms stay nominal (both in
signoff/pending). The 20 copies take about 10 CPU-seconds each.

![model Monte Carlo](doc/model_montecarlo.png)

## Logic verification and flow

The logic's own bench (`bench/logic/bucbal_logic_tb.sv`, Verilator, `make logic_bench`) drives
bucbal_logic cycle by cycle against a cycle model written from the pulse and calibration tables, with a
model of the integrated residual driving the comparator from the trim that the logic applies. It covers
the pulse's switch timing, make before break in every handover, a trigger at AMP 0, triggers during a
pulse and a calibration, the SAR for residuals of both signs and every magnitude, TRIM_LOAD through reset
and at idle, TRIM_OUT, CAL at idle, in a pulse and in a calibration, the force arriving in every state of a
pulse and a calibration and at idle, the remove cap at codes 1 to 4, 8, 64 and 127 against all 32 trims,
and reset in every state. It prints failures = 0. The reset test (`bench/logic/reset_tb.sv`, Icarus,
`make reset_test`) reads all 24 outputs in both halves of every cycle through reset, its release, a
start-up calibration, a pulse, CAL, TRIM_LOAD and a force, and prints unknown_outputs = 0. The planted
fault `tests/cases/faults/sar_sign_ignored.patch` makes the SAR keep a trial whenever the comparator reads high,
whatever the sign, and the bench then counts 26,628 mismatches (fault check of the configuration run of
commit 20c81b2).

`flow/run_flow.sh` (`make flow`) takes the logic through the kit's stock OpenROAD flow scripts on
sky130_fd_sc_hd, with Yosys reading the SystemVerilog through its built-in read_slang, and times the
routed design with both corners' Liberty and a 5 % derate:

| figure | result |
|---|---|
| cells | 417 (66 flops) and 99 taps |
| cell area | 3930 um2 in a 7253 um2 core |
| routing violations | 0 |
| setup slack, ss_n40C_1v60 / ff_n40C_1v95 | 15.2 / 18.6 ns |
| hold slack, ss_n40C_1v60 / ff_n40C_1v95 | 0.40 / 0.12 ns |

The slow corner is the kit's 1.60 V view at -40 C, because at this supply the cells are slower cold than
hot, and the fast one its 1.95 V view at -40 C, the fastest there is. Setup is limited by the 20 ns bound
on the asynchronous and quasi-static inputs, and hold by RST_N's synchroniser at the fast corner. These
figures come from `make flow` on commit a8bf3e2 (3.5 CPU-minutes on one thread).

## Studies outside CI

| command | configuration | what it runs | result |
|---|---|---|---|
| `make corners` | studies/bucbal_crossings.toml | each block's shortest bench at the crossings of the ranges | doc/corners.rst |
| `make terms` | studies/bucbal_terms.toml | the charge terms above | the table above |
| `make mismatch` | studies/bucbal_mismatch.toml | the calibrated channel in five mismatch samples at ff | every channel row met; see below |
| `make montecarlo` | studies/bucbal_montecarlo.toml | 1,000 model samples at 4.5 V from 20 transistor copies, and their histogram | yield 100 %, untrimmed sigma 0.027 pC against 0.029 pC on transistors (commit 2b66cec); see Model Monte Carlo |
| `make pad_doubling` | studies/bucbal_pad.toml | the model and a transistor pulse with 2 pF pads | model +0.164 pC, transistors +0.165 pC (commit 2b28849); see Charge model |

The mismatch study (`make mismatch` on commit f1ae018, six channel runs) ran the whole
channel bench in five mismatch samples at ff. Every sample calibrated to trim 0, before and after the sag,
and its calibrated charge was -0.80 to -0.89 pC per full-scale pulse (-0.85 and -0.87 pC without
mismatch), with 0.445 to 0.468 nA of mean electrode current. The sampled sink cancels the source's and the
sink's own mismatch, so what is left is the unseen terms of the charge table, which mismatch barely moves.

## Ports

| port | kind | description |
|---|---|---|
| VDDA, VDDL, VSS | supply | 4.5 to 5.5 V analog, 1.62 to 1.98 V logic, ground |
| EA, EB | analog | electrode contacts |
| IREF | bias in | 0.5 uA drawn out of the channel, sets the source LSB |
| IBIAS | bias in | 1 uA pushed into the channel, sets every other bias |
| VREF | bias in | 1.6 V, sink regulation, short and integrator reference |
| CLK, RST_N | logic in | 250 kHz clock, asynchronous reset |
| TRIG | logic in | pulse request, asynchronous; ignored with AMP at 0 |
| AMP[6:0] | logic in | amplitude code |
| CAL, TRIM_LOAD, TRIM[4:0] | logic in | calibration request, trim register write (TRIM[4] set adds sink current) |
| BUSY, CAL_DONE, MISSED, FAULT, TRIM_OUT[4:0] | logic out | status, safe-state flag and trim readback |

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one block a file: leaf blocks, the core, the logic interface (bucbal_digital) and the channel |
| rtl/ | the logic in SystemVerilog and the d_cosim wrapper |
| bench/ | one ngspice deck a bench, and the fixtures and static controls that the benches share; bench/model/ holds the model's block runs and bench/logic/ the logic bench and the reset test |
| bucbal/ | gm/ID tables and their generator, the charge measurement, the charge terms, the charge model and its .noise estimate, plots |
| layout/ | the script that draws the core |
| flow/ | the logic's run through the stock OpenROAD flow and its final timing |
| signoff/ | the configurations that CI runs, the locked limits and the pending list |
| studies/ | configurations run outside CI: corner crossings, charge terms, channel mismatch, model Monte Carlo, pad doubling |
| tests/ | tests of the charge measurement, the charge terms, the model and the noise estimate; the planted-fault patches under tests/cases/faults/ |
| doc/ | datasheet, design review, design failures, corner crossings, plots |

Every device is sized from the gm/ID tables in `bucbal/tables/`, which `bucbal/gmid.py` generates with
ngspice (`make tables`) at the three corners; the reason for each size is written beside the device.

## Run times

The configuration run of commit 97b00d5 (`/usr/bin/time -v bash .ci/run` on a clean clone, 8 cores, with
HOME empty and a copy of shared/ beside it) took 15.0 minutes and 109.0 CPU-minutes (6467 s user and 70 s
system), within the 30 minutes aimed at and the 150 CPU-minutes allowed. The run of commit d3e908b, which
adds documents and prints the pending list, gave the same figures in 13.2 minutes and 98.5 CPU-minutes
(5849 s user and 63 s system). Earlier runs of the same work took 17.3 minutes and 110.0 CPU-minutes
(2b66cec), 17.8 minutes and 107.1 CPU-minutes (5fd1a02), 20.6 minutes and 124.9 CPU-minutes (f5cb1ed, with
other simulations on the machine) and 21.3 minutes and 130.0 CPU-minutes (3aa8636, with `make corners`
running beside it), so the CPU time of the same work varies by about a fifth with the machine's load. At
150 CPU-minutes a 2-core machine would need about 75 of CI's 120 minutes; the longest single run, a
channel run of about 15 CPU-minutes, is well under that.

The CPU time of each bench below was read from /proc for every simulator process every 3 s during the run
of commit 5fd1a02, by a sampling loop outside the project. A run shorter than 3 s is missed, so the short
benches read low; the Python parts of the model and the posts, the logic build and pytest make up the
rest. The monitor's row is newer: its 6 nominal runs and 120 mismatch samples took 7.7 and 11.9
CPU-minutes in two runs of `signoff sim signoff/bucbal.toml monitor --samples 40` alone (trees of commits
dd35e2a and 97b00d5, 7 at a time on 8 cores).

| bench | runs seen | CPU-minutes | longest run, minutes |
|---|---|---|---|
| channel (2.6 ms with the logic) | 3 | 44.2 | 15.1 |
| supply (18 cases at each corner) | 54 | 15.5 | 0.6 |
| residual (20 samples at ss and three corners) | 23 | 14.7 | 0.9 |
| planted-fault reruns and other simulator runs | 31 | 12.1 | 3.7 |
| monitor (6 nominal runs, 40 samples at each corner) | 126 | 7.7 to 11.9 | 0.1 |
| model: block runs, the 20 phase-1 copies, transistor pulse, noise | 78 | 7.5 | 0.3 |
| forced (0.3 ms with the logic) | 3 | 6.3 | 2.4 |
| codes | 3 | 3.7 | 1.3 |
| phase2 at 5.5 V | 18 | 2.6 | 0.2 |
| flow (OpenROAD) | 13 | 1.5 | 0.6 |
| droop, window, stack_startup, settling, stack_loop, timer and the rest | 60 | 2.4 | 0.2 |

The channel runs start first and set the wall time. About three quarters of a channel run's time points
fall at the 250 kHz clock's edges, and each costs a device evaluation of every transistor, so a channel
run's cost is set by its 2.6 ms and the clock. The time-out's 40 mismatch samples run in the timer bench,
which holds only the bias, the time-out, the monitor and the request shifter, at about a CPU-second each.
