Bucbal stimulation channel
==========================

Bucbal is one charge-balanced biphasic current channel for a 16-channel cochlear-implant stimulator on
SKY130. It drives a pulse of up to 63.5 uA (7 bits, 0.5 uA LSB) through an electrode pair and needs no
blocking capacitor, because the second phase is drawn by the same NMOS sink that carried the first phase,
with its gate held on a 7.6 pF MIM capacitor. A start-up calibration measures what charge injection and
droop still leave and trims it with a small sink-phase DAC. After calibration a full-scale pulse leaves
under 1 pC on the electrode at every corner.

All figures in this sheet come from the configuration run of commit 97b00d5 (`bash .ci/run` on a clean
clone) unless a row says otherwise. The source column tells whether a figure comes from the extracted layout of the core (hold OTA, sample switch, hold capacitor
and sink, with the other blocks as schematics), from the schematic alone, or from the charge model.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Description
   * - VDDA
     - supply
     - analog supply, 4.5 to 5.5 V
   * - VDDL
     - supply
     - logic supply, 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
   * - EA, EB
     - analog
     - electrode contacts; EA carries the first phase out of the channel
   * - IREF
     - bias in
     - 0.5 uA drawn out of the channel, sets the source LSB
   * - IBIAS
     - bias in
     - 1 uA pushed into the channel from VDDA, sets every other bias
   * - VREF
     - bias in
     - 1.6 V, for sink regulation, the short and the integrator; also the VDDL monitor's reference
   * - CLK
     - logic in
     - 250 kHz clock
   * - RST_N
     - logic in
     - asynchronous reset, active low; release it once VDDA is within its range
   * - TRIG
     - logic in
     - pulse request, asynchronous; ignored with AMP at 0
   * - AMP[6:0]
     - logic in
     - amplitude code, latched at the start of a pulse
   * - CAL
     - logic in
     - calibration request, asynchronous
   * - TRIM_LOAD, TRIM[4:0]
     - logic in
     - trim register write; TRIM[4] set adds sink current
   * - BUSY
     - logic out
     - a pulse or a calibration is running
   * - CAL_DONE
     - logic out
     - the last calibration finished
   * - MISSED
     - logic out
     - a trigger was dropped
   * - FAULT
     - logic out
     - the analog side forced its safe state since the last CAL or reset
   * - TRIM_OUT[4:0]
     - logic out
     - trim register readback

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - VDDA
     - 4.5 V
     - 5.0 V
     - 5.5 V
   * - VDDL
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - CLK
     -
     - 250 kHz
     -
   * - Electrode (Randles)
     -
     - 20 kohm in series with 15 nF, 10 Mohm across the 15 nF, 1 pF from each contact to ground
     -
   * - Stimulation period
     -
     - 1 ms
     -

The three corners are typical (tt, 5.0 V, 27 C, 1.8 V logic), slow (ss, 4.5 V, 0 C, 1.62 V, high
resistance and capacitance) and fast (ff, 5.5 V, 70 C, 1.98 V, low resistance and capacitance). Min and
max below are over these three corners, and over the mismatch samples where a row names them.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source (bench)
   * - Phase-1 charge, full scale
     - 2.04
     - 2.05
     - 2.05
     - nC
     - extracted core (channel)
   * - Source current against the code's nominal, codes 1 and 127
     - 0.64
     - 0.779 to 0.9
     - 1.05
     - %
     - schematic (loop)
   * - Unbalanced charge per full-scale pulse after calibration
     - -0.702
     - -0.476 to -0.46
     - -0.46
     - pC
     - extracted core (channel)
   * - Untrimmed charge per full-scale pulse
     - -0.807
     - -0.749
     - -0.749
     - pC
     - extracted core (residual)
   * - Untrimmed charge in the trim range, 20 mismatch samples at ss
     - 2.5
     - 
     - 5.66
     - %
     - extracted core (residual)
   * - Mean electrode current over the second period
     - 0.469
     - 0.475
     - 0.479
     - nA
     - extracted core (channel)
   * - Trim step, 20 mismatch samples at tt
     - 1.43
     - 1.43 to 1.7
     - 1.7
     - pC
     - schematic (trim)
   * - Sink at HOLD's 16 us value less the source at the code, codes 1 and 127
     - -5.97
     - -5.77 to -0.117
     - -0.116
     - nA
     - extracted core (settling)
   * - Phase-2 current out of EA less the sampled current, codes 1, 64, 127, 5.5 V
     - -2.01
     - -2.01 to 8.2
     - 8.65
     - nA
     - extracted core (phase2)
   * - Hold droop at 70 C
     - 0.0161
     - 0.0183
     - 0.0227
     - mV
     - extracted core (droop)
   * - Hold-loop phase margin, codes 1 and 127, both paths
     - 53.6
     - 61.9 to 65.0
     - 69.7
     - degrees
     - extracted core (loop)
   * - Stack-bias phase margin, codes 1, 64 and 127
     - 88.2
     - 88.3 to 89.7
     - 89.7
     - degrees
     - schematic (stack_loop)
   * - Comparator offset, 20 mismatch samples at tt
     - -4.25
     - -4.25 to 7.25
     - 7.25
     - mV
     - schematic (comparator)
   * - Power less stimulation current over a period from the acquire, 5 V
     - 36.7
     - 36.7
     - 36.7
     - uW
     - extracted core (channel)
   * - Phase time-out with the clock stopped in phase 1
     - 97.0
     - 115.8
     - 134.6
     - us
     - schematic (supply)
   * - Phase time-out, 20 mismatch samples at ff
     - 90.9
     - 
     - 106.2
     - us
     - schematic (timer)
   * - VDDL monitor, rising threshold at 4.5 and 5.5 V
     - 1.503
     - 1.516 to 1.520
     - 1.532
     - V
     - schematic (monitor)
   * - VDDL monitor, rising threshold, 40 mismatch samples at each corner
     - 1.497
     - 1.507 to 1.543
     - 1.554
     - V
     - schematic (monitor)
   * - VDDL monitor, falling threshold at 4.5 and 5.5 V
     - 1.411
     - 1.431 to 1.435
     - 1.453
     - V
     - schematic (monitor)
   * - VDDL monitor, falling threshold less the same sample's shifter floor, 40 mismatch samples at each corner
     - 0.300
     - 0.368 to 0.428
     - 0.537
     - V
     - schematic (monitor)
   * - Charge noise per pulse, estimate from .noise
     - 0.267
     - 0.285
     - 0.307
     - pC rms
     - model (model)
   * - Unbalanced charge after calibration, model
     - -0.692
     - -0.661
     - -0.584
     - pC
     - model (model)
   * - Model less transistors, full-scale pulse at trim -3
     - 0.0598
     - 0.0598
     - 0.0598
     - pC
     - model and extracted core (model)
   * - Model Monte Carlo yield, 1,000 samples at 4.5 V
     - 100.0
     - 100.0
     - 100.0
     - %
     - model (model)

Timing
------

A pulse starts on the first clock edge after the synchronised trigger, and its code is latched then. A
pulse takes 22 cycles of 4 us, and the contacts stay shorted to VREF from cycle 22 until the next pulse.

.. list-table::
   :header-rows: 1

   * - Cycles (4 us)
     - State
   * - 0 to 3
     - acquire: the source feeds the sink directly, the hold OTA servoes SNK to VREF, contacts shorted
   * - 3.5
     - short opens
   * - 4 to 11
     - phase 1: source into EA, EB into the sink (32 us)
   * - 11.5
     - sample switch opens
   * - 12
     - gap: source off, sink through the phase-2 stack from VDDA, trim on
   * - 13 to 20
     - phase 2: EB to VDDA, EA into the held sink and the trim (32 us)
   * - 21
     - EB to VREF, EA's pad drains back through the electrode
   * - 22 on
     - short closed

A calibration runs after reset and on every CAL, always at code 127, and takes five steps of 26 cycles
(sample, hold, delay, integrate, compare, reset), about 0.54 ms. A CAL during a pulse waits for the pulse
to end. The electrode stays shorted and disconnected throughout.

Programming
-----------

AMP sets the current in 0.5 uA steps, from 0.5 uA at code 1 to 63.5 uA at code 127. A trigger with AMP
at 0 does nothing, and a trigger during a pulse or a calibration is dropped and sets MISSED.

The trim is sign and magnitude: TRIM[4] set adds sink current in phase 2 and clear removes it, and
TRIM[3:0] gives the magnitude in steps of about 1.4 pC a pulse. Calibration finds the trim itself. A
stored trim can be written with TRIM_LOAD at idle, and TRIM_LOAD held through the release of reset loads
it in place of the start-up calibration (CAL_DONE then stays low until a calibration runs). TRIM_OUT reads
the register back. At code 1 a remove magnitude above 6 is applied as 6, so that the phase-2 stack still
carries at least 0.2 uA.

Safety
------

The channel has two analog forces that open the bridge, close the short and turn the source and OTA off.

* The VDDL monitor forces while VDDL is below 1.41 to 1.45 V and releases above 1.50 to 1.53 V (monitor
  bench), so a VDDL that is lost or sags never leaves the bridge latched. In 40 mismatch samples at each
  corner it releases at 1.554 V at most, with 7.7 to 8.0 mV of sigma, and forces at least 0.300 V above
  the lowest VDDL at which the same sample's shifter switches. It also forces while VREF is absent or
  below about 1.16 to 1.28 V, and while IBIAS is absent.
* The phase time-out forces once the short has been requested open for about 97 us at ff and 135 us at
  ss, and for at least 90.9 us in 20 mismatch samples at ff (a normal pulse keeps the short open for
  74 us), so a clock that stops in any state of a pulse leaves the electrode shorted.

Once raised, the force is held until the logic's requests are idle (the short request and SINK_ON both
low), because the logic sees a force two or three cycles late. A 1 us sag of VDDL to 1.3 V in acquire, in
phase 1, at the sample edge, in the gap or in phase 2 leaves every bridge switch and the short in the
safe state to the end of that pulse, and the next pulse is balanced (supply bench). The channel powers
up forced.

The force does not cover the whole of a slow VDDA ramp, so RST_N must be released, and CAL issued, only
once VDDA is within 4.5 to 5.5 V. A start-up calibration that runs on a rising VDDA fails: it finds a
wrong trim, and the pulses after it stay unbalanced until the next CAL.

Both forces reach the logic as FORCED. A forced pulse ends at once in the short state, a forced
calibration starts again once the force has gone, and FAULT is set until the next CAL or reset. A 1 us
sag of VDDL to 1.3 V in a magnitude step's integrate window leaves the calibration's result unchanged
(channel bench), and the same sag in phase 1 ends the pulse without a phase 2 (forced bench). A reset in
any state returns the logic to idle with the short closed (logic bench). With VREF and IBIAS both absent
nothing in the monitor carries current.

Power
-----

Averaged over a 1 ms period that holds one whole full-scale pulse from the start of its acquire, at
typical and 5 V, the channel draws 36.7 uW from its supplies, less the stimulation current (channel
bench), against 80 uW allowed. The logic's own power over the same period is estimated by the flow at
1.34 uW: the routed netlist runs the start-up calibration and full-scale pulses 1 ms apart in Icarus,
and OpenROAD reads the switching back at tt_025C_1v80 (flow). The trim DAC's bias draws about 0.8 uA
from VDDA while idle, about 4 uW, and the hold OTA about 8 uA while enabled.

Sixteen channels on one bias network
------------------------------------

Each channel takes 0.5 uA on IREF, 1 uA on IBIAS and VREF through its own pin, so a shared bias network
must provide sixteen copies of each.

* IREF sets the amplitude, not the balance: the sampled sink cancels the source's error, so copies that
  differ by a few percent change only the pulse's size. IREF's noise does matter, because the source
  DAC's reference device gives 81 to 88 % of the charge noise (model bench), and a shared reference's
  noise would reach every channel alike. Each copy should be a current, mirrored near its channel, and
  not a gate voltage run across the die.
* VREF is the node that every contact is shorted to. Each pulse returns EB's pad and wiring (about 1 pF
  from VDDA to VREF, some 3.4 pC) into it in cycle 21, and each calibration step resets C_int into it. A
  VREF buffer for sixteen channels must hold those steps well under the 20 mV that the loop bench allows
  between SNK and VREF, which calls for a low-impedance buffer with local decoupling rather than the
  bench's 10 kohm source.
* Each channel forces itself when VREF or IBIAS is lost, but its default force lets go once VREF passes
  about 1.16 to 1.28 V, where its VDDL threshold, which follows VREF, is still low. A shared network should
  hold every channel forced until its VREF has settled.

Curves
------

.. figure:: channel_typical.png

   The start-up calibration and the first full-scale pulse at typical, drawn from the channel bench's
   waveforms of the configuration run of commit 97b00d5 (`make channel` redraws it).

.. figure:: charge_vs_code.png

   Net charge of a pulse against its code at the three corners, from the codes and channel benches of
   the configuration run of commit 97b00d5 (`make datasheet_plots`).

.. figure:: model_montecarlo.png

   Untrimmed and calibrated charge of 1,000 model samples at 4.5 V, drawn from 20 transistor copies of the
   phase-1 block run (`make montecarlo`, tree of commit 2b66cec).

.. figure:: core_layout.png

   The drawn core, 190.2 x 70.6 um (`make layout_png`).
