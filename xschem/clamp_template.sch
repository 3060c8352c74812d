v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clamp_lv: RC-triggered rail clamp from VDD to VSS} -120 -820 0 0 0.5 0.5 {}
T {Sizes are filled in from the sizer's sizes.tcl by xschem/write_schematic.tcl} -120 -770 0 0 0.3 0.3 {}
T {Detection} -40 -700 0 0 0.4 0.4 {}
T {Timer} 380 -700 0 0 0.4 0.4 {}
T {Schmitt trigger and buffer} 740 -700 0 0 0.4 0.4 {}
T {NAND of x and done} 1140 -700 0 0 0.4 0.4 {}
T {Inverters} 1560 -700 0 0 0.4 0.4 {}
T {Discharge} 1940 -700 0 0 0.4 0.4 {}
T {R_delay is drawn as <<r_delay.segments>> equal pieces in series} 340 -100 0 0 0.25 0.25 {}
N -120 -600 40 -600 {lab=VDD}
N 40 -600 220 -600 {lab=VDD}
N 220 -600 400 -600 {lab=VDD}
N 400 -600 600 -600 {lab=VDD}
N 600 -600 800 -600 {lab=VDD}
N 800 -600 920 -600 {lab=VDD}
N 920 -600 1040 -600 {lab=VDD}
N 1040 -600 1220 -600 {lab=VDD}
N 1220 -600 1420 -600 {lab=VDD}
N 1420 -600 1620 -600 {lab=VDD}
N 1620 -600 1820 -600 {lab=VDD}
N 1820 -600 1960 -600 {lab=VDD}
N 1960 -600 2120 -600 {lab=VDD}
N -120 0 40 0 {lab=VSS}
N 40 0 220 0 {lab=VSS}
N 220 0 600 0 {lab=VSS}
N 600 0 800 0 {lab=VSS}
N 800 0 1040 0 {lab=VSS}
N 1040 0 1220 0 {lab=VSS}
N 1220 0 1620 0 {lab=VSS}
N 1620 0 1820 0 {lab=VSS}
N 1820 0 2120 0 {lab=VSS}
N 40 -600 40 -530 {lab=VDD}
N 40 -470 40 -360 {lab=x}
N 40 -360 40 -170 {lab=x}
N 40 -110 40 0 {lab=VSS}
N 40 -360 180 -360 {lab=x}
N 180 -420 180 -360 {lab=x}
N 180 -360 180 -300 {lab=x}
N 220 -600 220 -450 {lab=VDD}
N 220 -390 220 -360 {lab=o1}
N 220 -360 220 -330 {lab=o1}
N 220 -270 220 0 {lab=VSS}
N 220 -360 320 -360 {lab=o1}
N 320 -360 320 -300 {lab=o1}
N 320 -300 560 -300 {lab=o1}
N 400 -600 400 -530 {lab=VDD}
N 600 -600 600 -530 {lab=VDD}
N 400 -470 400 -440 {lab=d}
N 600 -470 600 -440 {lab=d}
N 400 -440 600 -440 {lab=d}
N 600 -440 600 -330 {lab=d}
N 600 -270 600 0 {lab=VSS}
N 600 -440 740 -440 {lab=d}
N 740 -480 760 -480 {lab=d}
N 740 -300 760 -300 {lab=d}
N 740 -160 760 -160 {lab=d}
N 740 -480 740 -440 {lab=d}
N 740 -440 740 -300 {lab=d}
N 740 -300 740 -160 {lab=d}
N 800 -600 800 -510 {lab=VDD}
N 800 -450 800 -390 {lab=run}
N 800 -390 800 -330 {lab=run}
N 800 -270 800 -230 {lab=hold}
N 800 -230 800 -190 {lab=hold}
N 800 -130 800 0 {lab=VSS}
N 800 -390 880 -390 {lab=run}
N 880 -390 880 -260 {lab=run}
N 800 -230 920 -230 {lab=hold}
N 920 -600 920 -290 {lab=VDD}
N 1000 -480 1000 -390 {lab=run}
N 1000 -390 1000 -300 {lab=run}
N 1040 -600 1040 -510 {lab=VDD}
N 1040 -450 1040 -390 {lab=done}
N 1040 -390 1040 -330 {lab=done}
N 1040 -270 1040 0 {lab=VSS}
N 1220 -600 1220 -510 {lab=VDD}
N 1420 -600 1420 -510 {lab=VDD}
N 1220 -450 1220 -400 {lab=a}
N 1420 -450 1420 -400 {lab=a}
N 1220 -400 1420 -400 {lab=a}
N 1220 -400 1220 -330 {lab=a}
N 1220 -270 1220 -230 {lab=stack}
N 1220 -230 1220 -190 {lab=stack}
N 1220 -130 1220 0 {lab=VSS}
N 1140 -480 1180 -480 {lab=x}
N 1140 -300 1180 -300 {lab=x}
N 1140 -480 1140 -390 {lab=x}
N 1140 -390 1140 -300 {lab=x}
N 1320 -480 1380 -480 {lab=done}
N 1120 -160 1180 -160 {lab=done}
N 1420 -400 1580 -400 {lab=a}
N 1580 -460 1580 -400 {lab=a}
N 1580 -400 1580 -280 {lab=a}
N 1620 -600 1620 -490 {lab=VDD}
N 1620 -250 1620 0 {lab=VSS}
N 1620 -430 1620 -370 {lab=b}
N 1620 -370 1620 -310 {lab=b}
N 1620 -370 1780 -370 {lab=b}
N 1780 -460 1780 -370 {lab=b}
N 1780 -370 1780 -280 {lab=b}
N 1820 -600 1820 -490 {lab=VDD}
N 1820 -250 1820 0 {lab=VSS}
N 1820 -430 1820 -370 {lab=gate}
N 1820 -370 1820 -310 {lab=gate}
N 1820 -370 1960 -370 {lab=gate}
N 1960 -600 1960 -530 {lab=VDD}
N 1960 -470 1960 -370 {lab=gate}
N 1960 -370 2080 -370 {lab=gate}
N 2120 -600 2120 -400 {lab=VDD}
N 2120 -340 2120 0 {lab=VSS}
C {devices/iopin.sym} -120 -600 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -120 0 2 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 -500 2 1 {name=R_detect
L=<<r_detect.l>>
model=<<r_detect.model>>
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -140 0 0 {name=C_detect
model=<<c_detect.model>>
W=<<c_detect.w>>
L=<<c_detect.l>>
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 40 -360 0 0 {name=l2 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=M_detect_p
W=<<detect_p.w>>
L=<<detect_p.l>>
nf=1
mult=<<detect_p.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<detect_p.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M_detect_n
W=<<detect_n.w>>
L=<<detect_n.l>>
nf=1
mult=<<detect_n.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<detect_n.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l5 lab=o1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -500 2 1 {name=R_delay
L=<<r_delay.l>>
model=<<r_delay.model>>
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -500 2 1 {name=C_delay
model=<<c_delay.model>>
W=<<c_delay.w>>
L=<<c_delay.l>>
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 600 -440 0 1 {name=l7 lab=d}
C {sky130_fd_pr/nfet_01v8.sym} 580 -300 0 0 {name=M_switch
W=<<switch.w>>
L=<<switch.l>>
nf=1
mult=<<switch.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<switch.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 600 -300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 -480 0 0 {name=M_trigger_p
W=<<trigger_p.w>>
L=<<trigger_p.l>>
nf=1
mult=<<trigger_p.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<trigger_p.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 800 -480 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 -300 0 0 {name=M_trigger_series
W=<<trigger_series.w>>
L=<<trigger_series.l>>
nf=1
mult=<<trigger_series.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<trigger_series.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -160 0 0 {name=M_trigger_n
W=<<trigger_n.w>>
L=<<trigger_n.l>>
nf=1
mult=<<trigger_n.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<trigger_n.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 800 -160 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=M_trigger_feedback
W=<<trigger_feedback.w>>
L=<<trigger_feedback.l>>
nf=1
mult=<<trigger_feedback.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<trigger_feedback.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 800 -390 0 0 {name=l29 lab=run}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l30 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -480 0 0 {name=M_buffer_p
W=<<buffer_p.w>>
L=<<buffer_p.l>>
nf=1
mult=<<buffer_p.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<buffer_p.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 1040 -480 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -300 0 0 {name=M_buffer_n
W=<<buffer_n.w>>
L=<<buffer_n.l>>
nf=1
mult=<<buffer_n.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<buffer_n.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1000 -390 0 0 {name=l33 lab=run}
C {devices/lab_pin.sym} 1040 -390 0 1 {name=l34 lab=done}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -480 0 0 {name=M_nand_px
W=<<nand_px.w>>
L=<<nand_px.l>>
nf=1
mult=<<nand_px.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<nand_px.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -480 0 0 {name=M_nand_pd
W=<<nand_pd.w>>
L=<<nand_pd.l>>
nf=1
mult=<<nand_pd.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<nand_pd.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M_nand_nx
W=<<nand_nx.w>>
L=<<nand_nx.l>>
nf=1
mult=<<nand_nx.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<nand_nx.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=M_nand_nd
W=<<nand_nd.w>>
L=<<nand_nd.l>>
nf=1
mult=<<nand_nd.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<nand_nd.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l13 lab=stack}
C {devices/lab_pin.sym} 1140 -390 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l15 lab=done}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=l16 lab=done}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l17 lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -460 0 0 {name=M_inv_p
W=<<inv_p.w>>
L=<<inv_p.l>>
nf=1
mult=<<inv_p.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<inv_p.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -460 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -280 0 0 {name=M_inv_n
W=<<inv_n.w>>
L=<<inv_n.l>>
nf=1
mult=<<inv_n.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<inv_n.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l20 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -460 0 0 {name=M_pullup
W=<<pullup.w>>
L=<<pullup.l>>
nf=1
mult=<<pullup.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<pullup.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -460 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -280 0 0 {name=M_pulldown
W=<<pulldown.w>>
L=<<pulldown.l>>
nf=1
mult=<<pulldown.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<pulldown.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l23 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -500 2 1 {name=C_couple
model=<<c_couple.model>>
W=<<c_couple.w>>
L=<<c_couple.l>>
MF=1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -370 0 0 {name=M_discharge
W=<<discharge.w>>
L=<<discharge.l>>
nf=1
mult=<<discharge.fingers>>
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=<<discharge.model>>
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l24 lab=VSS}
