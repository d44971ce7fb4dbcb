* long_conversion  channel conversion with the 4096-cycle logic
* ------------------------------------------------------------------------------
* The channel of channel.sp under lewt_control built with N = 4096 and a bit
* log (long_monitor.sv). The DC ratio comes from long_ratio.sp. long_cycles
* sets how many periods after run rises are simulated, so a window of a few
* hundred cycles can be run without finishing the conversion. long_step and
* long_gear set the maximum time step and the integration method (the deck's
* 20 ns trapezoidal step, or the model bench's Gear at 5 ns).
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/conversion_circuit.sp

.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctl_4096.vvp"] delay=1e-10

.param long_step = 20n
.param long_gear = 0
.param long_cycles = 4096
.csparam long_step = {long_step}
.csparam long_gear = {long_gear}
.csparam long_cycles = {long_cycles}
.csparam long_stop = {72u + long_cycles * 1u}

.save v(vdig) v(clk) v(run) v(bit) v(ready)
+     v(r13) v(r12) v(r11) v(r10) v(r9) v(r8) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0)
+     v(xdut.out) v(xdut.vg)

.control
set num_threads=1
set wr_singlescale
if long_gear > 0.5
  option method=gear
end
tran $&long_step $&long_stop 0 $&long_step

let run_level = v(vdig)[0] / 2
meas tran t_run when v(run)=run_level rise=1

.include $ROOT/benches/include/conversion_result.sp

echo "result $&code" > long_dc.txt
echo "ready $&ready_v" >> long_dc.txt
echo "half $&half" >> long_dc.txt
echo "run_start $&t_run" >> long_dc.txt
echo "cycles $&long_cycles" >> long_dc.txt
echo "step $&long_step" >> long_dc.txt
echo "gear $&long_gear" >> long_dc.txt
wrdata long_wave.txt v(clk) v(run) v(bit) v(xdut.out) v(xdut.vg)
.endc

.end
