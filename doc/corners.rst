Corner crossings
================

The configuration runs judge every row at typical, slow (4.5 V, 0 C, high resistance and capacitance)
and fast (5.5 V, 70 C, low resistance and capacitance). The specification's ranges also allow their
crossings, so each block's shortest bench is run once more, outside CI, at four corners of
``studies/bucbal_crossings.toml`` (``make corners``):

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - VDDA
     - temperature
     - resistors and capacitors
     - VDDL
   * - ss_5v50_0c
     - slow
     - 5.5 V
     - 0 C
     - high
     - 1.62 V
   * - ff_4v50_70c
     - fast
     - 4.5 V
     - 70 C
     - low
     - 1.98 V
   * - ss_4v50_0c_rc_low
     - slow
     - 4.5 V
     - 0 C
     - low
     - 1.62 V
   * - ff_5v50_70c_rc_high
     - fast
     - 5.5 V
     - 70 C
     - high
     - 1.98 V

The benches are trim (trim DAC), settling (source DAC, sink and hold OTA), droop (hold), loop (the hold
loop's stability, both paths, codes 1 and 127), comparator, startup (the trim DAC's self-biased
cascodes after 1 us and 1 ms VDDA ramps), phase2 (the phase-2 stack at codes 1, 64 and 127), monitor
(the VDDL monitor against the lowest VDDL at which a shifter switches), supply (the clock stopped
in phase 1, which the phase time-out ends), stack_loop (the phase-2 stack's lower-gate bias loop at
codes 1, 64 and 127, idle and conducting) and stack_startup (that loop after 1 us and 1 ms VDDA ramps,
with HOLD at 0 V and at full scale). Each row holds the limit it has in the channel's configuration,
and the hold loop must also keep at least 50 degrees here (hold_loop_crossing_margin).

First run
---------

The first run of the crossings met every row but two:

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - figure
     - cause and mend
   * - hold_loop_phase_margin (at least 45 degrees)
     - ss_4v50_0c_rc_low, code 127, direct path
     - 43.7 degrees
     - Low capacitance shrinks the replica load, so the direct path crosses over higher. The replica's
       first capacitor went from 1 pF to 1.3 pF, for 46.5 degrees there (loop bench).
   * - phase2_device_voltage (at most 2.5 V)
     - ss_5v50_0c, code 64
     - 2.504 V on the upper stack device
     - The upper device went from 40 um to 56 um wide, which lowers its VGS and moves voltage onto the
       lower device: 2.42 V at code 64 and 2.44 V at code 127 there (phase2 bench).

Second run
----------

After those two changes, and with ITRIM from its two-by-two mirror, the crossings were run again
(``make corners``, with the monitor and the stopped-clock case added). Every row is met but one:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - trim_step
     - at most 2 pC
     - 1.456 pC
     - ff_5v50_70c_rc_high
   * - sink_settling
     - within 64 nA
     - -5.05 nA
     - ff_4v50_70c, code 127
   * - hold_droop
     - within 0.5 mV
     - 0.033 mV
     - ss_5v50_0c, 70 C
   * - hold_loop_phase_margin
     - at least 45 degrees
     - **44.95 degrees, missed**
     - ss_5v50_0c, code 127, through the electrode
   * - loop_operating_point
     - within 20 mV
     - -1.33 mV
     - ff_5v50_70c_rc_high, code 1, direct path
   * - comparator_offset
     - within 30 mV
     - 1.25 mV
     - ss_5v50_0c
   * - trim_startup_add, trim_startup_remove
     - 600 to 900 nA
     - 655 and 656 nA
     - ss_4v50_0c_rc_low, 1 us ramp
   * - phase2_current
     - within 50 nA
     - 18.0 nA
     - ss_4v50_0c_rc_low, code 127
   * - phase2_snk
     - at most 200 mV
     - 86.5 mV
     - ss_5v50_0c, code 127
   * - phase2_device_voltage
     - at most 2.5 V
     - 2.489 V
     - ss_5v50_0c, code 64
   * - monitor_margin
     - at least 0.03 V
     - 0.325 V
     - ss_4v50_0c_rc_low
   * - monitor_rise
     - at most 1.6 V
     - 1.537 V
     - ss_5v50_0c
   * - clock_stop_short
     - at most 150 us
     - 102.9 us
     - ss_5v50_0c, clock stopped in phase 1
   * - timeout_expiry
     - 80 to 150 us
     - 97.0 to 120.9 us
     - ff_4v50_70c to ss_5v50_0c
   * - supply_case_current
     - within 10 nA
     - -3.84 nA
     - ff_4v50_70c, clock stopped in phase 1

The hold loop through the electrode kept 44.95 degrees at full scale at slow, 0 C and 5.5 V, 0.05 degree
short of the row. The margin there is set by the zero resistor and the hold capacitor of the drawn core,
so a mend means a change of the core's layout (third run).
The phase2 bench's operating point at one crossing converged only through ngspice's transient fallback
(a note of the run); its figures are within their rows. The trim DAC's start-up current reads 655 to
680 nA, the 44 nA steps times 15, at every crossing and both ramps.

Third run
---------

The hold loop's margin is squeezed from both ends of the code range. At full scale the crossover sits
near 5.5 MHz, where the pole that the zero resistor makes with HOLD's own capacitance (about 40 fF of
shielded wiring and the sink's gate) and the OTA's folding and mirror poles together take about
60 degrees. At code 1 the
crossover sits near 0.5 MHz, only about twice the loop zero, so the zero gives back too little phase.
Slow devices at 0 C with high resistance raise the full-scale crossover, and fast devices at 70 C with
low resistance lower the code-1 crossover against a higher zero. The OTA's bias current alone cannot
mend both. In loop bench runs with IOTA cut to 0.3 uA, the full-scale margin at slow, 0 C and 5.5 V
rose to 50.7 degrees, but code 1 at fast, 4.5 V and 70 C fell to 43.1 degrees.

The mend keeps the zero where it was and lowers the resistor that sets the pole:

.. list-table::
   :header-rows: 1

   * - item
     - before
     - after
   * - zero resistor
     - 117 kohm, ten segments of 36 um
     - 76 kohm, six segments of 39 um
   * - hold capacitor
     - 5.1 pF, four 25 x 25 um units
     - 7.6 pF, six 25 x 25 um units
   * - IOTA, OTA tail
     - 0.5 uA, 1.5 uA
     - 1 uA, 3 uA
   * - drawn core
     - 163.2 x 70.6 um
     - 190.2 x 70.6 um

Doubling IOTA restores the OTA's transconductance times the resistor, and so the code-1 crossover.
It also speeds up HOLD's slew from a discharged capacitor, from about 0.19 to 0.28 V/us (phase2 bench,
slow, 5.5 V, full scale), since the OTA's output current grows more than the capacitor. The crossings were run again (``make corners``) with the stack bias benches
added, and every row is met:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - trim_step
     - at most 2 pC
     - 1.456 pC
     - ff_5v50_70c_rc_high
   * - sink_settling
     - within 64 nA
     - -5.05 nA
     - ff_4v50_70c, code 127
   * - hold_droop
     - within 0.5 mV
     - 0.022 mV
     - ss_5v50_0c, 70 C
   * - hold_loop_phase_margin, hold_loop_crossing_margin
     - at least 45 and 50 degrees
     - 53.4 degrees
     - ff_4v50_70c, code 1, direct path
   * - loop_operating_point
     - within 20 mV
     - -1.07 mV
     - ff_5v50_70c_rc_high, code 1, direct path
   * - comparator_offset
     - within 30 mV
     - 1.25 mV
     - ss_5v50_0c
   * - trim_startup_add, trim_startup_remove
     - 600 to 900 nA
     - 655 and 656 nA
     - ss_4v50_0c_rc_low, 1 ms ramp
   * - phase2_current
     - within 50 nA
     - 11.9 nA
     - ss_4v50_0c_rc_low, code 127
   * - phase2_snk
     - at most 200 mV
     - 86.4 mV
     - ss_5v50_0c, code 127
   * - phase2_device_voltage
     - at most 2.5 V
     - 2.489 V
     - ss_5v50_0c, code 64
   * - monitor_margin
     - at least 0.03 V
     - 0.325 V
     - ss_4v50_0c_rc_low
   * - monitor_rise
     - at most 1.6 V
     - 1.537 V
     - ss_5v50_0c
   * - clock_stop_short
     - at most 150 us
     - 102.9 us
     - ss_5v50_0c, clock stopped in phase 1
   * - timeout_expiry
     - 80 to 150 us
     - 97.0 to 120.9 us
     - ff_4v50_70c to ss_5v50_0c
   * - supply_case_current
     - within 10 nA
     - -3.84 nA
     - ff_4v50_70c, clock stopped in phase 1
   * - stack_bias_phase_margin
     - at least 45 degrees
     - 87.7 degrees
     - ss_4v50_0c_rc_low, code 1, conducting
   * - stack_bias_startup
     - within 20 mV
     - 6.51 mV
     - ff_5v50_70c_rc_high, HOLD at 0 V, 1 us ramp
   * - stack_bias_startup_lower
     - within 20 mV
     - -0.044 mV
     - ff_4v50_70c, HOLD at full scale, 1 ms ramp

The hold loop's margins at the crossings, in degrees, through the electrode (path 0) and the direct
path (path 1):

.. list-table::
   :header-rows: 1

   * - corner
     - code 1, path 0
     - code 1, path 1
     - code 127, path 0
     - code 127, path 1
   * - ss_5v50_0c
     - 69.8
     - 68.4
     - 57.9
     - 61.0
   * - ff_4v50_70c
     - 53.6
     - 53.4
     - 68.6
     - 63.7
   * - ss_4v50_0c_rc_low
     - 58.8
     - 58.1
     - 64.2
     - 60.4
   * - ff_5v50_70c_rc_high
     - 66.7
     - 64.9
     - 62.8
     - 64.8

The worst margin is now at code 1 with fast devices, as the zero's argument above predicts, and full
scale keeps at least 57.9 degrees. The trim DAC, the monitor and the time-out do not see the change,
and their figures match the second run. The phase2 bench's operating point at one crossing still
converges only through ngspice's transient fallback, and its figures are within their rows.


A fourth run (``make corners`` on the tree of commit 3aa8636, 10 CPU-minutes) took the crossings again
after the VDDL monitor gained its held and default forces and the time-out its larger units and 1.5 pF.
All 20 rows are met, and only the monitor and time-out figures moved:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - monitor_margin
     - at least 0.03 V
     - 0.337 V
     - ss_4v50_0c_rc_low
   * - monitor_rise
     - at most 1.6 V
     - 1.551 V
     - ss_5v50_0c
   * - clock_stop_short
     - at most 150 us
     - 110.2 us
     - ss_5v50_0c, clock stopped in phase 1
   * - timeout_expiry
     - 80 to 150 us
     - 102.1 to 128.2 us
     - ff_4v50_70c to ss_5v50_0c
   * - supply_case_current
     - within 10 nA
     - -3.91 nA
     - ff_4v50_70c, clock stopped in phase 1

The supply bench's sag, VREF-absent and IBIAS-absent cases were not run at the crossings; the study
holds only the rows listed above.

A fifth run (``signoff sim studies/bucbal_crossings.toml monitor supply`` on the tree of commit 97b00d5,
2.6 CPU-minutes) took the monitor and the stopped-clock case again after the VDDL monitor's mirrors,
comparator and hysteresis were resized for mismatch. The other blocks did not change and were not run
again. All five rows are met:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - monitor_margin
     - at least 0.03 V
     - 0.313 V
     - ss_5v50_0c
   * - monitor_rise
     - at most 1.6 V
     - 1.532 V
     - ss_5v50_0c
   * - clock_stop_short
     - at most 150 us
     - 110.2 us
     - ss_5v50_0c, clock stopped in phase 1
   * - timeout_expiry
     - 80 to 150 us
     - 102.0 to 128.2 us
     - ff_4v50_70c to ss_5v50_0c
   * - supply_case_current
     - within 10 nA
     - -3.95 nA
     - ff_4v50_70c, clock stopped in phase 1

The monitor's mismatch rows were not run at the crossings.
