* Schmitt stage and detector of clamp_lv swept alone, for the on-time hand check
.lib @LIB@ @PROCESS@
.temp @TEMP@

* Schmitt stage with d swept up from VSS, so run starts high and the sweep
* follows the upper branch to its fold
Vdd vdd 0 @V@
Vd d 0 0
Xtrigger_n hold d 0 0 sky130_fd_pr__nfet_01v8 w=@TN_W@ l=@TN_L@
Xtrigger_series run d hold 0 sky130_fd_pr__nfet_01v8 w=@TS_W@ l=@TS_L@
Xtrigger_feedback vdd run hold 0 sky130_fd_pr__nfet_01v8 w=@TF_W@ l=@TF_L@
Xtrigger_p run d vdd vdd sky130_fd_pr__pfet_01v8 w=@TP_W@ l=@TP_L@

* Detector with x swept
Vdetect xd 0 0
Xdetect_p o1 xd vdd vdd sky130_fd_pr__pfet_01v8 w=@DETECT_W@ l=@DETECT_L@ m=@DETECT_FINGERS@
Xdetect_n o1 xd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4

* Pull-down with its gate on the rail and the discharge gate at the rail
Vb b 0 @V@
Vgate gate 0 @V@
Xpulldown gate b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=@PULLDOWN_FINGERS@

.control
option threads=1
dc Vd 0 @V@ 0.0005
meas dc share_d when v(run)=@HALF@ fall=1
dc Vdetect 0 @V@ 0.0005
meas dc reset_x when v(o1)=@HALF@ fall=1
op
let pulldown_a = -i(Vgate)
echo "pulldown_a = $&pulldown_a"
.endc
.end
