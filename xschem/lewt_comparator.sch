v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 0 0 0 {name=l1 lab=VDDA}
C {iopin.sym} -1100 40 0 0 {name=l2 lab=VSSA}
C {ipin.sym} -1100 80 0 0 {name=l3 lab=clk}
C {ipin.sym} -1100 120 0 0 {name=l4 lab=runa}
C {ipin.sym} -1100 160 0 0 {name=l5 lab=runb}
C {ipin.sym} -1100 200 0 0 {name=l6 lab=inp}
C {ipin.sym} -1100 240 0 0 {name=l7 lab=inn}
C {opin.sym} -1100 280 0 0 {name=l8 lab=bit}
C {opin.sym} -1100 320 0 0 {name=l9 lab=bitb}
T {============================================================
lewt_comparator.sch
Clocked latch comparator with cleared SR output
============================================================} -1120 -320 0 0 0.35 0.35 {}
T {---- input switches ----} -640 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 0 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -620 0 0 0 {name=l10 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -580 -30 0 1 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} -580 30 0 1 {name=l12 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} -580 0 0 1 {name=l13 sig_type=std_logic lab=VSSA}
T {minimum, little injection} -530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 150 0 0 {name=MSPP L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 150 0 0 {name=l14 sig_type=std_logic lab=clkg}
C {lab_pin.sym} -580 120 0 1 {name=l15 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} -580 180 0 1 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} -580 150 0 1 {name=l17 sig_type=std_logic lab=VDDA}
T {passes the top of the input range} -530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 300 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -620 300 0 0 {name=l18 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -580 270 0 1 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} -580 330 0 1 {name=l20 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} -580 300 0 1 {name=l21 sig_type=std_logic lab=VSSA}
T {minimum, little injection} -530 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 450 0 0 {name=MSNP L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 450 0 0 {name=l22 sig_type=std_logic lab=clkg}
C {lab_pin.sym} -580 420 0 1 {name=l23 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} -580 480 0 1 {name=l24 sig_type=std_logic lab=inn}
C {lab_pin.sym} -580 450 0 1 {name=l25 sig_type=std_logic lab=VDDA}
T {passes the top of the input range} -530 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 620 0 0 {name=CBP model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 590 0 1 {name=l26 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} -600 650 0 1 {name=l27 sig_type=std_logic lab=clkt}
T {about 4 fF, lifts the held gate by
what the tail edge takes away} -560 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 770 0 0 {name=CBN model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 740 0 1 {name=l28 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} -600 800 0 1 {name=l29 sig_type=std_logic lab=clkt}
T {about 4 fF, lifts the held gate by
what the tail edge takes away} -560 760 0 0 0.2 0.2 {}
T {The inputs are held on the pair gates while the latch decides,
so kickback never meets the unequal source impedances of vcm
and the integrator output. Without the lift the held gates sag
by about 80 mV, which stalls the pair at 0.45 V and ss_cold.} -640 880 0 0 0.2 0.2 {}
T {---- clock gate ----} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPG1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l32 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 20 0 0 1 {name=l33 sig_type=std_logic lab=VDDA}
T {minimum} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MPG2 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l34 sig_type=std_logic lab=runa}
C {lab_pin.sym} 20 120 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 180 0 1 {name=l36 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 20 150 0 1 {name=l37 sig_type=std_logic lab=VDDA}
T {minimum} 70 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNG1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 270 0 1 {name=l39 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 20 330 0 1 {name=l40 sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 20 300 0 1 {name=l41 sig_type=std_logic lab=VSSA}
T {minimum} 70 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MNG2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l42 sig_type=std_logic lab=runa}
C {lab_pin.sym} 20 420 0 1 {name=l43 sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 20 480 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 450 0 1 {name=l45 sig_type=std_logic lab=VSSA}
T {minimum} 70 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPC L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l46 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 20 570 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 630 0 1 {name=l48 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 20 600 0 1 {name=l49 sig_type=std_logic lab=VDDA}
T {drives eight gates} 70 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l50 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 20 720 0 1 {name=l51 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 20 780 0 1 {name=l52 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 750 0 1 {name=l53 sig_type=std_logic lab=VSSA}
T {minimum} 70 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPD1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l54 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 20 870 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 930 0 1 {name=l56 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 20 900 0 1 {name=l57 sig_type=std_logic lab=VDDA}
T {minimum} 70 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MND1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1050 0 0 {name=l58 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 20 1020 0 1 {name=l59 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 20 1080 0 1 {name=l60 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 1050 0 1 {name=l61 sig_type=std_logic lab=VSSA}
T {L=0.5 for delay} 70 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPD2 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l62 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 20 1170 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1230 0 1 {name=l64 sig_type=std_logic lab=clkt}
C {lab_pin.sym} 20 1200 0 1 {name=l65 sig_type=std_logic lab=VDDA}
T {drives tail and lift caps} 70 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1350 0 0 {name=l66 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 20 1320 0 1 {name=l67 sig_type=std_logic lab=clkt}
C {lab_pin.sym} 20 1380 0 1 {name=l68 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 1350 0 1 {name=l69 sig_type=std_logic lab=VSSA}
T {minimum} 70 1340 0 0 0.2 0.2 {}
T {clkt lags clkg by two gate delays, so both input switches
are open before the tail draws current.} -40 1450 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1570 0 1 {name=l70 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 0 1630 0 1 {name=l71 sig_type=std_logic lab=VSSA}
T {wire load} 30 1590 0 0 0.2 0.2 {}
C {capa.sym} 150 1600 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 150 1570 0 1 {name=l72 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 150 1630 0 1 {name=l73 sig_type=std_logic lab=VSSA}
T {wire load} 180 1590 0 0 0.2 0.2 {}
T {---- latch ----} 560 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MR1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l74 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 620 -30 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 30 0 1 {name=l76 sig_type=std_logic lab=outl}
C {lab_pin.sym} 620 0 0 1 {name=l77 sig_type=std_logic lab=VDDA}
T {minimum} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MR2 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l78 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 620 120 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 180 0 1 {name=l80 sig_type=std_logic lab=outr}
C {lab_pin.sym} 620 150 0 1 {name=l81 sig_type=std_logic lab=VDDA}
T {minimum} 670 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MR3 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l82 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 620 270 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 330 0 1 {name=l84 sig_type=std_logic lab=xl}
C {lab_pin.sym} 620 300 0 1 {name=l85 sig_type=std_logic lab=VDDA}
T {minimum} 670 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MR4 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l86 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 620 420 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 480 0 1 {name=l88 sig_type=std_logic lab=xr}
C {lab_pin.sym} 620 450 0 1 {name=l89 sig_type=std_logic lab=VDDA}
T {minimum} 670 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M5 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l90 sig_type=std_logic lab=outr}
C {lab_pin.sym} 620 570 0 1 {name=l91 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 630 0 1 {name=l92 sig_type=std_logic lab=outl}
C {lab_pin.sym} 620 600 0 1 {name=l93 sig_type=std_logic lab=VDDA}
T {short, small output load} 670 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=M6 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l94 sig_type=std_logic lab=outl}
C {lab_pin.sym} 620 720 0 1 {name=l95 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 780 0 1 {name=l96 sig_type=std_logic lab=outr}
C {lab_pin.sym} 620 750 0 1 {name=l97 sig_type=std_logic lab=VDDA}
T {short, small output load} 670 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l98 sig_type=std_logic lab=outr}
C {lab_pin.sym} 620 870 0 1 {name=l99 sig_type=std_logic lab=outl}
C {lab_pin.sym} 620 930 0 1 {name=l100 sig_type=std_logic lab=xl}
C {lab_pin.sym} 620 900 0 1 {name=l101 sig_type=std_logic lab=VSSA}
T {low VT, outputs move early,
WL=0.5 um2 keeps its offset small} 670 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1050 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1050 0 0 {name=l102 sig_type=std_logic lab=outl}
C {lab_pin.sym} 620 1020 0 1 {name=l103 sig_type=std_logic lab=outr}
C {lab_pin.sym} 620 1080 0 1 {name=l104 sig_type=std_logic lab=xr}
C {lab_pin.sym} 620 1050 0 1 {name=l105 sig_type=std_logic lab=VSSA}
T {low VT, outputs move early,
WL=0.5 um2 keeps its offset small} 670 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=MCL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l106 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 1170 0 1 {name=l107 sig_type=std_logic lab=xl}
C {lab_pin.sym} 620 1230 0 1 {name=l108 sig_type=std_logic lab=dl}
C {lab_pin.sym} 620 1200 0 1 {name=l109 sig_type=std_logic lab=VSSA}
T {cascode holds the pair drain still
until the latch fires, less kickback} 670 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1350 0 0 {name=MCR L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1350 0 0 {name=l110 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 1320 0 1 {name=l111 sig_type=std_logic lab=xr}
C {lab_pin.sym} 620 1380 0 1 {name=l112 sig_type=std_logic lab=dr}
C {lab_pin.sym} 620 1350 0 1 {name=l113 sig_type=std_logic lab=VSSA}
T {cascode holds the pair drain still
until the latch fires, less kickback} 670 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1500 0 0 {name=M1 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=l114 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 620 1470 0 1 {name=l115 sig_type=std_logic lab=dl}
C {lab_pin.sym} 620 1530 0 1 {name=l116 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 1500 0 1 {name=l117 sig_type=std_logic lab=VSSA}
T {WL=8 um2 for 2.7 mV sigma (Pelgrom),
wide for current at 0.45 V and ss_cold} 670 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1650 0 0 {name=M2 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1650 0 0 {name=l118 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 620 1620 0 1 {name=l119 sig_type=std_logic lab=dr}
C {lab_pin.sym} 620 1680 0 1 {name=l120 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 1650 0 1 {name=l121 sig_type=std_logic lab=VSSA}
T {WL=8 um2 for 2.7 mV sigma (Pelgrom),
wide for current at 0.45 V and ss_cold} 670 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1800 0 0 {name=l122 sig_type=std_logic lab=clkt}
C {lab_pin.sym} 620 1770 0 1 {name=l123 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 1830 0 1 {name=l124 sig_type=std_logic lab=tail_limit}
C {lab_pin.sym} 620 1800 0 1 {name=l125 sig_type=std_logic lab=VSSA}
T {small switch, little charge
into the tail node} 670 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1950 0 0 {name=MTL L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1950 0 0 {name=l126 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 1920 0 1 {name=l127 sig_type=std_logic lab=tail_limit}
C {lab_pin.sym} 620 1980 0 1 {name=l128 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1950 0 1 {name=l129 sig_type=std_logic lab=VSSA}
T {long, limits the pair to a few uA} 670 1940 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=CW3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 -30 0 1 {name=l130 sig_type=std_logic lab=outl}
C {lab_pin.sym} 900 30 0 1 {name=l131 sig_type=std_logic lab=VSSA}
T {wire load} 930 -10 0 0 0.2 0.2 {}
C {capa.sym} 900 150 0 0 {name=CW4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 120 0 1 {name=l132 sig_type=std_logic lab=outr}
C {lab_pin.sym} 900 180 0 1 {name=l133 sig_type=std_logic lab=VSSA}
T {wire load} 930 140 0 0 0.2 0.2 {}
T {---- inverters and SR latch ----} 1160 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPS L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l134 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1220 -30 0 1 {name=l135 sig_type=std_logic lab=set_limit}
C {lab_pin.sym} 1220 30 0 1 {name=l136 sig_type=std_logic lab=set}
C {lab_pin.sym} 1220 0 0 1 {name=l137 sig_type=std_logic lab=VDDA}
T {trips high, fires early} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPSL L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l138 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1520 -30 0 1 {name=l139 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 30 0 1 {name=l140 sig_type=std_logic lab=set_limit}
C {lab_pin.sym} 1520 0 0 1 {name=l141 sig_type=std_logic lab=VDDA}
T {limits crowbar current while
outl falls slowly} 1570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MNS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l142 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1220 120 0 1 {name=l143 sig_type=std_logic lab=set}
C {lab_pin.sym} 1220 180 0 1 {name=l144 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 150 0 1 {name=l145 sig_type=std_logic lab=VSSA}
T {minimum} 1270 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPR L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l146 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1220 270 0 1 {name=l147 sig_type=std_logic lab=clear_limit}
C {lab_pin.sym} 1220 330 0 1 {name=l148 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1220 300 0 1 {name=l149 sig_type=std_logic lab=VDDA}
T {trips high, fires early} 1270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MPRL L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l150 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1520 270 0 1 {name=l151 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 330 0 1 {name=l152 sig_type=std_logic lab=clear_limit}
C {lab_pin.sym} 1520 300 0 1 {name=l153 sig_type=std_logic lab=VDDA}
T {limits crowbar current while
outr falls slowly} 1570 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MNR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 450 0 0 {name=l154 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1220 420 0 1 {name=l155 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1220 480 0 1 {name=l156 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 450 0 1 {name=l157 sig_type=std_logic lab=VSSA}
T {minimum} 1270 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPA1 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l158 sig_type=std_logic lab=set}
C {lab_pin.sym} 1220 570 0 1 {name=l159 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 630 0 1 {name=l160 sig_type=std_logic lab=nora}
C {lab_pin.sym} 1220 600 0 1 {name=l161 sig_type=std_logic lab=VDDA}
T {series pair, 10 fF load} 1270 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MPA2 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l162 sig_type=std_logic lab=bit}
C {lab_pin.sym} 1220 720 0 1 {name=l163 sig_type=std_logic lab=nora}
C {lab_pin.sym} 1220 780 0 1 {name=l164 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 1220 750 0 1 {name=l165 sig_type=std_logic lab=VDDA}
T {series pair, 10 fF load} 1270 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l166 sig_type=std_logic lab=set}
C {lab_pin.sym} 1220 870 0 1 {name=l167 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 1220 930 0 1 {name=l168 sig_type=std_logic lab=seta}
C {lab_pin.sym} 1220 900 0 1 {name=l169 sig_type=std_logic lab=VSSA}
T {minimum} 1270 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1050 0 0 {name=l170 sig_type=std_logic lab=bit}
C {lab_pin.sym} 1220 1020 0 1 {name=l171 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 1220 1080 0 1 {name=l172 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 1050 0 1 {name=l173 sig_type=std_logic lab=VSSA}
T {minimum} 1270 1040 0 0 0.2 0.2 {}
T {runb high forces bit low and so bitb high. The latch then
has one DC solution while run is low.} 1960 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 650 0 0 {name=MPB1 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 650 0 0 {name=l174 sig_type=std_logic lab=runb}
C {lab_pin.sym} 2020 620 0 1 {name=l175 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 680 0 1 {name=l176 sig_type=std_logic lab=norb1}
C {lab_pin.sym} 2020 650 0 1 {name=l177 sig_type=std_logic lab=VDDA}
T {series three, 10 fF load} 2070 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MPB2 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l178 sig_type=std_logic lab=clear}
C {lab_pin.sym} 2020 770 0 1 {name=l179 sig_type=std_logic lab=norb1}
C {lab_pin.sym} 2020 830 0 1 {name=l180 sig_type=std_logic lab=norb2}
C {lab_pin.sym} 2020 800 0 1 {name=l181 sig_type=std_logic lab=VDDA}
T {series three, 10 fF load} 2070 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 950 0 0 {name=MPB3 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 950 0 0 {name=l182 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 2020 920 0 1 {name=l183 sig_type=std_logic lab=norb2}
C {lab_pin.sym} 2020 980 0 1 {name=l184 sig_type=std_logic lab=bit}
C {lab_pin.sym} 2020 950 0 1 {name=l185 sig_type=std_logic lab=VDDA}
T {series three, 10 fF load} 2070 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1100 0 0 {name=l186 sig_type=std_logic lab=runb}
C {lab_pin.sym} 2020 1070 0 1 {name=l187 sig_type=std_logic lab=bit}
C {lab_pin.sym} 2020 1130 0 1 {name=l188 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2020 1100 0 1 {name=l189 sig_type=std_logic lab=VSSA}
T {minimum} 2070 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1250 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1250 0 0 {name=l190 sig_type=std_logic lab=clear}
C {lab_pin.sym} 2020 1220 0 1 {name=l191 sig_type=std_logic lab=bit}
C {lab_pin.sym} 2020 1280 0 1 {name=l192 sig_type=std_logic lab=cleara}
C {lab_pin.sym} 2020 1250 0 1 {name=l193 sig_type=std_logic lab=VSSA}
T {minimum} 2070 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MNB3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1400 0 0 {name=l194 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 2020 1370 0 1 {name=l195 sig_type=std_logic lab=bit}
C {lab_pin.sym} 2020 1430 0 1 {name=l196 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2020 1400 0 1 {name=l197 sig_type=std_logic lab=VSSA}
T {minimum} 2070 1390 0 0 0.2 0.2 {}
T {---- retiming of the SR latch ----} 2360 -120 0 0 0.3 0.3 {}
T {set and clear reach the latch only while clkr is high, so the
steering changes at a fixed delay after the clock edge and
not when the comparator resolves. A transition then carries
the same charge whatever the overdrive.} 2360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPA3 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l901 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 2420 -30 0 1 {name=l902 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 30 0 1 {name=l903 sig_type=std_logic lab=nora}
C {lab_pin.sym} 2420 0 0 1 {name=l904 sig_type=std_logic lab=VDDA}
T {parallel to MPA1} 2470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MNA3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 150 0 0 {name=l905 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 2420 120 0 1 {name=l906 sig_type=std_logic lab=seta}
C {lab_pin.sym} 2420 180 0 1 {name=l907 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2420 150 0 1 {name=l908 sig_type=std_logic lab=VSSA}
T {minimum} 2470 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPB4 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l909 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 2420 270 0 1 {name=l910 sig_type=std_logic lab=norb1}
C {lab_pin.sym} 2420 330 0 1 {name=l911 sig_type=std_logic lab=norb2}
C {lab_pin.sym} 2420 300 0 1 {name=l912 sig_type=std_logic lab=VDDA}
T {parallel to MPB2} 2470 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 450 0 0 {name=MNB4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 450 0 0 {name=l913 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 2420 420 0 1 {name=l914 sig_type=std_logic lab=cleara}
C {lab_pin.sym} 2420 480 0 1 {name=l915 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2420 450 0 1 {name=l916 sig_type=std_logic lab=VSSA}
T {minimum} 2470 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPR5 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l917 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 2820 -30 0 1 {name=l918 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2820 30 0 1 {name=l919 sig_type=std_logic lab=clkrn}
C {lab_pin.sym} 2820 0 0 1 {name=l920 sig_type=std_logic lab=VDDA}
T {minimum, fast release} 2870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 150 0 0 {name=MNR5 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 150 0 0 {name=l921 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 2820 120 0 1 {name=l922 sig_type=std_logic lab=clkrn}
C {lab_pin.sym} 2820 180 0 1 {name=l923 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2820 150 0 1 {name=l924 sig_type=std_logic lab=VSSA}
T {long L sets the delay. L=20 at this width gives NaN in the ss model at -40 C} 2870 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MCD L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 300 0 0 {name=l925 sig_type=std_logic lab=clkrn}
C {lab_pin.sym} 2820 270 0 1 {name=l926 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2820 330 0 1 {name=l927 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2820 300 0 1 {name=l928 sig_type=std_logic lab=VSSA}
T {MOS cap, about 0.2 pF} 2870 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 450 0 0 {name=MPR6 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 450 0 0 {name=l929 sig_type=std_logic lab=clkrn}
C {lab_pin.sym} 2820 420 0 1 {name=l930 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2820 480 0 1 {name=l931 sig_type=std_logic lab=clkrx}
C {lab_pin.sym} 2820 450 0 1 {name=l932 sig_type=std_logic lab=VDDA}
T {L=1 limits crowbar on the slow edge} 2870 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MNR6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 600 0 0 {name=l933 sig_type=std_logic lab=clkrn}
C {lab_pin.sym} 2820 570 0 1 {name=l934 sig_type=std_logic lab=clkrx}
C {lab_pin.sym} 2820 630 0 1 {name=l935 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2820 600 0 1 {name=l936 sig_type=std_logic lab=VSSA}
T {L=1 limits crowbar on the slow edge} 2870 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 750 0 0 {name=MPR7 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 750 0 0 {name=l1001 sig_type=std_logic lab=clkrx}
C {lab_pin.sym} 2820 720 0 1 {name=l1002 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2820 780 0 1 {name=l1003 sig_type=std_logic lab=clkry}
C {lab_pin.sym} 2820 750 0 1 {name=l1004 sig_type=std_logic lab=VDDA}
T {minimum} 2870 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MNR7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 900 0 0 {name=l1005 sig_type=std_logic lab=clkrx}
C {lab_pin.sym} 2820 870 0 1 {name=l1006 sig_type=std_logic lab=clkry}
C {lab_pin.sym} 2820 930 0 1 {name=l1007 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2820 900 0 1 {name=l1008 sig_type=std_logic lab=VSSA}
T {minimum} 2870 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1050 0 0 {name=MPR8 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 1050 0 0 {name=l1009 sig_type=std_logic lab=clkry}
C {lab_pin.sym} 2820 1020 0 1 {name=l1010 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2820 1080 0 1 {name=l1011 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 2820 1050 0 1 {name=l1012 sig_type=std_logic lab=VDDA}
T {drives four gates} 2870 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MNR8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 1200 0 0 {name=l1013 sig_type=std_logic lab=clkry}
C {lab_pin.sym} 2820 1170 0 1 {name=l1014 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 2820 1230 0 1 {name=l1015 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2820 1200 0 1 {name=l1016 sig_type=std_logic lab=VSSA}
T {minimum} 2870 1190 0 0 0.2 0.2 {}
T {Two more stages square up clkr, so the latch sees one
fast edge rather than the slow ramp of clkrn.} 3200 700 0 0 0.2 0.2 {}
