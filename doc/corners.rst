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
(the VDDL monitor against the lowest VDDL at which a shifter switches) and supply (the clock stopped
in phase 1, which the phase time-out ends). Each row holds the limit it has in the channel's
configuration.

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

The hold loop through the electrode keeps 44.95 degrees at full scale at slow, 0 C and 5.5 V, 0.05 degree
short of the row, and it is listed in signoff/pending (loop_margin_crossing). The margin there is set by
the zero resistor and the hold capacitor of the drawn core, so a mend means a change of the core's layout.
The phase2 bench's operating point at one crossing converged only through ngspice's transient fallback
(a note of the run); its figures are within their rows. The trim DAC's start-up current reads 655 to
680 nA, the 44 nA steps times 15, at every crossing and both ramps.
