* channel  whole LEWT channel, one 128-cycle conversion with the logic in d_cosim
* ------------------------------------------------------------------------------
* The DC ratio is read in this deck from a bench copy of the bias core and the
* mirror bank, wired as in frontend_dc (include/ratio_copy.sp).
* Gear integration at a 5 ns maximum step. The trapezoidal rule at 20 ns
* moved the transition charges at tt and 27 C to -75.5 and +72.3 fC (-80.9 and
* +80.6 fC at 5 ns), and the count ran about 0.14 count high in 128 cycles at
* tt and 0.5 at ss_cold, growing with the length of the conversion.
* The integrator output and virtual ground are written beside the bits, so
* that the post takes the charge left on C_int off the balance (departure).
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/conversion.sp

.include $ROOT/benches/include/ratio_copy.sp

.save i(vdda) v(vdig) v(clk) v(run) v(bit) v(en) v(ready)
+     v(r13) v(r12) v(r11) v(r10) v(r9) v(r8) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0)
+     v(xdut.out) v(xdut.vg) i(vsense_c)

.control
set num_threads=1
set wr_singlescale
option method=gear
tran 5n 205u 0 5n

* conversion window
meas tran t_run  when v(run)=0.9 rise=1
meas tran t_done when v(run)=0.9 fall=1
meas tran i_temp avg i(vsense_c) from=20u to=30u
meas tran i_vbe  avg i(vsense_c) from=50u to=60u
meas tran i_supply avg i(vdda) from=$&t_run to=$&t_done

.include $ROOT/benches/include/conversion_result.sp

echo "i_temp $&i_temp" > channel_dc.txt
echo "i_vbe $&i_vbe" >> channel_dc.txt
echo "i_supply $&i_supply" >> channel_dc.txt
echo "result $&code" >> channel_dc.txt
echo "ready $&ready_v" >> channel_dc.txt
echo "half $&half" >> channel_dc.txt
echo "run_start $&t_run" >> channel_dc.txt
echo "charge_start $&start_at" >> channel_dc.txt
wrdata channel_wave.txt v(clk) v(run) v(bit) v(xdut.out) v(xdut.vg)
.endc

.end
