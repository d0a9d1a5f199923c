* transistor core of the class-E PA: driver, switch, C1 bank, load trim, sense, latch and divider
.subckt pa_core RF_IN EN B0 B1 B2 B3 T0 T1 LAT_EN DEC CLK_CAL DRAIN NODE_A RF_OUT VD VDD VSS
xdrv RF_IN EN g_pre tap ck_div VDD VSS pa_drv
xdrv_out g_pre gate VDD VSS pa_drv_out
xsw DRAIN gate VSS pa_sw
xbank DRAIN B0 B1 B2 B3 VD VDD VSS pa_bank
xsense DRAIN sns ref EN VD VDD VSS pa_sense
xlatch sns ref tap CLK_CAL LAT_EN DEC VDD VSS pa_latch
xdiv ck_div EN CLK_CAL VDD VSS pa_div16
xltrim NODE_A RF_OUT T0 T1 VD VDD VSS pa_ltrim

* estimated wire loads, 0.2 fF/um of metal
cw_gate gate VSS 60f
cw_pre g_pre VSS 20f
cw_drain DRAIN VSS 80f
cw_sns sns VSS 5f
cw_ref ref VSS 5f
cw_ck ck_div VSS 10f
.ends
