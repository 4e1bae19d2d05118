# Bucbal

Bucbal is one charge-balanced biphasic stimulation channel for a 16-channel cochlear-implant stimulator on
SKY130. It drives up to 63.5 uA (7 bits, 0.5 uA LSB) through an electrode pair with no blocking capacitor.
A cascoded PMOS source DAC sets the first phase. The NMOS sink that carried the first phase samples it with a
folded-cascode holding OTA, holds its gate on a 5 pF MIM capacitor and alone draws the second phase through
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

The figures in this table are from the schematic, in one configuration run made before the core was drawn,
`bash .ci/run` on a clean clone with an empty HOME (35.3 minutes on 8 cores, 222 CPU-minutes), which ended
`SIGNOFF OPEN` with every binding row built so far met and the rows of the parts not built yet open. tt is
tt_5v00_27c, ss is ss_4v50_0c and ff is ff_5v50_70c.

| row (bench) | limit | tt | ss | ff |
|---|---|---|---|---|
| unbalanced charge per full-scale pulse after calibration, two pulses (channel) | within 10 pC | -3.59, -3.56 pC | -3.05, -3.02 pC | -5.89, -5.86 pC |
| mean electrode current, second period (channel) | within 5 nA | 0.50 nA | 0.50 nA | 0.50 nA |
| first-phase charge, full scale (channel) | 2.032 nC within 2 % (tt), 5 % | 2.046 nC | 2.043 nC | 2.049 nC |
| power less stimulation current (channel) | at most 80 uW at tt | 17.7 uW | 15.7 uW | 20.0 uW |
| untrimmed residual in the trim range (residual) | at most 80 % at ss, 20 samples | 14.7 % | 10.1 to 13.7 % in 20 samples | 24.6 % |
| untrimmed charge, trim at 0 (residual) | reported | -3.51 pC | -3.01 pC | -5.79 pC |
| first full-scale pulse from a discharged hold capacitor (residual) | within 10 pC | -3.27 pC | -2.33 pC | -5.69 pC |
| largest trim step (trim) | at most 2 pC | 1.58 pC | 1.57 pC | 1.61 pC |
| sink plus trim less source, 16 us into phase 1, codes 1 and 127 (settling) | within 64 nA | -4.97 nA | -4.97 nA | -4.96 nA |
| hold droop at 70 C (droop) | within 0.5 mV | 0.016 mV | 0.014 mV | 0.017 mV |
| hold-loop phase margin, least of codes 1 and 127 and both paths (loop) | at least 45 degrees | 63.8 | 59.2 | 55.8 |
| loop operating point, sink against source (loop) | within 1 % | under 0.003 % | under 0.003 % | under 0.003 % |
| least source headroom in phase 1 (channel) | printed | 1.85 V | 1.32 V | 2.36 V |
| C_int step at the calibration window edges (channel) | within 10 mV | 4.9 mV | 4.3 mV | 5.7 mV |
| charge measurement against the double layer (channel) | within 0.1 pC | 0.036 pC | 0.027 pC | 0.043 pC |
| pulses at codes 0, 1, 2, 127 (sequence): count; charge at 1, 2, 127 | 3; each within 10 pC | 3; -3.80, -3.95, -3.53 pC | 3; -3.02, -3.14, -2.92 pC | 3; -4.71, -5.25, -5.79 pC |
| VDDL lost in phase 1: start of the fall to the short closing; current 2.8 ms after (supply) | 5 us; within 10 nA | 0.34 us; -0.54 nA | 0.28 us; -0.59 nA | 0.33 us; -0.54 nA |
| VDDL falling to 1.0 V, 1.1 V in phase 1: start of the fall to the short closing (supply) | 5 us | 0.62, 0.69 us | 0.49, 0.57 us | 0.71, 0.77 us |
| VDDL sagging to 1.3 V for 1 us in phase 1: short closing; FORCED_L during the sag (supply) | 5 us; at least 1.0 V | 0.18 us; 1.31 V | 0.20 us; 1.30 V | 0.16 us; 1.30 V |
| CLK stopped in acquire, phase 1, the gap, phase 2: stop to the short closing (supply) | 150 us | 0, 91.7, 73.7, 55.8 us | 0, 109.9, 91.9, 73.9 us | 0, 73.5, 55.5, 37.5 us |
| phase time-out, short opening to the force (supply) | 80 to 150 us | 109.7 us | 127.9 us | 91.5 us |
| current 2.8 ms after the short closes, VDDL held low or CLK stopped (supply) | within 10 nA | -3.60 to 1.33 nA | -4.60 to 2.12 nA | -2.96 to 0.71 nA |
| FORCED_L over a normal pulse (supply) | within 0.1 V | 0.07 mV | 0.06 mV | 0.06 mV |
| VDDA rising with VDDL at 0: electrode current (supply) | within 10 nA | 0.13 nA | 0.04 nA | 1.64 nA |
| VDDL monitor falling threshold less the lowest shifter VDDL, at 4.5 and 5.5 V (monitor) | at least 0.03 V | 0.410, 0.415 V | 0.325, 0.331 V | 0.517, 0.526 V |
| VDDL monitor rising threshold, at 4.5 and 5.5 V (monitor) | at most 1.6 V | 1.510, 1.526 V | 1.520, 1.537 V | 1.497, 1.513 V |

The supply and monitor rows come from `signoff sim` runs of the present circuits, not from that
configuration run. The supply bench now runs the bias, source DAC, core, bridge, safety shifters, monitor,
time-out and electrode without the logic, whose outputs are PWL waveforms on VDDL with the sequencer's
timing at code 127. The channel bench, rerun with the time-out in the channel, gave
-3.59 and -3.55 pC, 0.50 nA, 2.046 nC and 18.6 uW at tt (with an earlier sizing of the monitor that drew
60 nA more), -3.05 and -3.02 pC, 0.50 nA, 2.043 nC and 16.3 uW at ss, and -5.88 and -5.85 pC, 0.50 nA,
2.049 nC and 20.5 uW at ff. The residual and sequence benches have not been rerun since. The timer
output added to the bias block changes the mismatch draws of the trim bench, and in sample 2 of 20 at tt
the largest trim step is now 2.005 pC against the 2 pC limit (1.921 pC at most before). That spread comes
from ITRIM, as the pending list says under itrim_mismatch.

The first pulse after reset is reported apart because it starts from a discharged hold capacitor; one
of 20 mismatch samples at ss gave +5.8 pC on it in an earlier run, as the design failures log explains
under 'Residual read on the first pulse'.

The calibration ended at trim code +0 at all three corners (channel): what it sees of the residual is under
one step, and the -3 to -6 pC that remains is mostly pad and node charge at the phase edges, which the
calibration cannot see. The model, the logic's own bench, reset test and flow and most of the planted
faults are not built yet; `signoff/pending` lists each of them with its reason.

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

The 5 pF hold capacitor is one block of four 25 x 25 um MIM units beside the sink, their top plates
joined in met4 and their common bottom plate grounded. The zero resistor (ten straight segments of
36 um in series) and the degeneration resistor (one of 27 um) lie under that grounded plate. HOLD runs on
the lowest track of its channels between ground tracks and on a trunk between two ground trunks, and no
switch-control track passes under it. A grounded met1 line over the sample switch's gate keeps the OTA
output, which rails during hold, off HOLD.

Results of `signoff run -j 2 signoff/bucbal_core.toml` (1.2 minutes, DRC on one thread):

| item | result |
|---|---|
| area | 163.2 x 70.6 um, 11,521 um2 |
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS, netgen | 40 devices and 14 ports match |
| extracted HOLD, to every other net | 42.8 fF |
| extracted SNK | 5.2 fF |
| hold droop at 70 C on the extracted core (droop), tt, ss, ff | 0.055, 0.049, 0.063 mV |
| planted fault (dummy switch gate on SAMPLE) | caught by LVS |

The channel bench at tt with this extracted core gave -3.96 and -3.93 pC of unbalanced charge after
calibration (trim code 0), 0.49 nA of mean electrode current and 17.7 uW. It took 26.1 minutes with
three other simulations on the machine.

The droop is above the schematic's 0.016 mV because 0.03 fF of wiring remains between the OTA output and
HOLD. The channel configuration now simulates this extracted core in every bench, so the benches
carry no estimated wire load on HOLD any more. SNK keeps its 60 fF because it also runs through the
bridge, the integrator and the trim DAC.

## Set-up on a fresh machine

`signoff` is a required tool: it is the project's tested sign-off command, and only a run whose last line
is `SIGNOFF PASS` is signed off. The other tools are ngspice 45 (with d_cosim and `ngspice vlnggen`),
Verilator, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. Python packages are in
`requirements.txt`.

    make channel    # the whole channel at typical; writes doc/channel_typical.png
    make check      # the tests: charge-measurement and charge-term tests, then signoff run on the core and the channel

`.ci/run` installs what the project uses and calls `make check`. With rows still open, `signoff run` ends in
`SIGNOFF OPEN`, and every open row stands in `signoff/pending` with its reason.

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
device has more than about 2.4 V across it. Without the stack SNK followed EA up towards VDDA, where the
sink's cascode drew impact-ionisation current from its drain and the trim's remove half lost its headroom.

Calibration runs after reset and on a CAL pulse, always at code 127. The electrode stays shorted and
disconnected. Each of five steps samples the source into the sink for 8 cycles, holds, runs source and held
sink together with the trial trim for 8 cycles while the integrator's reset switch holds SNK and C_int at
VREF, then opens the reset switch and integrates the net current on 20 pF for 8 cycles. The comparator then
reads whether C_int rose above VREF. The first step decides the sign with the trim off and four steps find
the magnitude. For a positive sign a trial is kept when C_int still rose; for a negative sign it is kept
when C_int still fell. The trim is applied unscaled at every code, except that at code 1 a remove
magnitude above 6 is applied as 6, so that the stack still carries at least 0.2 uA. TRIM_LOAD writes the
trim register directly and TRIM_OUT reads it back (TRIM_OUT[3:0] shows the capped magnitude while such a
code-1 pulse runs). A TRIM_LOAD held through the release of reset loads a stored code in place of the
start-up calibration, and CAL_DONE then stays low until a calibration has run.

When the analog side forces its safe state, the force reaches the logic as FORCED. It is caught
asynchronously, so a force shorter than a clock period is seen, and synchronised. A pulse then ends at
once in the short state, a calibration is dropped and starts again once the force has gone, a trigger is
dropped and flagged on MISSED, and FAULT is set until the next CAL or reset.

### Supply and clock faults

Every logic output reaches VDDA through a cross-coupled level shifter, and the safety shifters (source
enables, OTA, sample, the bridge switches, the short, dump and replica) have a force input that opens the
bridge, closes the short and turns the source, OTA and sample off. Two circuits on VDDA drive that force.

The VDDL monitor forces the channel while VDDL is too low for the shifters. A small PMOS pair compares VDDL
with a level made from VREF: the current that a stack of 26 long NMOS units carries with VREF on its gates
is passed through a diode-connected stack of 15 such units. Since both stacks are alike, the level moves
little with process and temperature, and a quarter more current while forced gives the hysteresis. The
monitor forces below 1.41 to 1.47 V and releases above 1.50 to 1.54 V, while a shifter still switches down
to 0.90 V at ff and 1.14 V at ss and 5.5 V (monitor bench). It draws about 60 nA from VDDA, and 90 nA while
forcing (tt). Note that the monitor needs VREF: with VREF absent and VDDL up, nothing forces.

The phase time-out stops a pulse that the logic never ends, as when the clock stops in phase 1. It watches
the logic's short request through a shifter of its own that is never forced, because forcing closes the
short and would clear the time-out at once. While the short is requested open, about 20 nA mirrored from
the bias block's ITIMER output charges 1.45 pF, and once that passes VREF the time-out forces the channel
through the monitor's output gate. The force holds until the request drops. A normal pulse keeps the short
open for 74 us, and the time-out fires 91 to 128 us after the short opens (supply bench, ff and ss). It
draws about 85 nA from VDDA (tt).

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

## Studies outside CI

| command | configuration | what it runs | result |
|---|---|---|---|
| `make corners` | studies/bucbal_crossings.toml | each block's shortest bench at the crossings of the ranges | doc/corners.rst |
| `make terms` | studies/bucbal_terms.toml | the charge terms above | the table above |
| `make mismatch` | studies/bucbal_mismatch.toml | the calibrated channel in five mismatch samples at ff | see below |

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
| bench/ | one ngspice deck a bench, and the channel fixture that the channel-level benches share |
| bucbal/ | gm/ID tables and their generator, the charge measurement, the charge terms, plots |
| layout/ | the script that draws the core |
| signoff/ | the configurations that CI runs, the locked limits and the pending list |
| studies/ | configurations run outside CI: corner crossings, charge terms, channel mismatch |
| tests/ | tests of the charge measurement and the charge terms; planted faults |
| doc/ | design review, design failures, plots |

Every device is sized from the gm/ID tables in `bucbal/tables/`, which `bucbal/gmid.py` generates with
ngspice (`make tables`) at the three corners; the reason for each size is written beside the device.

## Run times

Run alone with `signoff sim`, one ngspice thread a run, on this machine (8 cores):

| bench | corner | time |
|---|---|---|
| channel (2.6 ms: reset, calibration, two periods) | tt | 11.7 min |
| residual, one sample (560 us, present revision) | tt | 6.1 min, with eight other runs on the machine |
| trim, settling, droop and loop together, three corners | all | 1.9 min |
| supply, ten cases of up to 3.2 ms, block level | tt | 7.4 CPU-minutes, 3.9 min with two runs at once |
| monitor, one supply voltage | tt | under 1 min |

In an earlier configuration run (33.5 minutes), with eight runs at once, the channel bench took 17.1, 16.4
and 16.0 minutes at tt, ss and ff, a residual sample of the previous 430 us revision 4.1 to 4.7 minutes,
the sequence bench 7.9 to 8.9 minutes and the supply bench, then a channel-level bench, 13.3 to 13.9
minutes. With the time-out and the present monitor in the channel, 200 us of the channel bench at tt take
151 s against 136 s before, on the same loaded machine, with the same number of time points and 8 % more
iterations. The whole channel bench took 26.5, 29.0 and 30.9 minutes at tt, ss and ff with three or four other
simulations on the machine.

Most of a channel-level run goes into restarting the time step at the corners of the clock and logic
edges (about 25 time points an edge) and into evaluating about 1,100 transistors. A profile of 100 us of
the channel bench at tt gave 3,180 time points and 9,195 iterations, with 68 % of the time in loading the
matrix.
