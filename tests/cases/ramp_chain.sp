* clamp_lv written device by device from the sizes, on the ramp bench, with
* the diffusion of the kit's xschem symbols
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @KIT@/continuous/parameters_fet_@PROCESS@.spice
.include @KIT@/continuous/parameters_res_@RES@.spice
.include @KIT@/continuous/parameters_cap_@CAP@.spice
.include @KIT@/continuous/models_global.spice
.include @KIT@/continuous/models_fet.spice
.include @KIT@/continuous/models_bjt.spice
.include @KIT@/continuous/models_diodes.spice
.include @KIT@/continuous/models_resistors.spice
.include @KIT@/continuous/models_capacitors.spice
.include @KIT@/corners/@PROCESS@.spice
.include @KIT@/corners/@PROCESS@/specialized_cells.spice
.include @KIT@/rescap/res_@RES@__cap_@CAP@.spice
.include @KIT@/rescap/res_@RES@__cap_@CAP@__lin.spice
.temp @TEMP@

* Detection
XR_detect vdd x 0 sky130_fd_pr__res_xhigh_po_0p35 L=@R_DETECT@ mult=1
XC_detect x 0 sky130_fd_pr__cap_mim_m3_1 W=@C_DETECT@ L=@C_DETECT@ MF=1
Xdetect_p o1 x vdd vdd sky130_fd_pr__pfet_01v8 w=@DETECT_P_W@ l=@DETECT_P_L@ ad={0.29*@DETECT_P_W@} as={0.29*@DETECT_P_W@} pd={2*(@DETECT_P_W@+0.29)} ps={2*(@DETECT_P_W@+0.29)} m=@DETECT_P_M@
Xdetect_n o1 x 0 0 sky130_fd_pr__nfet_01v8 w=@DETECT_N_W@ l=@DETECT_N_L@ ad={0.29*@DETECT_N_W@} as={0.29*@DETECT_N_W@} pd={2*(@DETECT_N_W@+0.29)} ps={2*(@DETECT_N_W@+0.29)} m=@DETECT_N_M@

* Timer
XR_delay vdd d 0 sky130_fd_pr__res_xhigh_po_0p35 L=@R_DELAY@ mult=1
XC_delay d vdd sky130_fd_pr__cap_mim_m3_1 W=@C_DELAY@ L=@C_DELAY@ MF=1
Xswitch d o1 0 0 sky130_fd_pr__nfet_01v8 w=@SWITCH_W@ l=@SWITCH_L@ ad={0.29*@SWITCH_W@} as={0.29*@SWITCH_W@} pd={2*(@SWITCH_W@+0.29)} ps={2*(@SWITCH_W@+0.29)} m=@SWITCH_M@

* Schmitt stage on d and its buffer
Xtrigger_p run d vdd vdd sky130_fd_pr__pfet_01v8 w=@TRIGGER_P_W@ l=@TRIGGER_P_L@ ad={0.29*@TRIGGER_P_W@} as={0.29*@TRIGGER_P_W@} pd={2*(@TRIGGER_P_W@+0.29)} ps={2*(@TRIGGER_P_W@+0.29)} m=@TRIGGER_P_M@
Xtrigger_series run d hold 0 sky130_fd_pr__nfet_01v8 w=@TRIGGER_SERIES_W@ l=@TRIGGER_SERIES_L@ ad={0.29*@TRIGGER_SERIES_W@} as={0.29*@TRIGGER_SERIES_W@} pd={2*(@TRIGGER_SERIES_W@+0.29)} ps={2*(@TRIGGER_SERIES_W@+0.29)} m=@TRIGGER_SERIES_M@
Xtrigger_n hold d 0 0 sky130_fd_pr__nfet_01v8 w=@TRIGGER_N_W@ l=@TRIGGER_N_L@ ad={0.29*@TRIGGER_N_W@} as={0.29*@TRIGGER_N_W@} pd={2*(@TRIGGER_N_W@+0.29)} ps={2*(@TRIGGER_N_W@+0.29)} m=@TRIGGER_N_M@
Xtrigger_feedback vdd run hold 0 sky130_fd_pr__nfet_01v8 w=@TRIGGER_FEEDBACK_W@ l=@TRIGGER_FEEDBACK_L@ ad={0.29*@TRIGGER_FEEDBACK_W@} as={0.29*@TRIGGER_FEEDBACK_W@} pd={2*(@TRIGGER_FEEDBACK_W@+0.29)} ps={2*(@TRIGGER_FEEDBACK_W@+0.29)} m=@TRIGGER_FEEDBACK_M@
Xbuffer_p done run vdd vdd sky130_fd_pr__pfet_01v8_lvt w=@BUFFER_P_W@ l=@BUFFER_P_L@ ad={0.29*@BUFFER_P_W@} as={0.29*@BUFFER_P_W@} pd={2*(@BUFFER_P_W@+0.29)} ps={2*(@BUFFER_P_W@+0.29)} m=@BUFFER_P_M@
Xbuffer_n done run 0 0 sky130_fd_pr__nfet_01v8 w=@BUFFER_N_W@ l=@BUFFER_N_L@ ad={0.29*@BUFFER_N_W@} as={0.29*@BUFFER_N_W@} pd={2*(@BUFFER_N_W@+0.29)} ps={2*(@BUFFER_N_W@+0.29)} m=@BUFFER_N_M@

* Driver
Xnand_px a x vdd vdd sky130_fd_pr__pfet_01v8 w=@NAND_PX_W@ l=@NAND_PX_L@ ad={0.29*@NAND_PX_W@} as={0.29*@NAND_PX_W@} pd={2*(@NAND_PX_W@+0.29)} ps={2*(@NAND_PX_W@+0.29)} m=@NAND_PX_M@
Xnand_pd a done vdd vdd sky130_fd_pr__pfet_01v8 w=@NAND_PD_W@ l=@NAND_PD_L@ ad={0.29*@NAND_PD_W@} as={0.29*@NAND_PD_W@} pd={2*(@NAND_PD_W@+0.29)} ps={2*(@NAND_PD_W@+0.29)} m=@NAND_PD_M@
Xnand_nx a x stack 0 @NAND_NX_MODEL@ w=@NAND_NX_W@ l=@NAND_NX_L@ ad={0.29*@NAND_NX_W@} as={0.29*@NAND_NX_W@} pd={2*(@NAND_NX_W@+0.29)} ps={2*(@NAND_NX_W@+0.29)} m=@NAND_NX_M@
Xnand_nd stack done 0 0 @NAND_ND_MODEL@ w=@NAND_ND_W@ l=@NAND_ND_L@ ad={0.29*@NAND_ND_W@} as={0.29*@NAND_ND_W@} pd={2*(@NAND_ND_W@+0.29)} ps={2*(@NAND_ND_W@+0.29)} m=@NAND_ND_M@
Xinv_p b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=@INV_P_W@ l=@INV_P_L@ ad={0.29*@INV_P_W@} as={0.29*@INV_P_W@} pd={2*(@INV_P_W@+0.29)} ps={2*(@INV_P_W@+0.29)} m=@INV_P_M@
Xinv_n b a 0 0 sky130_fd_pr__nfet_01v8 w=@INV_N_W@ l=@INV_N_L@ ad={0.29*@INV_N_W@} as={0.29*@INV_N_W@} pd={2*(@INV_N_W@+0.29)} ps={2*(@INV_N_W@+0.29)} m=@INV_N_M@
Xpullup gate b vdd vdd sky130_fd_pr__pfet_01v8 w=@PULLUP_W@ l=@PULLUP_L@ ad={0.29*@PULLUP_W@} as={0.29*@PULLUP_W@} pd={2*(@PULLUP_W@+0.29)} ps={2*(@PULLUP_W@+0.29)} m=@PULLUP_M@
Xpulldown gate b 0 0 sky130_fd_pr__nfet_01v8 w=@PULLDOWN_W@ l=@PULLDOWN_L@ ad={0.29*@PULLDOWN_W@} as={0.29*@PULLDOWN_W@} pd={2*(@PULLDOWN_W@+0.29)} ps={2*(@PULLDOWN_W@+0.29)} m=@PULLDOWN_M@
XC_couple gate vdd sky130_fd_pr__cap_mim_m3_1 W=@C_COUPLE@ L=@C_COUPLE@ MF=1
Xdischarge vdd_drain gate 0 0 sky130_fd_pr__nfet_01v8 w=@DISCHARGE_W@ l=@DISCHARGE_L@ ad={0.29*@DISCHARGE_W@} as={0.29*@DISCHARGE_W@} pd={2*(@DISCHARGE_W@+0.29)} ps={2*(@DISCHARGE_W@+0.29)} m=@DISCHARGE_M@

* Ramp bench, the pin current through the discharge device alone
Vramp vdd 0 PWL(0 0 1u 1.95 2u 1.95)
Vsense vdd vdd_drain 0
.options method=gear reltol=1e-5 klu

.control
option threads=1
tran 5n 1.5u
let idd_ma = i(vsense) * 1e3
meas tran peak_ma max idd_ma
.endc
.end
