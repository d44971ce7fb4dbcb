* wakeup  ratio settling from the enable edge
* ------------------------------------------------------------------------------
* The bank steers I_TEMP into the virtual ground and I_VBE from its vcm port, so
* both currents are seen at once. Every block that loads the bias lines in the
* channel is present.
* ------------------------------------------------------------------------------

vdda      vdda  0      {vdd}
ven       en_d  0      pulse(0 {vdd_digital} 5u 2n 2n 1 2)
ren       en_d  en     1k
vrst      rst_d 0      {vdd}
rrst      rst_d rst_int 1k
rrun      vdda  run    1k
vbit      bit   0      0
rbitb     vdda  bitb   1k

xpower    vdda 0 en rst_int run ena enb rst rstb runa runb vbp vbv vcp vbn lewt_power
xcore     vdda 0 vbp vbv vcp vcm vbn vbp vbv lewt_bias_core
xbank     vdda 0 vbp vbv vcp bit bitb runa vg vbank lewt_mirror_bank
xint      vdda 0 vbp vcm vgi outi outi rst rstb lewt_integrator
xcmp      vdda 0 0 runa runb vcm outi bit_c bitb_c lewt_comparator

vsense_t  vg    vgx    0
egnd      vgx   0      vcm 0 1
vsense_v  vbank vcm    0

.options method=gear
.save i(vsense_t) i(vsense_v) v(en)

.control
set num_threads=1
set wr_singlescale
tran 50n 150u 0 100n
linearize
wrdata wakeup.txt v(en) i(vsense_t) i(vsense_v)
.endc

.end
