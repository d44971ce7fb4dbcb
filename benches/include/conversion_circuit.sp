* ------------------------------------------------------------------------------
* conversion_circuit.sp  the channel under its logic, any conversion length
* ------------------------------------------------------------------------------
* Included by conversion.sp for the 128-cycle logic and by long_conversion.sp
* for the 4096-cycle logic, each of which gives the model ctl its own build.
* Supplies, clock, reset and start, the logic in d_cosim with its trim words
* zero, the kit's buffers on the controls, the channel, and the start charge on
* C_int.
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
* Conversion-control logic, offset and gain words zero, curvature term and
* dem off. The state lines stay in the digital domain until the channel
* takes them.
* ==============================================================================

abridge_in  [clk rst_n start bit low] [d_clk d_rst_n d_start d_bit d_dem] to_digital
aoffset     [low low low low low low low low low low] [o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] to_digital
again       [low low low low low low low low low low low low]
+           [g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0] to_digital
acurvature  [low] [curvature] to_digital
actl        [d_clk d_rst_n d_start o9 o8 o7 o6 o5 o4 o3 o2 o1 o0
+            g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 curvature d_bit d_dem]
+           [d_en d_rst_int d_run d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4
+            d_r3 d_r2 d_r1 d_r0 d_f3 d_f2 d_f1 d_f0 d_ready d_state2 d_state1 d_state0] ctl
abridge_out [d_en d_rst_int d_run d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4
+            d_r3 d_r2 d_r1 d_r0 d_ready]
+           [en_raw rst_int_raw run_raw r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 ready]
+           to_analog

* equal thresholds, because a clock passing through X gives Icarus two edges
.model to_digital adc_bridge in_low={vdd_digital/2} in_high={vdd_digital/2}
+                 rise_delay=100p fall_delay=100p
.model to_analog  dac_bridge out_low=0 out_high={vdd_digital} out_undef={vdd_digital/2}
+                 t_rise=1n t_fall=1n

* kit standard cells drive the macro's controls
xbuf_en   en_raw      0 0 vdig vdig en      sky130_fd_sc_hd__buf_2
xbuf_rst  rst_int_raw 0 0 vdig vdig rst_int sky130_fd_sc_hd__buf_2
xbuf_run  run_raw     0 0 vdig vdig run     sky130_fd_sc_hd__buf_2

* ==============================================================================
* Channel
* ==============================================================================

xdut      vdda 0 clk en rst_int run bit lewt_channel

* start charge on C_int (3.1 pF) after the integrator reset opens and before
* the first decision; zero in the normal run. The channel bench's post checks
* the window.
.param start_mv = 0 start_at = 69.7u
.csparam start_at = {start_at}
istart    xdut.vg  0  pulse(0 {start_mv * 1e-3 * 3.1e-12 / 200n} {start_at} 10n 10n 190n 1)
