* Bucbal channel: every analog block, the level shifters and the logic
.subckt bucbal_channel VDDA VDDL VSS EA EB IREF IBIAS VREF CLK RST_N TRIG AMP0 AMP1 AMP2 AMP3 AMP4 AMP5 AMP6
+ CAL TRIM_LOAD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BUSY CAL_DONE MISSED FAULT TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4

* logic
xdigital VDDL VSS CLK RST_N TRIG AMP0 AMP1 AMP2 AMP3 AMP4 AMP5 AMP6 CAL TRIM_LOAD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 COMPARATOR FORCED_L
+ SOURCE_ON0_L SOURCE_ON1_L SOURCE_ON2_L SOURCE_ON3_L SOURCE_ON4_L SOURCE_ON5_L SOURCE_ON6_L SINK_ON_L OTA_ON_L SAMPLE_L SOURCE_TO_A_L B_TO_SINK_L SUPPLY_TO_B_L A_TO_SINK_L SHORT_OPEN_L SOURCE_TO_SINK_L DUMP_L REPLICA_L MAG0_L MAG1_L MAG2_L MAG3_L ADD_L REMOVE_L INTEGRATE_L RESET_L COMPARATOR_ON_L STROBE_L
+ BUSY CAL_DONE MISSED FAULT TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 bucbal_digital

* safety shifters, forced while VDDL is low or a phase has run too long, until the requests are idle
xmonitor VDDA VSS VDDL VREF ITIMER EXPIRED_B REQUEST_H SINK_ON_H FORCE bucbal_supply_monitor
xdown_force VDDL VSS FORCE FORCED_L bucbal_level_down
xup_source_on0 VDDL VDDA VSS SOURCE_ON0_L FORCE SOURCE_ON0_H SOURCE_ON0_HB bucbal_level_up
xup_source_on1 VDDL VDDA VSS SOURCE_ON1_L FORCE SOURCE_ON1_H SOURCE_ON1_HB bucbal_level_up
xup_source_on2 VDDL VDDA VSS SOURCE_ON2_L FORCE SOURCE_ON2_H SOURCE_ON2_HB bucbal_level_up
xup_source_on3 VDDL VDDA VSS SOURCE_ON3_L FORCE SOURCE_ON3_H SOURCE_ON3_HB bucbal_level_up
xup_source_on4 VDDL VDDA VSS SOURCE_ON4_L FORCE SOURCE_ON4_H SOURCE_ON4_HB bucbal_level_up
xup_source_on5 VDDL VDDA VSS SOURCE_ON5_L FORCE SOURCE_ON5_H SOURCE_ON5_HB bucbal_level_up
xup_source_on6 VDDL VDDA VSS SOURCE_ON6_L FORCE SOURCE_ON6_H SOURCE_ON6_HB bucbal_level_up
xup_ota_on VDDL VDDA VSS OTA_ON_L FORCE OTA_ON_H OTA_ON_HB bucbal_level_up
xup_sample VDDL VDDA VSS SAMPLE_L FORCE SAMPLE_H SAMPLE_HB bucbal_level_up
xup_source_to_a VDDL VDDA VSS SOURCE_TO_A_L FORCE SOURCE_TO_A_H SOURCE_TO_A_HB bucbal_level_up
xup_b_to_sink VDDL VDDA VSS B_TO_SINK_L FORCE B_TO_SINK_H B_TO_SINK_HB bucbal_level_up
xup_supply_to_b VDDL VDDA VSS SUPPLY_TO_B_L FORCE SUPPLY_TO_B_H SUPPLY_TO_B_HB bucbal_level_up
xup_a_to_sink VDDL VDDA VSS A_TO_SINK_L FORCE A_TO_SINK_H A_TO_SINK_HB bucbal_level_up
xup_short_open VDDL VDDA VSS SHORT_OPEN_L FORCE SHORT_OPEN_H SHORT_OPEN_HB bucbal_level_up
xup_source_to_sink VDDL VDDA VSS SOURCE_TO_SINK_L FORCE SOURCE_TO_SINK_H SOURCE_TO_SINK_HB bucbal_level_up
xup_dump VDDL VDDA VSS DUMP_L FORCE DUMP_H DUMP_HB bucbal_level_up
xup_replica VDDL VDDA VSS REPLICA_L FORCE REPLICA_H REPLICA_HB bucbal_level_up

* phase time-out
* The time-out watches the logic's short request through a shifter of its own that is never
* forced, since forcing closes the short and would clear the time-out at once.
xup_request VDDL VDDA VSS SHORT_OPEN_L VSS REQUEST_H REQUEST_HB bucbal_level_up
xtimeout VDDA VSS VREF ITIMER REQUEST_H EXPIRED_B bucbal_timeout

* other shifters
xup_sink_on VDDL VDDA VSS SINK_ON_L VSS SINK_ON_H SINK_ON_HB bucbal_level_up
xup_mag0 VDDL VDDA VSS MAG0_L VSS MAG0_H MAG0_HB bucbal_level_up
xup_mag1 VDDL VDDA VSS MAG1_L VSS MAG1_H MAG1_HB bucbal_level_up
xup_mag2 VDDL VDDA VSS MAG2_L VSS MAG2_H MAG2_HB bucbal_level_up
xup_mag3 VDDL VDDA VSS MAG3_L VSS MAG3_H MAG3_HB bucbal_level_up
xup_add VDDL VDDA VSS ADD_L VSS ADD_H ADD_HB bucbal_level_up
xup_remove VDDL VDDA VSS REMOVE_L VSS REMOVE_H REMOVE_HB bucbal_level_up
xup_integrate VDDL VDDA VSS INTEGRATE_L VSS INTEGRATE_H INTEGRATE_HB bucbal_level_up
xup_reset VDDL VDDA VSS RESET_L VSS RESET_H RESET_HB bucbal_level_up
xup_comparator_on VDDL VDDA VSS COMPARATOR_ON_L VSS COMPARATOR_ON_H COMPARATOR_ON_HB bucbal_level_up
xup_strobe VDDL VDDA VSS STROBE_L VSS STROBE_H STROBE_HB bucbal_level_up
xdown VDDL VSS COMPARATOR_H COMPARATOR bucbal_level_down

* analog
xbias VDDA VSS IBIAS IOTA ISINK ISOURCE ITRIM ICOMP ISTACK ITIMER bucbal_bias
xsource VDDA VSS IREF ISOURCE SOURCE_ON0_H SOURCE_ON1_H SOURCE_ON2_H SOURCE_ON3_H SOURCE_ON4_H SOURCE_ON5_H SOURCE_ON6_H SOURCE_ON0_HB SOURCE_ON1_HB SOURCE_ON2_HB SOURCE_ON3_HB SOURCE_ON4_HB SOURCE_ON5_HB SOURCE_ON6_HB SRC bucbal_source_dac
xcore VDDA VSS VREF SNK SNK HOLD IOTA ISINK OTA_ON_H OTA_ON_HB SAMPLE_H SAMPLE_HB SINK_ON_H SINK_ON_HB bucbal_core
xbridge VDDA VSS VREF SRC SNK EA EB SOURCE_TO_A_H SOURCE_TO_A_HB B_TO_SINK_H B_TO_SINK_HB SUPPLY_TO_B_H SUPPLY_TO_B_HB A_TO_SINK_H A_TO_SINK_HB SHORT_OPEN_H SHORT_OPEN_HB SOURCE_TO_SINK_H SOURCE_TO_SINK_HB DUMP_H DUMP_HB REPLICA_H REPLICA_HB ISTACK HOLD SINK_ON_HB bucbal_bridge
xtrim VDDA VSS ITRIM SNK MAG0_H MAG1_H MAG2_H MAG3_H MAG0_HB MAG1_HB MAG2_HB MAG3_HB ADD_H ADD_HB REMOVE_H REMOVE_HB bucbal_trim_dac
xintegrator VDDA VSS VREF SNK INT INTEGRATE_H INTEGRATE_HB RESET_H RESET_HB bucbal_integrator
xcomparator VDDA VSS INT VREF ICOMP COMPARATOR_ON_H COMPARATOR_ON_HB STROBE_H STROBE_HB COMPARATOR_H bucbal_comparator

* estimated wire loads
cwire_snk SNK VSS 60f
cwire_src SRC VSS 60f
cwire_ea EA VSS 80f
cwire_eb EB VSS 80f
cwire_int INT VSS 30f
.ends bucbal_channel
