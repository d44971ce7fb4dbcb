* departure  residue-corrected balance of one 128-cycle conversion
* ------------------------------------------------------------------------------
* The conversion of channel.sp by Gear integration at a 5 ns maximum step,
* with the integrator output and virtual ground saved, so that the charge
* left on C_int can be taken off the count. The trapezoidal rule at the
* channel deck's 20 ns step lets the SR latch settle before clkr and gave
* +5.0 counts in 4096 cycles at tt and 27 C, where Gear at 5 ns gives +0.6.
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/conversion.sp

.include $ROOT/benches/include/ratio_copy.sp

.save v(vdig) v(clk) v(run) v(bit) v(ready)
+     v(r13) v(r12) v(r11) v(r10) v(r9) v(r8) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0)
+     v(xdut.out) v(xdut.vg) i(vsense_c)

.control
set num_threads=1
set wr_singlescale
option method=gear
tran 5n 205u 0 5n

meas tran t_run  when v(run)=0.9 rise=1
meas tran i_temp avg i(vsense_c) from=20u to=30u
meas tran i_vbe  avg i(vsense_c) from=50u to=60u

.include $ROOT/benches/include/conversion_result.sp

echo "i_temp $&i_temp" > departure_dc.txt
echo "i_vbe $&i_vbe" >> departure_dc.txt
echo "result $&code" >> departure_dc.txt
echo "ready $&ready_v" >> departure_dc.txt
echo "half $&half" >> departure_dc.txt
echo "run_start $&t_run" >> departure_dc.txt
wrdata departure_wave.txt v(clk) v(run) v(bit) v(xdut.out) v(xdut.vg)
.endc

.end
