* channel  whole LEWT channel, one 128-cycle conversion with the logic in d_cosim
* ------------------------------------------------------------------------------
* The DC ratio is read in this deck from a bench copy of the bias core and the
* mirror bank, wired as in frontend_dc. The channel itself has no sense point,
* because the drawn bank's extracted devices carry no fixed names.
* ------------------------------------------------------------------------------

.include $ROOT/netlist/lewt_channel.spice

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ==============================================================================
* Supplies and stimulus
* ==============================================================================

vdda      vdda     0        {vdd}
vdig      vdig     0        {vdd_digital}
vlow      low      0        0

* 1 MHz clock rising at 0.5 us plus whole microseconds, 2 ns edges behind 1 kOhm
vclk      clk_src  0        pulse(0 {vdd_digital} 0.5u 2n 2n 498n 1u)
rclk      clk_src  clk      1k

vrst      rst_n    0        pwl(0 0 2u 0 2.002u {vdd_digital})

* start is taken by the edge at 5.5 us
vstart    start    0        pwl(0 0 4.7u 0 4.702u {vdd_digital} 7.7u {vdd_digital} 7.702u 0)

* ==============================================================================
* Conversion-control logic, offset word zero
* ==============================================================================

abridge_in  [clk rst_n start bit] [d_clk d_rst_n d_start d_bit] to_digital
aoffset     [low low low low low low low low low low] [o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] to_digital
actl        [d_clk d_rst_n d_start o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 d_bit]
+           [d_en d_rst_int d_run d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4
+            d_r3 d_r2 d_r1 d_r0 d_ready] ctl
abridge_out [d_en d_rst_int d_run d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4
+            d_r3 d_r2 d_r1 d_r0 d_ready]
+           [en_raw rst_int_raw run_raw r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 ready]
+           to_analog

* equal thresholds, because a clock passing through X gives Icarus two edges
.model to_digital adc_bridge in_low={vdd_digital/2} in_high={vdd_digital/2}
+                 rise_delay=100p fall_delay=100p
.model to_analog  dac_bridge out_low=0 out_high={vdd_digital} out_undef={vdd_digital/2}
+                 t_rise=1n t_fall=1n
.model ctl        d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctl.vvp"] delay=1e-10

* kit standard cells drive the macro's controls
xbuf_en   en_raw      0 0 vdig vdig en      sky130_fd_sc_hd__buf_2
xbuf_rst  rst_int_raw 0 0 vdig vdig rst_int sky130_fd_sc_hd__buf_2
xbuf_run  run_raw     0 0 vdig vdig run     sky130_fd_sc_hd__buf_2

* ==============================================================================
* Channel
* ==============================================================================

xdut      vdda 0 clk en rst_int run bit lewt_channel

* start charge on C_int (3.1 pF) after the integrator reset opens and before
* the first decision; zero in the normal run. The post checks the window.
.param start_mv = 0 start_at = 69.7u
.csparam start_at = {start_at}
istart    xdut.vg  0  pulse(0 {start_mv * 1e-3 * 3.1e-12 / 200n} {start_at} 10n 10n 190n 1)

* ==============================================================================
* DC ratio on a bench copy
* ==============================================================================

* The copy runs from t = 0 on its own supply, so i(vdda) stays the channel's.
* Its bit is low until 30 us and high after, so I_TEMP is read from 20 to 30 us
* and I_VBE from 50 to 60 us, both inside WAKE.
vdda_c    vdda_c   0        {vdd}
ren_c     vdda_c   en_c     1k
rrun_c    vdda_c   run_c    1k
vbit_c    bit_d_c  0        pwl(0 0 30u 0 30.002u {vdd})
rbit_c    bit_d_c  bit_c    1k
ebitb_c   bitb_c   0        vdda_c bit_c 1

xpower_c  vdda_c 0 en_c 0 run_c ena_c enb_c rst_c rstb_c runa_c runb_c vbp_c vbv_c vcp_c vbn_c
+         lewt_power
xcore_c   vdda_c 0 vbp_c vbv_c vcp_c vcm_c vbn_c vbp_c vbv_c lewt_bias_core
xbank_c   vdda_c 0 vbp_c vbv_c vcp_c bit_c bitb_c runa_c vg_c vcm_c lewt_mirror_bank

vsense_c  vg_c     vgx_c    0
egnd_c    vgx_c    0        vcm_c 0 1

.save i(vdda) v(vdig) v(clk) v(run) v(bit) v(en) v(ready)
+     v(r13) v(r12) v(r11) v(r10) v(r9) v(r8) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0)
+     i(vsense_c) v(xdut.out) v(xdut.vg) v(xdut.vcm)

.control
set num_threads=1
set wr_singlescale
tran 20n 205u 0 20n

* conversion window
meas tran t_run  when v(run)=0.9 rise=1
meas tran t_done when v(run)=0.9 fall=1
meas tran i_temp avg i(vsense_c) from=20u to=30u
meas tran i_vbe  avg i(vsense_c) from=50u to=60u
meas tran i_supply avg i(vdda) from=$&t_run to=$&t_done

* logic result, read after ready
let last = length(time) - 1
let half = v(vdig)[last] / 2
let code = (v(r0)[last] gt half) + 2 * (v(r1)[last] gt half) + 4 * (v(r2)[last] gt half)
+ + 8 * (v(r3)[last] gt half) + 16 * (v(r4)[last] gt half) + 32 * (v(r5)[last] gt half)
+ + 64 * (v(r6)[last] gt half) + 128 * (v(r7)[last] gt half) + 256 * (v(r8)[last] gt half)
+ + 512 * (v(r9)[last] gt half) + 1024 * (v(r10)[last] gt half) + 2048 * (v(r11)[last] gt half)
+ + 4096 * (v(r12)[last] gt half) - 8192 * (v(r13)[last] gt half)
let ready_v = v(ready)[last]

echo "i_temp $&i_temp" > channel_dc.txt
echo "i_vbe $&i_vbe" >> channel_dc.txt
echo "i_supply $&i_supply" >> channel_dc.txt
echo "result $&code" >> channel_dc.txt
echo "ready $&ready_v" >> channel_dc.txt
echo "half $&half" >> channel_dc.txt
echo "run_start $&t_run" >> channel_dc.txt
echo "charge_start $&start_at" >> channel_dc.txt
wrdata channel_wave.txt v(clk) v(run) v(bit)
wrdata channel_int.txt v(clk) v(run) v(bit) v(xdut.out) v(xdut.vg) v(xdut.vcm)
.endc

.end
