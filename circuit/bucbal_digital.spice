* Bucbal logic in d_cosim, with the kit's buffers on its outputs
.subckt bucbal_digital VDDL VSS CLK RST_N TRIG AMP0 AMP1 AMP2 AMP3 AMP4 AMP5 AMP6 CAL TRIM_LOAD
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 COMPARATOR FORCED SOURCE_ON0 SOURCE_ON1 SOURCE_ON2 SOURCE_ON3 SOURCE_ON4
+ SOURCE_ON5 SOURCE_ON6 SINK_ON OTA_ON SAMPLE SOURCE_TO_A B_TO_SINK SUPPLY_TO_B A_TO_SINK SHORT_OPEN
+ SOURCE_TO_SINK DUMP REPLICA MAG0 MAG1 MAG2 MAG3 ADD REMOVE INTEGRATE RESET COMPARATOR_ON STROBE
+ BUSY CAL_DONE MISSED FAULT TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4

* Input and wire load of each pin
CCLK CLK VSS 5f
CRST_N RST_N VSS 5f
CTRIG TRIG VSS 5f
CAMP0 AMP0 VSS 5f
CAMP1 AMP1 VSS 5f
CAMP2 AMP2 VSS 5f
CAMP3 AMP3 VSS 5f
CAMP4 AMP4 VSS 5f
CAMP5 AMP5 VSS 5f
CAMP6 AMP6 VSS 5f
CCAL CAL VSS 5f
CTRIM_LOAD TRIM_LOAD VSS 5f
CTRIM0 TRIM0 VSS 5f
CTRIM1 TRIM1 VSS 5f
CTRIM2 TRIM2 VSS 5f
CTRIM3 TRIM3 VSS 5f
CTRIM4 TRIM4 VSS 5f
CCOMPARATOR COMPARATOR VSS 5f
CFORCED FORCED VSS 5f

* Inputs
Ainputs [ CLK RST_N TRIG AMP0 AMP1 AMP2 AMP3 AMP4 AMP5 AMP6 CAL TRIM_LOAD TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 COMPARATOR FORCED]
+ [ clk_d rst_n_d trig_d amp0_d amp1_d amp2_d amp3_d amp4_d amp5_d amp6_d cal_d trim_load_d trim0_d
+ trim1_d trim2_d trim3_d trim4_d comparator_d forced_d] bucbal_digital_in
.model bucbal_digital_in adc_bridge in_low=0.7 in_high=0.9

* Logic
Alogic [ clk_d rst_n_d trig_d amp6_d amp5_d amp4_d amp3_d amp2_d amp1_d amp0_d cal_d trim_load_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d comparator_d forced_d]
+ [ source_on6_d source_on5_d source_on4_d source_on3_d source_on2_d source_on1_d source_on0_d
+ sink_on_d ota_on_d sample_d source_to_a_d b_to_sink_d phase2_d short_open_d
+ source_to_sink_d dump_d replica_d mag3_d mag2_d mag1_d mag0_d add_d remove_d integrate_d reset_d
+ comparator_on_d strobe_d busy_d cal_done_d missed_d fault_d trim_out4_d] bucbal_logic
.model bucbal_logic d_cosim simulation="$ROOT/build/logic/bucbal_logic_cosim.so"

* Outputs
* SUPPLY_TO_B and A_TO_SINK share one logic output and have a buffer each, and TRIM_OUT[3:0]
* follows the MAG bits.
Aoutputs [ source_on0_d source_on1_d source_on2_d source_on3_d source_on4_d source_on5_d
+ source_on6_d sink_on_d ota_on_d sample_d source_to_a_d b_to_sink_d phase2_d phase2_d
+ short_open_d source_to_sink_d dump_d replica_d mag0_d mag1_d mag2_d mag3_d add_d remove_d
+ integrate_d reset_d comparator_on_d strobe_d busy_d cal_done_d missed_d fault_d mag0_d
+ mag1_d mag2_d mag3_d trim_out4_d]
+ [ source_on0_a source_on1_a source_on2_a source_on3_a source_on4_a source_on5_a source_on6_a
+ sink_on_a ota_on_a sample_a source_to_a_a b_to_sink_a supply_to_b_a a_to_sink_a short_open_a
+ source_to_sink_a dump_a replica_a mag0_a mag1_a mag2_a mag3_a add_a remove_a integrate_a reset_a
+ comparator_on_a strobe_a busy_a cal_done_a missed_a fault_a trim_out0_a trim_out1_a trim_out2_a
+ trim_out3_a trim_out4_a] bucbal_digital_out
.model bucbal_digital_out dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n

XSOURCE_ON0 source_on0_a VSS VSS VDDL VDDL SOURCE_ON0 sky130_fd_sc_hd__buf_1
XSOURCE_ON1 source_on1_a VSS VSS VDDL VDDL SOURCE_ON1 sky130_fd_sc_hd__buf_1
XSOURCE_ON2 source_on2_a VSS VSS VDDL VDDL SOURCE_ON2 sky130_fd_sc_hd__buf_1
XSOURCE_ON3 source_on3_a VSS VSS VDDL VDDL SOURCE_ON3 sky130_fd_sc_hd__buf_1
XSOURCE_ON4 source_on4_a VSS VSS VDDL VDDL SOURCE_ON4 sky130_fd_sc_hd__buf_1
XSOURCE_ON5 source_on5_a VSS VSS VDDL VDDL SOURCE_ON5 sky130_fd_sc_hd__buf_1
XSOURCE_ON6 source_on6_a VSS VSS VDDL VDDL SOURCE_ON6 sky130_fd_sc_hd__buf_1
XSINK_ON sink_on_a VSS VSS VDDL VDDL SINK_ON sky130_fd_sc_hd__buf_1
XOTA_ON ota_on_a VSS VSS VDDL VDDL OTA_ON sky130_fd_sc_hd__buf_1
XSAMPLE sample_a VSS VSS VDDL VDDL SAMPLE sky130_fd_sc_hd__buf_1
XSOURCE_TO_A source_to_a_a VSS VSS VDDL VDDL SOURCE_TO_A sky130_fd_sc_hd__buf_1
XB_TO_SINK b_to_sink_a VSS VSS VDDL VDDL B_TO_SINK sky130_fd_sc_hd__buf_1
XSUPPLY_TO_B supply_to_b_a VSS VSS VDDL VDDL SUPPLY_TO_B sky130_fd_sc_hd__buf_1
XA_TO_SINK a_to_sink_a VSS VSS VDDL VDDL A_TO_SINK sky130_fd_sc_hd__buf_1
XSHORT_OPEN short_open_a VSS VSS VDDL VDDL SHORT_OPEN sky130_fd_sc_hd__buf_1
XSOURCE_TO_SINK source_to_sink_a VSS VSS VDDL VDDL SOURCE_TO_SINK sky130_fd_sc_hd__buf_1
XDUMP dump_a VSS VSS VDDL VDDL DUMP sky130_fd_sc_hd__buf_1
XREPLICA replica_a VSS VSS VDDL VDDL REPLICA sky130_fd_sc_hd__buf_1
XMAG0 mag0_a VSS VSS VDDL VDDL MAG0 sky130_fd_sc_hd__buf_1
XMAG1 mag1_a VSS VSS VDDL VDDL MAG1 sky130_fd_sc_hd__buf_1
XMAG2 mag2_a VSS VSS VDDL VDDL MAG2 sky130_fd_sc_hd__buf_1
XMAG3 mag3_a VSS VSS VDDL VDDL MAG3 sky130_fd_sc_hd__buf_1
XADD add_a VSS VSS VDDL VDDL ADD sky130_fd_sc_hd__buf_1
XREMOVE remove_a VSS VSS VDDL VDDL REMOVE sky130_fd_sc_hd__buf_1
XINTEGRATE integrate_a VSS VSS VDDL VDDL INTEGRATE sky130_fd_sc_hd__buf_1
XRESET reset_a VSS VSS VDDL VDDL RESET sky130_fd_sc_hd__buf_1
XCOMPARATOR_ON comparator_on_a VSS VSS VDDL VDDL COMPARATOR_ON sky130_fd_sc_hd__buf_1
XSTROBE strobe_a VSS VSS VDDL VDDL STROBE sky130_fd_sc_hd__buf_1
XBUSY busy_a VSS VSS VDDL VDDL BUSY sky130_fd_sc_hd__buf_1
XCAL_DONE cal_done_a VSS VSS VDDL VDDL CAL_DONE sky130_fd_sc_hd__buf_1
XMISSED missed_a VSS VSS VDDL VDDL MISSED sky130_fd_sc_hd__buf_1
XFAULT fault_a VSS VSS VDDL VDDL FAULT sky130_fd_sc_hd__buf_1
XTRIM_OUT0 trim_out0_a VSS VSS VDDL VDDL TRIM_OUT0 sky130_fd_sc_hd__buf_1
XTRIM_OUT1 trim_out1_a VSS VSS VDDL VDDL TRIM_OUT1 sky130_fd_sc_hd__buf_1
XTRIM_OUT2 trim_out2_a VSS VSS VDDL VDDL TRIM_OUT2 sky130_fd_sc_hd__buf_1
XTRIM_OUT3 trim_out3_a VSS VSS VDDL VDDL TRIM_OUT3 sky130_fd_sc_hd__buf_1
XTRIM_OUT4 trim_out4_a VSS VSS VDDL VDDL TRIM_OUT4 sky130_fd_sc_hd__buf_1
.ends
