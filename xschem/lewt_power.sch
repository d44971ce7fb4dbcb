v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 0 0 0 {name=l1 lab=VDDA}
C {iopin.sym} -900 40 0 0 {name=l2 lab=VSSA}
C {ipin.sym} -900 80 0 0 {name=l3 lab=en}
C {ipin.sym} -900 120 0 0 {name=l4 lab=rst_int}
C {ipin.sym} -900 160 0 0 {name=l5 lab=run}
C {opin.sym} -900 200 0 0 {name=l6 lab=ena}
C {opin.sym} -900 240 0 0 {name=l7 lab=enb}
C {opin.sym} -900 280 0 0 {name=l8 lab=rst}
C {opin.sym} -900 320 0 0 {name=l9 lab=rstb}
C {opin.sym} -900 360 0 0 {name=l10 lab=runa}
C {opin.sym} -900 400 0 0 {name=l11 lab=runb}
C {iopin.sym} -900 440 0 0 {name=l12 lab=vbp}
C {iopin.sym} -900 480 0 0 {name=l13 lab=vbv}
C {iopin.sym} -900 520 0 0 {name=l14 lab=vcp}
C {iopin.sym} -900 560 0 0 {name=l15 lab=vbn}
T {============================================================
lewt_power.sch
Control buffers, bias power-down and core start-up
============================================================} -920 -320 0 0 0.35 0.35 {}
T {---- control buffers ----} -340 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MP_enb L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -30 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -280 30 0 1 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 0 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {50 fF in under 5 ns, L=0.25 for leakage} -230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=MN_enb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 150 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 120 0 1 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 180 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -280 150 0 1 {name=l23 sig_type=std_logic lab=VSSA}
T {50 fF in under 5 ns} -230 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=MP_ena L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 300 0 0 {name=l24 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 270 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -280 330 0 1 {name=l26 sig_type=std_logic lab=ena}
C {lab_pin.sym} -280 300 0 1 {name=l27 sig_type=std_logic lab=VDDA}
T {50 fF in under 5 ns, L=0.25 for leakage} -230 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 450 0 0 {name=MN_ena L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 450 0 0 {name=l28 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 420 0 1 {name=l29 sig_type=std_logic lab=ena}
C {lab_pin.sym} -280 480 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -280 450 0 1 {name=l31 sig_type=std_logic lab=VSSA}
T {50 fF in under 5 ns} -230 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 650 0 0 {name=MP_rstb L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 650 0 0 {name=l32 sig_type=std_logic lab=rst_int}
C {lab_pin.sym} -280 620 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -280 680 0 1 {name=l34 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -280 650 0 1 {name=l35 sig_type=std_logic lab=VDDA}
T {50 fF in under 5 ns, L=0.25 for leakage} -230 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 800 0 0 {name=MN_rstb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 800 0 0 {name=l36 sig_type=std_logic lab=rst_int}
C {lab_pin.sym} -280 770 0 1 {name=l37 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -280 830 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -280 800 0 1 {name=l39 sig_type=std_logic lab=VSSA}
T {50 fF in under 5 ns} -230 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 950 0 0 {name=MP_rst L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 950 0 0 {name=l40 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -280 920 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -280 980 0 1 {name=l42 sig_type=std_logic lab=rst}
C {lab_pin.sym} -280 950 0 1 {name=l43 sig_type=std_logic lab=VDDA}
T {50 fF in under 5 ns, L=0.25 for leakage} -230 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1100 0 0 {name=MN_rst L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 1100 0 0 {name=l44 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -280 1070 0 1 {name=l45 sig_type=std_logic lab=rst}
C {lab_pin.sym} -280 1130 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -280 1100 0 1 {name=l47 sig_type=std_logic lab=VSSA}
T {50 fF in under 5 ns} -230 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1300 0 0 {name=MP_runb L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 1300 0 0 {name=l48 sig_type=std_logic lab=run}
C {lab_pin.sym} -280 1270 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -280 1330 0 1 {name=l50 sig_type=std_logic lab=runb}
C {lab_pin.sym} -280 1300 0 1 {name=l51 sig_type=std_logic lab=VDDA}
T {50 fF in under 5 ns, L=0.25 for leakage} -230 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1450 0 0 {name=MN_runb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 1450 0 0 {name=l52 sig_type=std_logic lab=run}
C {lab_pin.sym} -280 1420 0 1 {name=l53 sig_type=std_logic lab=runb}
C {lab_pin.sym} -280 1480 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -280 1450 0 1 {name=l55 sig_type=std_logic lab=VSSA}
T {50 fF in under 5 ns} -230 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1600 0 0 {name=MP_runa L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 1600 0 0 {name=l56 sig_type=std_logic lab=runb}
C {lab_pin.sym} -280 1570 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -280 1630 0 1 {name=l58 sig_type=std_logic lab=runa}
C {lab_pin.sym} -280 1600 0 1 {name=l59 sig_type=std_logic lab=VDDA}
T {50 fF in under 5 ns, L=0.25 for leakage} -230 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1750 0 0 {name=MN_runa L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 1750 0 0 {name=l60 sig_type=std_logic lab=runb}
C {lab_pin.sym} -280 1720 0 1 {name=l61 sig_type=std_logic lab=runa}
C {lab_pin.sym} -280 1780 0 1 {name=l62 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -280 1750 0 1 {name=l63 sig_type=std_logic lab=VSSA}
T {50 fF in under 5 ns} -230 1740 0 0 0.2 0.2 {}
C {capa.sym} 150 2000 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 150 1970 0 1 {name=l64 sig_type=std_logic lab=ena}
C {lab_pin.sym} 150 2030 0 1 {name=l65 sig_type=std_logic lab=VSSA}
T {wire load} 180 1990 0 0 0.2 0.2 {}
C {capa.sym} 300 2000 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 1970 0 1 {name=l66 sig_type=std_logic lab=enb}
C {lab_pin.sym} 300 2030 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {capa.sym} 450 2000 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 450 1970 0 1 {name=l68 sig_type=std_logic lab=rst}
C {lab_pin.sym} 450 2030 0 1 {name=l69 sig_type=std_logic lab=VSSA}
C {capa.sym} 150 2150 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 150 2120 0 1 {name=l70 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 150 2180 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {capa.sym} 300 2150 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 2120 0 1 {name=l72 sig_type=std_logic lab=runa}
C {lab_pin.sym} 300 2180 0 1 {name=l73 sig_type=std_logic lab=VSSA}
C {capa.sym} 450 2150 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 450 2120 0 1 {name=l74 sig_type=std_logic lab=runb}
C {lab_pin.sym} 450 2180 0 1 {name=l75 sig_type=std_logic lab=VSSA}
T {---- power-down switches ----} 460 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPD_VBP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l76 sig_type=std_logic lab=ena}
C {lab_pin.sym} 520 -30 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 30 0 1 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 0 0 1 {name=l79 sig_type=std_logic lab=VDDA}
T {L=1, leaks little when off} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MND_VBV L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l80 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 120 0 1 {name=l81 sig_type=std_logic lab=vbv}
C {lab_pin.sym} 520 180 0 1 {name=l82 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 150 0 1 {name=l83 sig_type=std_logic lab=VSSA}
T {holds vbv low while off, where the vcp cascodes block its branches; the tie below shares its charge with vbp at wake} 570 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MPD_VCP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l84 sig_type=std_logic lab=ena}
C {lab_pin.sym} 520 270 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 330 0 1 {name=l86 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 520 300 0 1 {name=l87 sig_type=std_logic lab=VDDA}
T {L=1, leaks little when off} 570 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MND_VBN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l88 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 420 0 1 {name=l89 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 480 0 1 {name=l90 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 450 0 1 {name=l91 sig_type=std_logic lab=VSSA}
T {L=1, leaks little when off} 570 440 0 0 0.2 0.2 {}
T {---- start-up ----} 1060 -120 0 0 0.3 0.3 {}
T {The replica pulls sense up against a long NMOS string. While the core
current is low sense stays low, kick is high and the injector
pulls vbp down. The loop works in DC and on any supply ramp.} 1060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MREP L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=l92 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 70 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 130 0 1 {name=l94 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1120 100 0 1 {name=l95 sig_type=std_logic lab=VDDA}
T {twice the unit, so kick stays off at ff, 1.98 V, -40 C with high R} 1170 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MREF1 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 300 0 0 {name=l96 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 270 0 1 {name=l97 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1120 330 0 1 {name=l98 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 1120 300 0 1 {name=l99 sig_type=std_logic lab=VSSA}
T {string of long devices, about
0.25 uA/V near a grounded sense} 1170 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=MREF2 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 450 0 0 {name=l100 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 420 0 1 {name=l101 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 1120 480 0 1 {name=l102 sig_type=std_logic lab=ref2}
C {lab_pin.sym} 1120 450 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MREF3 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 600 0 0 {name=l104 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 570 0 1 {name=l105 sig_type=std_logic lab=ref2}
C {lab_pin.sym} 1120 630 0 1 {name=l106 sig_type=std_logic lab=ref3}
C {lab_pin.sym} 1120 600 0 1 {name=l107 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 750 0 0 {name=MREF4 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 750 0 0 {name=l108 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 720 0 1 {name=l109 sig_type=std_logic lab=ref3}
C {lab_pin.sym} 1120 780 0 1 {name=l110 sig_type=std_logic lab=ref4}
C {lab_pin.sym} 1120 750 0 1 {name=l111 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=MREF5 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 900 0 0 {name=l112 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 870 0 1 {name=l113 sig_type=std_logic lab=ref4}
C {lab_pin.sym} 1120 930 0 1 {name=l114 sig_type=std_logic lab=ref5}
C {lab_pin.sym} 1120 900 0 1 {name=l115 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1050 0 0 {name=MREF6 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1050 0 0 {name=l116 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 1020 0 1 {name=l117 sig_type=std_logic lab=ref5}
C {lab_pin.sym} 1120 1080 0 1 {name=l118 sig_type=std_logic lab=ref6}
C {lab_pin.sym} 1120 1050 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=MREF7 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1200 0 0 {name=l120 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 1170 0 1 {name=l121 sig_type=std_logic lab=ref6}
C {lab_pin.sym} 1120 1230 0 1 {name=l122 sig_type=std_logic lab=ref7}
C {lab_pin.sym} 1120 1200 0 1 {name=l123 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1350 0 0 {name=MREF8 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1350 0 0 {name=l124 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 1320 0 1 {name=l125 sig_type=std_logic lab=ref7}
C {lab_pin.sym} 1120 1380 0 1 {name=l126 sig_type=std_logic lab=ref8}
C {lab_pin.sym} 1120 1350 0 1 {name=l127 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MREF9 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l128 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 270 0 1 {name=l129 sig_type=std_logic lab=ref8}
C {lab_pin.sym} 1520 330 0 1 {name=l130 sig_type=std_logic lab=ref9}
C {lab_pin.sym} 1520 300 0 1 {name=l131 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MREF10 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 450 0 0 {name=l132 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 420 0 1 {name=l133 sig_type=std_logic lab=ref9}
C {lab_pin.sym} 1520 480 0 1 {name=l134 sig_type=std_logic lab=ref10}
C {lab_pin.sym} 1520 450 0 1 {name=l135 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MREF11 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l136 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 570 0 1 {name=l137 sig_type=std_logic lab=ref10}
C {lab_pin.sym} 1520 630 0 1 {name=l138 sig_type=std_logic lab=ref11}
C {lab_pin.sym} 1520 600 0 1 {name=l139 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MREF12 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l140 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 720 0 1 {name=l141 sig_type=std_logic lab=ref11}
C {lab_pin.sym} 1520 780 0 1 {name=l142 sig_type=std_logic lab=ref12}
C {lab_pin.sym} 1520 750 0 1 {name=l143 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MREF13 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l144 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 870 0 1 {name=l145 sig_type=std_logic lab=ref12}
C {lab_pin.sym} 1520 930 0 1 {name=l146 sig_type=std_logic lab=ref13}
C {lab_pin.sym} 1520 900 0 1 {name=l147 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1050 0 0 {name=MREF14 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1050 0 0 {name=l148 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 1020 0 1 {name=l149 sig_type=std_logic lab=ref13}
C {lab_pin.sym} 1520 1080 0 1 {name=l150 sig_type=std_logic lab=ref14}
C {lab_pin.sym} 1520 1050 0 1 {name=l151 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MREF15 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=l152 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 1170 0 1 {name=l153 sig_type=std_logic lab=ref14}
C {lab_pin.sym} 1520 1230 0 1 {name=l154 sig_type=std_logic lab=ref15}
C {lab_pin.sym} 1520 1200 0 1 {name=l155 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1350 0 0 {name=MREF16 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1350 0 0 {name=l156 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 1320 0 1 {name=l157 sig_type=std_logic lab=ref15}
C {lab_pin.sym} 1520 1380 0 1 {name=l158 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1520 1350 0 1 {name=l159 sig_type=std_logic lab=VSSA}
C {capa.sym} 1900 100 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 70 0 1 {name=l160 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1900 130 0 1 {name=l161 sig_type=std_logic lab=VSSA}
T {wire load} 1930 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MPK1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=l162 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 70 0 1 {name=l163 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 130 0 1 {name=l164 sig_type=std_logic lab=kick_mid}
C {lab_pin.sym} 2020 100 0 1 {name=l165 sig_type=std_logic lab=VDDA}
T {minimum} 2070 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=MPK2 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 250 0 0 {name=l166 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2020 220 0 1 {name=l167 sig_type=std_logic lab=kick_mid}
C {lab_pin.sym} 2020 280 0 1 {name=l168 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2020 250 0 1 {name=l169 sig_type=std_logic lab=VDDA}
T {weak series PMOS, trips low} 2070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l170 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2020 370 0 1 {name=l171 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2020 430 0 1 {name=l172 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2020 400 0 1 {name=l173 sig_type=std_logic lab=VSSA}
T {minimum} 2070 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 550 0 0 {name=MNK2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 550 0 0 {name=l174 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 520 0 1 {name=l175 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2020 580 0 1 {name=l176 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2020 550 0 1 {name=l177 sig_type=std_logic lab=VSSA}
T {minimum} 2070 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MINJ1 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l178 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2420 70 0 1 {name=l179 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 130 0 1 {name=l180 sig_type=std_logic lab=inj1}
C {lab_pin.sym} 2420 100 0 1 {name=l181 sig_type=std_logic lab=VSSA}
T {string of long devices, limits
the kick to about 1 uA} 2470 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=MINJ2 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 250 0 0 {name=l182 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2420 220 0 1 {name=l183 sig_type=std_logic lab=inj1}
C {lab_pin.sym} 2420 280 0 1 {name=l184 sig_type=std_logic lab=inj2}
C {lab_pin.sym} 2420 250 0 1 {name=l185 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MINJ3 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 400 0 0 {name=l186 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2420 370 0 1 {name=l187 sig_type=std_logic lab=inj2}
C {lab_pin.sym} 2420 430 0 1 {name=l188 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2420 400 0 1 {name=l189 sig_type=std_logic lab=VSSA}
C {capa.sym} 2800 100 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 70 0 1 {name=l190 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2800 130 0 1 {name=l191 sig_type=std_logic lab=VSSA}
T {wire load} 2830 90 0 0 0.2 0.2 {}
T {---- vbv tie ----} 2760 250 0 0 0.3 0.3 {}
T {While the injector runs, a transmission gate joins vbv to vbp. At the
enable edge vbv, held at VSSA, shares charge with vbp, held at VDDA,
so both lines start near their operating level.} 2760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 500 0 0 {name=MPKB L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 500 0 0 {name=l301 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2820 470 0 1 {name=l302 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2820 530 0 1 {name=l303 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 2820 500 0 1 {name=l304 sig_type=std_logic lab=VDDA}
T {minimum} 2870 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 650 0 0 {name=MNKB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 650 0 0 {name=l305 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2820 620 0 1 {name=l306 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 2820 680 0 1 {name=l307 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2820 650 0 1 {name=l308 sig_type=std_logic lab=VSSA}
T {minimum} 2870 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MNTIE L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 800 0 0 {name=l309 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2820 770 0 1 {name=l310 sig_type=std_logic lab=vbv}
C {lab_pin.sym} 2820 830 0 1 {name=l311 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2820 800 0 1 {name=l312 sig_type=std_logic lab=VSSA}
T {L=1, leaks little when off} 2870 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 950 0 0 {name=MPTIE L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 950 0 0 {name=l313 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 2820 920 0 1 {name=l314 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2820 980 0 1 {name=l315 sig_type=std_logic lab=vbv}
C {lab_pin.sym} 2820 950 0 1 {name=l316 sig_type=std_logic lab=VDDA}
