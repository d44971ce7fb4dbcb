* model_channel  the channel's 128-cycle conversion for the model bench
* ------------------------------------------------------------------------------
* The conversion of channel.sp without its front-end copy, whose DC ratio the
* model bench takes from its own frontend_dc sweeps. The copy cost as much
* simulation time as the channel itself.
* Gear integration at a 5 ns maximum step. With the trapezoidal rule the SR
* latch flips before clkr at the channel bench's 20 ns, and at 5 ns it still
* does at ff_hot, which moves the transition charges by several fC; the
* transfer bench runs at 2 ns for this. Gear at 5 ns gave the trapezoidal 2 ns
* run's bits, t_bit within 0.4 ns, transition charges within 0.3 fC and balance
* within 0.004 count at tt, ss_cold and ff_hot, in 60 % of its time. Gear at
* 10 ns did not: its transition charges spread by 8 fC at ff_hot.
* The model bench runs this deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
* signoff does not run it as a bench of its own.
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/conversion.sp

.save v(vdig) v(clk) v(run) v(bit) v(ready)
+     v(r13) v(r12) v(r11) v(r10) v(r9) v(r8) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0)
+     v(xdut.out) v(xdut.vg) v(xdut.vcm)

.control
set num_threads=1
set wr_singlescale
option method=gear
tran 5n 205u 0 5n

meas tran t_run when v(run)=0.9 rise=1

.include $ROOT/benches/include/conversion_result.sp

echo "result $&code" > channel_dc.txt
echo "ready $&ready_v" >> channel_dc.txt
echo "half $&half" >> channel_dc.txt
echo "run_start $&t_run" >> channel_dc.txt
wrdata channel_int.txt v(clk) v(run) v(bit) v(xdut.out) v(xdut.vg) v(xdut.vcm)
.endc

.end
