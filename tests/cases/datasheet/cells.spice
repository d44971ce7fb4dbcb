* cells.spice  extracted-style cells for the mismatch group tests
.subckt lewt_bias_core VDDA VSSA vbp vbv vcp vcm vbn vbp_amp vbv_amp
X0 VSSA VSSA a sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 VSSA VSSA d sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 VDDA vbp s1 VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=16
X3 s1 vcp a VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X4 VDDA vbp net_38_285 VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X5 t1 a dn1 VSSA sky130_fd_pr__nfet_01v8_lvt ad=8.7 pd=60.58 as=8.7 ps=60.58 w=30 l=16
X6 VSSA vbn t1 VSSA sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X7 net_19 e VSSA sky130_fd_pr__res_high_po_1p41 l=155.10001
X8 vbvz vbv VSSA sky130_fd_pr__res_high_po_1p41 l=141
C0 vbp VSSA 1.5f
.ends lewt_bias_core

.subckt lewt_mirror_bank VDDA VSSA vbp vbv vcp bit bitb runa vg vcm
X0 st vbp VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=16
X1 lv hv VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X2 vg gtv ht VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
.ends lewt_mirror_bank

.subckt lewt_power VDDA VSSA en rst_int run ena enb rst rstb runa runb vbp vbv vcp vbn
XMREP sense vbp VDDA VDDA sky130_fd_pr__pfet_01v8 l=8 w=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends lewt_power
