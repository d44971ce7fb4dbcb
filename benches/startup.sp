* startup  bias currents after a supply ramp with enable held high
* ------------------------------------------------------------------------------
* The reference is the DC operating point at the corner supply, which the
* static start-up makes unique. Both ramps must end at it.
* ------------------------------------------------------------------------------

* supply ramps from zero; en follows the supply through its source resistance
vdda      vdda  0      pwl(0 {vdd*start} {ramp} {vdd})
ren       vdda  en     1k
rrst      vdda  rst_int 1k
rrun      vdda  run    1k
vbit      bit   0      0
rbitb     vdda  bitb   1k

* channel front end with its bias loads
xpower    vdda 0 en rst_int run ena enb rst rstb runa runb vbp vbv vcp vbn lewt_power
xcore     vdda 0 vbp vbv vcp vcm vbn vbp vbv lewt_bias_core
xbank     vdda 0 vbp vbv vcp bit bitb runa vg vbank lewt_mirror_bank
xint      vdda 0 vbp vcm vgi outi outi rst rstb lewt_integrator
xcmp      vdda 0 0 runa runb vcm outi bit_c bitb_c lewt_comparator

* virtual ground and current sense at the bank's outputs
vsense_t  vg    vgx    0
egnd      vgx   0      vcm 0 1
vsense_v  vbank vcm    0

.param ramp = 10u start = 1
.options method=gear
.save i(vsense_t) i(vsense_v) v(vdda)

.control
set num_threads=1
set wr_singlescale

* operating point at the full supply; the transient fallback must run longer
* than the 40 us wake-up, or it stops with the VBE loop still slewing
optran 1 1 1 100n 500u 0
op
let it_op = i(vsense_t)
let iv_op = i(vsense_v)
echo "op $&it_op $&iv_op" > startup_op.txt

* ramps of 10 us and 1 ms
alterparam start = 0
reset
tran 100n 110u 0 200n
meas tran it_fast avg i(vsense_t) from=100u to=110u
meas tran iv_fast avg i(vsense_v) from=100u to=110u
echo "fast $&it_fast $&iv_fast" >> startup_op.txt
alterparam ramp = 1m
reset
tran 1u 1.1m 0 2u
meas tran it_slow avg i(vsense_t) from=1.09m to=1.1m
meas tran iv_slow avg i(vsense_v) from=1.09m to=1.1m
echo "slow $&it_slow $&iv_slow" >> startup_op.txt
.endc

.end
