* bucbal core: hold OTA, sample switch, hold capacitor and sink
.subckt bucbal_core VDDA VSS VREF SNK SENSE HOLD IOTA ISINK OTA_ON OTA_ON_B SAMPLE SAMPLE_B SINK_ON SINK_ON_B
xota VDDA VSS SENSE VREF OUT IOTA OTA_ON OTA_ON_B bucbal_hold_ota
xhold VSS OUT HOLD SAMPLE SAMPLE_B bucbal_hold
xsink VDDA VSS SNK HOLD ISINK SINK_ON SINK_ON_B bucbal_sink
.ends bucbal_core
