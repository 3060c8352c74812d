* Schmitt stage of clamp_lv over mismatch, for the hand check of its threshold's sigma
.lib @LIB@ tt_mm
.temp 27

* One stage of the sizer's devices, with d driven as a share of the rail
.subckt stage d rail run
Xtrigger_n hold d 0 0 sky130_fd_pr__nfet_01v8 w=@TN_W@ l=@TN_L@
Xtrigger_series run d hold 0 sky130_fd_pr__nfet_01v8 w=@TS_W@ l=@TS_L@
Xtrigger_feedback rail run hold 0 sky130_fd_pr__nfet_01v8 w=@TF_W@ l=@TF_L@
Xtrigger_p run d rail rail sky130_fd_pr__pfet_01v8 w=@TP_W@ l=@TP_L@
.ends

* Every copy draws its own devices. d climbs from VSS to the rail in 20 us,
* slow enough that run falls at the stage's rising threshold.
Vrail rail 0 @V@
Vd d 0 PWL(0 0 20u @V@)
@COPIES@

.control
option threads=1
tran 5n 20u
@MEASURES@
.endc
.end
