* channel  whole LEWT channel, one 128-cycle conversion with the logic in d_cosim
* ------------------------------------------------------------------------------
* The DC ratio is read in this deck from a bench copy of the bias core and the
* mirror bank, wired as in frontend_dc. The channel itself has no sense point,
* because the drawn bank's extracted devices carry no fixed names.
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/conversion.sp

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
+     i(vsense_c)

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

.include $ROOT/benches/include/conversion_result.sp

echo "i_temp $&i_temp" > channel_dc.txt
echo "i_vbe $&i_vbe" >> channel_dc.txt
echo "i_supply $&i_supply" >> channel_dc.txt
echo "result $&code" >> channel_dc.txt
echo "ready $&ready_v" >> channel_dc.txt
echo "half $&half" >> channel_dc.txt
echo "run_start $&t_run" >> channel_dc.txt
echo "charge_start $&start_at" >> channel_dc.txt
wrdata channel_wave.txt v(clk) v(run) v(bit)
.endc

.end
