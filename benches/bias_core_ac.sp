* bias_core_ac  loop gain of the drawn bias core with stand-in loads
* ------------------------------------------------------------------------------
* Each loop is broken between its amplifier output and the line it drives
* (Tian probe). The mirror bank and the power block are not in this
* configuration, so transistors of their sizes stand in on vbp, vbv, vcp and
* vbn, with the power-down switches off. The start-up injector is left out,
* and node sets keep the operating point off the zero-current state.
* ------------------------------------------------------------------------------

vdda      vdda  0      {vdd}

xcore     vdda 0 vbp vbv vcp vcm vbn vbp_amp vbv_amp lewt_bias_core

* bank copies MT and MV with their cascodes; NR1 and NR2 return I_VBE to vcm
xmt       st   vbp vdda vdda sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc      vcm  vcp st   vdda sky130_fd_pr__pfet_01v8 L=1  W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmv       sv   vbv vdda vdda sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmvc      hv   vcp sv   vdda sky130_fd_pr__pfet_01v8 L=1  W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnr1      hv   hv  0    0    sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr2      vcm  hv  0    0    sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power block: start-up replica on vbp and the four power-down switches, off
xmrep     sense vbp vdda vdda sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rsense    sense 0    400k
xmpd_vbp  vbp  vdda vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpd_vcp  vcp  vdda vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnd_vbv  vbv  0    0    0    sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnd_vbn  vbn  0    0    0    sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.nodeset v(vbp)=0.7 v(vbv)=0.7 v(vcp)=0.5 v(vbn)=0.65 v(vcm)=0.6

* Tian probes, amplifier output to the line
vprobe_p  vbp_amp vbp  dc 0 ac 0
iprobe_p  0       vbp  dc 0 ac 0
vprobe_v  vbv_amp vbv  dc 0 ac 0
iprobe_v  0       vbv  dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
op
print v(vbp) v(vbv) v(vcp) v(vbn) v(vcm) v(xcore.a) v(xcore.b) v(xcore.e) i(vdda)
alter vprobe_p acmag = 1
ac dec 40 10 1e9
alter vprobe_p acmag = 0
alter iprobe_p acmag = 1
ac dec 40 10 1e9
wrdata bias_loop_vbp.txt ac1.v(vbp) ac2.i(vprobe_p)
alter iprobe_p acmag = 0
alter vprobe_v acmag = 1
ac dec 40 10 1e9
alter vprobe_v acmag = 0
alter iprobe_v acmag = 1
ac dec 40 10 1e9
wrdata bias_loop_vbv.txt ac3.v(vbv) ac4.i(vprobe_v)
.endc

.end
