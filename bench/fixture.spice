* Channel fixture: supplies, bench bias, electrode and clock around the whole channel
.param vdda_start={vdd} t_vdda=1u vddl_start={vddl} t_vddl_on=1u t_vddl_off=1 vddl_end={vddl} t_reset=10u
vvdda vdda 0 pwl(0 {vdda_start} {t_vdda} {vdda_start} {t_vdda+10u} {vdd})
vvddl vddl_source 0 pwl(0 {vddl_start} {t_vddl_on} {vddl_start} {t_vddl_on+5u} {vddl} {t_vddl_off} {vddl} {t_vddl_off+1u} {vddl_end})

* two optional 1 us sags of VDDL, to vddl_sag, starting at t_sag1 and t_sag2
.param t_sag1=10 t_sag2=20 vddl_sag=1.3 sag={vddl-vddl_sag}
vsag vddl vddl_source pwl(0 0 {t_sag1} 0 {t_sag1+100n} {-sag} {t_sag1+1.1u} {-sag} {t_sag1+1.2u} 0
+ {t_sag2} 0 {t_sag2+100n} {-sag} {t_sag2+1.1u} {-sag} {t_sag2+1.2u} 0)

* bias from the bench, each through its source impedance
iibias vdda ibias 1u
ribias vdda ibias 1g
iiref iref 0 0.5u
riref iref 0 1g
vvref vref_source 0 1.6
rvref vref_source vref 10k

* Randles electrode, with the current sensed in its series resistor
vsense ea ea_series 0
rseries ea_series dl 20k
cdl dl eb 15n
rfaradaic dl eb 10meg
cpad_a ea 0 1p
cpad_b eb 0 1p

* 250 kHz clock and reset, 2 ns edges through 50 ohm
vclk clk_drive 0 pulse(0 {vddl} 2u 2n 2n 1.998u 4u)
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {vddl})
rrst rst_drive rst_n 50

* logic inputs, each driven by the bench through 50 ohm
rtrig trig_drive trig 50
rcal cal_drive cal 50
rload load_drive trim_load 50
ramp0 amp0_drive amp0 50
ramp1 amp1_drive amp1 50
ramp2 amp2_drive amp2 50
ramp3 amp3_drive amp3 50
ramp4 amp4_drive amp4 50
ramp5 amp5_drive amp5 50
ramp6 amp6_drive amp6 50
rtrim0 trim0_drive trim0 50
rtrim1 trim1_drive trim1 50
rtrim2 trim2_drive trim2 50
rtrim3 trim3_drive trim3 50
rtrim4 trim4_drive trim4 50

xchan vdda vddl 0 ea eb iref ibias vref clk rst_n trig amp0 amp1 amp2 amp3 amp4 amp5 amp6
+ cal trim_load trim0 trim1 trim2 trim3 trim4 busy cal_done missed fault trim_out0 trim_out1 trim_out2 trim_out3 trim_out4
+ bucbal_channel

* status outputs load the kit buffers as a pad driver would
cbusy busy 0 5f
ccal_done cal_done 0 5f
cmissed missed 0 5f
cfault fault 0 5f
ctrim_out0 trim_out0 0 5f
ctrim_out1 trim_out1 0 5f
ctrim_out2 trim_out2 0 5f
ctrim_out3 trim_out3 0 5f
ctrim_out4 trim_out4 0 5f
