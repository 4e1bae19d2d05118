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
