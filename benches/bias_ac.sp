* bias_ac  loop gain of both bias core loops with their real loads
* ------------------------------------------------------------------------------
* Each loop is broken between its amplifier output and the line it drives
* (Tian probe). Every block that hangs on vbp and vbv in the channel is here.
* ------------------------------------------------------------------------------

vdda      vdda  0      {vdd}
ren       vdda  en     1k
vrst      rst_d 0      {vdd}
rrst      rst_d rst_int 1k
vrun      run   0      0
vbit      bit   0      0
rbitb     vdda  bitb   1k

xpower    vdda 0 en rst_int run ena enb rst rstb runa runb vbp vbv vcp vbn lewt_power
xcore     vdda 0 vbp vbv vcp vcm vbn vbp_amp vbv_amp lewt_bias_core
xbank     vdda 0 vbp vbv vcp bit bitb runa vg vcm lewt_mirror_bank
xint      vdda 0 vbp vcm vg vg vg rst rstb lewt_integrator
xcmp      vdda 0 0 runa runb vcm vg bit_c bitb_c lewt_comparator

* Tian probes, amplifier output to the line
vprobe_p  vbp_amp vbp  dc 0 ac 0
iprobe_p  0       vbp  dc 0 ac 0
vprobe_v  vbv_amp vbv  dc 0 ac 0
iprobe_v  0       vbv  dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
op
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
