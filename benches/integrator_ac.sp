* integrator_ac  loop gain of the integrator amplifier with its real loads
* ------------------------------------------------------------------------------
* The loop is broken at the integrator's ao/out port pair (Tian probe). The mirror
* bank on vg is steering I_TEMP into it, the comparator input hangs on out. A
* 1e12 H path closes the loop for the operating point only.
* ------------------------------------------------------------------------------

vdda      vdda  0      {vdd}
ren       vdda  en     1k
vrst      rst_int 0    0
rrun      vdda  run    1k
vbit      bit   0      0
rbitb     vdda  bitb   1k

xpower    vdda 0 en rst_int run ena enb rst rstb runa runb vbp vbv vcp vbn lewt_power
xcore     vdda 0 vbp vbv vcp vcm vbn vbp vbv lewt_bias_core
xbank     vdda 0 vbp vbv vcp bit bitb runa vg vcm lewt_mirror_bank
xint      vdda 0 vbp vcm vg out ao rst rstb lewt_integrator
xcmp      vdda 0 0 runa runb vcm out bit_c bitb_c lewt_comparator

* Tian probe: voltage from the driving side ao to out, current into out
vprobe    ao    out    dc 0 ac 1
iprobe    0     out    dc 0 ac 0

* DC path for the operating point
ldc       out   xdl    1e12
rdc       xdl   vg     1

.control
set num_threads=1
set wr_singlescale
op
ac dec 40 10 1e9
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1e9
wrdata integrator_loop.txt ac1.v(out) ac2.i(vprobe)
.endc

.end
