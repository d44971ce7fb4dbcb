v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lewt_mirror_bank.sch  I_TEMP and I_VBE copies with steering} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -300 30 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -300 60 0 0 {name=p2 lab=vbp}
C {ipin.sym} -300 90 0 0 {name=p3 lab=vbv}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vcp}
C {ipin.sym} -300 150 0 0 {name=p5 lab=bit}
C {ipin.sym} -300 180 0 0 {name=p6 lab=bitb}
C {ipin.sym} -300 210 0 0 {name=p7 lab=runa}
C {iopin.sym} -300 240 0 0 {name=p8 lab=vg}
C {iopin.sym} -300 270 0 0 {name=p9 lab=vcm}
T {I_TEMP copy and steering} 0 -40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MDT1 L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {row-end dummy} 70 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 60 0 0 {name=MT L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 90 0 1 {name=l5 sig_type=std_logic lab=st}
C {lab_pin.sym} 400 60 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 60 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {unit copy of M1/M2, 0.5 % sigma} 490 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=MTC L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 90 0 1 {name=l9 sig_type=std_logic lab=ht}
C {lab_pin.sym} 820 60 0 0 {name=l10 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=st}
C {lab_pin.sym} 860 60 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {LV cascode} 910 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 60 0 0 {name=MV L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 90 0 1 {name=l13 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1240 60 0 0 {name=l14 sig_type=std_logic lab=vbv}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 60 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {unit copy of M4} 1330 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 60 0 0 {name=MVC L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 90 0 1 {name=l17 sig_type=std_logic lab=hv}
C {lab_pin.sym} 1660 60 0 0 {name=l18 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1700 60 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 60 0 0 {name=MDT2 L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2080 60 0 0 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 60 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {row-end dummy} 2170 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 60 0 0 {name=ST1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 90 0 1 {name=l25 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2500 60 0 0 {name=l26 sig_type=std_logic lab=gtv}
C {lab_pin.sym} 2540 30 0 1 {name=l27 sig_type=std_logic lab=ht}
C {lab_pin.sym} 2540 60 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {I_TEMP into vg while run and not bit} 2590 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 60 0 0 {name=ST2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 90 0 1 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2920 60 0 0 {name=l30 sig_type=std_logic lab=gtd}
C {lab_pin.sym} 2960 30 0 1 {name=l31 sig_type=std_logic lab=ht}
C {lab_pin.sym} 2960 60 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {I_TEMP to vcm otherwise} 3010 100 0 0 0.2 0.2 {}
T {I_VBE return mirror and steering} 0 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MDN1 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l33 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 320 0 0 {name=l34 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 350 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 320 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {row-end dummy} 70 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=NR1 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l37 sig_type=std_logic lab=hv}
C {lab_pin.sym} 400 320 0 0 {name=l38 sig_type=std_logic lab=hv}
C {lab_pin.sym} 440 350 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 320 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {80 um2 pair, 0.6 % sigma; VGS stays under vcm at ss} 490 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=NR2 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l41 sig_type=std_logic lab=lv}
C {lab_pin.sym} 820 320 0 0 {name=l42 sig_type=std_logic lab=hv}
C {lab_pin.sym} 860 350 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 320 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1260 320 0 0 {name=MDN2 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l45 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1240 320 0 0 {name=l46 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 350 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 320 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {row-end dummy} 1330 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=SV1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l49 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1660 320 0 0 {name=l50 sig_type=std_logic lab=gvv}
C {lab_pin.sym} 1700 350 0 1 {name=l51 sig_type=std_logic lab=lv}
C {lab_pin.sym} 1700 320 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {sinks I_VBE from vg while run and bit} 1750 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=SV2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l53 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2080 320 0 0 {name=l54 sig_type=std_logic lab=gvd}
C {lab_pin.sym} 2120 350 0 1 {name=l55 sig_type=std_logic lab=lv}
C {lab_pin.sym} 2120 320 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {sinks I_VBE from vcm otherwise} 2170 360 0 0 0.2 0.2 {}
T {steering decode} 0 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=G1P1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l57 sig_type=std_logic lab=gtv}
C {lab_pin.sym} -20 580 0 0 {name=l58 sig_type=std_logic lab=runa}
C {lab_pin.sym} 20 550 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 580 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 420 580 0 0 {name=G1P2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l61 sig_type=std_logic lab=gtv}
C {lab_pin.sym} 400 580 0 0 {name=l62 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 440 550 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 580 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 840 580 0 0 {name=G1N1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l65 sig_type=std_logic lab=gtv}
C {lab_pin.sym} 820 580 0 0 {name=l66 sig_type=std_logic lab=runa}
C {lab_pin.sym} 860 610 0 1 {name=l67 sig_type=std_logic lab=g1x}
C {lab_pin.sym} 860 580 0 1 {name=l68 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1260 580 0 0 {name=G1N2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l69 sig_type=std_logic lab=g1x}
C {lab_pin.sym} 1240 580 0 0 {name=l70 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 1280 610 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 580 0 1 {name=l72 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 580 0 0 {name=G2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l73 sig_type=std_logic lab=gtd}
C {lab_pin.sym} 1660 580 0 0 {name=l74 sig_type=std_logic lab=gtv}
C {lab_pin.sym} 1700 550 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 580 0 1 {name=l76 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 580 0 0 {name=G2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l77 sig_type=std_logic lab=gtd}
C {lab_pin.sym} 2080 580 0 0 {name=l78 sig_type=std_logic lab=gtv}
C {lab_pin.sym} 2120 610 0 1 {name=l79 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 580 0 1 {name=l80 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2520 580 0 0 {name=G3P1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 610 0 1 {name=l81 sig_type=std_logic lab=gvd}
C {lab_pin.sym} 2500 580 0 0 {name=l82 sig_type=std_logic lab=runa}
C {lab_pin.sym} 2540 550 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2540 580 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2940 580 0 0 {name=G3P2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 610 0 1 {name=l85 sig_type=std_logic lab=gvd}
C {lab_pin.sym} 2920 580 0 0 {name=l86 sig_type=std_logic lab=bit}
C {lab_pin.sym} 2960 550 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2960 580 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=G3N1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l89 sig_type=std_logic lab=gvd}
C {lab_pin.sym} -20 840 0 0 {name=l90 sig_type=std_logic lab=runa}
C {lab_pin.sym} 20 870 0 1 {name=l91 sig_type=std_logic lab=g3x}
C {lab_pin.sym} 20 840 0 1 {name=l92 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 420 840 0 0 {name=G3N2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l93 sig_type=std_logic lab=g3x}
C {lab_pin.sym} 400 840 0 0 {name=l94 sig_type=std_logic lab=bit}
C {lab_pin.sym} 440 870 0 1 {name=l95 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 840 0 1 {name=l96 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 840 840 0 0 {name=G4P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l97 sig_type=std_logic lab=gvv}
C {lab_pin.sym} 820 840 0 0 {name=l98 sig_type=std_logic lab=gvd}
C {lab_pin.sym} 860 810 0 1 {name=l99 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 840 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1260 840 0 0 {name=G4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l101 sig_type=std_logic lab=gvv}
C {lab_pin.sym} 1240 840 0 0 {name=l102 sig_type=std_logic lab=gvd}
C {lab_pin.sym} 1280 870 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 840 0 1 {name=l104 sig_type=std_logic lab=VSSA}
