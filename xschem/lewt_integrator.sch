v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vg}
C {iopin.sym} -400 200 0 0 {name=p6 lab=out}
C {opin.sym} -400 240 0 0 {name=p7 lab=ao}
C {ipin.sym} -400 280 0 0 {name=p8 lab=rst}
C {ipin.sym} -400 320 0 0 {name=p9 lab=rstb}
T {lewt_integrator  two-stage Miller integrator with reset} -400 -120 0 0 0.4 0.4 {}
T {NMOS bias} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MU1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {bias unit, 0.5 uA into MN0} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN0 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {bias diode, Vdsat 75 mV at tt} 60 120 0 0 0.2 0.2 {}
C {capa.sym} 0 280 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 250 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 0 310 0 1 {name=l10 sig_type=std_logic lab=VSSA}
T {wire load, bias line to 9 gates, about 100 um} 40 260 0 0 0.2 0.2 {}
T {Input stage} 500 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 0 0 0 {name=l12 sig_type=std_logic lab=xm}
C {lab_pin.sym} 520 30 0 1 {name=l13 sig_type=std_logic lab=xm}
C {lab_pin.sym} 520 0 0 1 {name=l14 sig_type=std_logic lab=VDDA}
T {load diode, lvt leaves the pair 0.5 V at ss_cold, WL=16 adds 1.2 mV sigma} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l16 sig_type=std_logic lab=xm}
C {lab_pin.sym} 820 30 0 1 {name=l17 sig_type=std_logic lab=x1}
C {lab_pin.sym} 820 0 0 1 {name=l18 sig_type=std_logic lab=VDDA}
T {load, matched to M3} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 140 0 0 {name=M1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 110 0 1 {name=l19 sig_type=std_logic lab=xm}
C {lab_pin.sym} 480 140 0 0 {name=l20 sig_type=std_logic lab=vg}
C {lab_pin.sym} 520 170 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 140 0 1 {name=l22 sig_type=std_logic lab=VSSA}
T {pair, WL=20 at 8 mV um (Pelgrom) gives 1.8 mV sigma} 560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 140 0 0 {name=M2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l23 sig_type=std_logic lab=x1}
C {lab_pin.sym} 780 140 0 0 {name=l24 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 170 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 140 0 1 {name=l26 sig_type=std_logic lab=VSSA}
T {pair, W/L=20 in weak inversion lowers VGS for tail headroom} 860 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 280 0 0 {name=MT1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 250 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 280 0 0 {name=l28 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 310 0 1 {name=l29 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 280 0 1 {name=l30 sig_type=std_logic lab=VSSA}
T {tail, 2 x 0.5 uA} 560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 280 0 0 {name=MT2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 280 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 310 0 1 {name=l33 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 280 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {capa.sym} 500 420 0 0 {name=CW2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 390 0 1 {name=l35 sig_type=std_logic lab=xm}
C {lab_pin.sym} 500 450 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {wire load, mirror gates} 540 400 0 0 0.2 0.2 {}
C {capa.sym} 800 420 0 0 {name=CW3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 390 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 450 0 1 {name=l38 sig_type=std_logic lab=VSSA}
T {wire load, tail} 840 400 0 0 0.2 0.2 {}
T {Output stage} 1200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M6 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l40 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 30 0 1 {name=l41 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1220 0 0 1 {name=l42 sig_type=std_logic lab=VDDA}
T {driver, 6 x M4 in W/L at 6 x the current, L=2 to halve its gate load on x1} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=MS1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l43 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1180 280 0 0 {name=l44 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 310 0 1 {name=l45 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 280 0 1 {name=l46 sig_type=std_logic lab=VSSA}
T {sink, 6 units cover the 0.7 uA signal even at 0.3 uA a unit} 1260 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 280 0 0 {name=MS2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 250 0 1 {name=l47 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1380 280 0 0 {name=l48 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1420 310 0 1 {name=l49 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 280 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 280 0 0 {name=MS3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=l51 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1580 280 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 310 0 1 {name=l53 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1620 280 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 280 0 0 {name=MS4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 250 0 1 {name=l55 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1780 280 0 0 {name=l56 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 310 0 1 {name=l57 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1820 280 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 280 0 0 {name=MS5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=l59 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1980 280 0 0 {name=l60 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2020 310 0 1 {name=l61 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2020 280 0 1 {name=l62 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 280 0 0 {name=MS6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 250 0 1 {name=l63 sig_type=std_logic lab=ao}
C {lab_pin.sym} 2180 280 0 0 {name=l64 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2220 310 0 1 {name=l65 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2220 280 0 1 {name=l66 sig_type=std_logic lab=VSSA}
C {capa.sym} 1200 420 0 0 {name=CW4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 390 0 1 {name=l67 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1200 450 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {wire load, first stage to M6 and RZ} 1240 400 0 0 0.2 0.2 {}
T {Compensation} 1900 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1900 0 0 0 {name=RZ W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -30 0 1 {name=l69 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1900 30 0 1 {name=l70 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1880 0 0 0 {name=l71 sig_type=std_logic lab=VSSA}
T {nulling resistor, 31 kOhm near 1/gm of M6} 1940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 140 0 0 {name=CC W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 110 0 1 {name=l72 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1900 170 0 1 {name=l73 sig_type=std_logic lab=ao}
T {Miller cap 1 pF, bottom plate on ao} 1940 120 0 0 0.2 0.2 {}
T {Integrating capacitor and reset} 2400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CI1 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l74 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2400 30 0 1 {name=l75 sig_type=std_logic lab=out}
T {C_int half, 3.1 pF in all (2.7 pF at cap low, step 0.26 V)} 2440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 140 0 0 {name=CI2 W=27.5 L=27.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 110 0 1 {name=l76 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2400 170 0 1 {name=l77 sig_type=std_logic lab=out}
T {C_int half, bottom plates on out} 2440 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 280 0 0 {name=MR1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l78 sig_type=std_logic lab=out}
C {lab_pin.sym} 2380 280 0 0 {name=l79 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2420 310 0 1 {name=l80 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2420 280 0 1 {name=l81 sig_type=std_logic lab=VSSA}
T {reset, lvt to conduct at vcm 0.85 V on 1.62 V, L=0.5 for low leakage} 2460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 420 0 0 {name=MR2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 390 0 1 {name=l82 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2380 420 0 0 {name=l83 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2420 450 0 1 {name=l84 sig_type=std_logic lab=out}
C {lab_pin.sym} 2420 420 0 1 {name=l85 sig_type=std_logic lab=VDDA}
T {reset, twice the width to balance the injected charge} 2460 400 0 0 0.2 0.2 {}
