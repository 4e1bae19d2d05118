* Integrate switch open, reset closed and comparator off, as in a pulse, for the block fixture
vintegrate integrate_h 0 0
vintegrate_b integrate_hb 0 {vdd}
vreset reset_h 0 {vdd}
vreset_b reset_hb 0 0
vcomparator_on comparator_on_h 0 0
vcomparator_on_b comparator_on_hb 0 {vdd}
vstrobe strobe_h 0 0
vstrobe_b strobe_hb 0 {vdd}
