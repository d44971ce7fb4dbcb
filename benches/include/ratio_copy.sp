* ------------------------------------------------------------------------------
* ratio_copy.sp  bench copy of the bias core and mirror bank for the DC ratio
* ------------------------------------------------------------------------------
* Included by channel.sp and long_ratio.sp. The channel itself has no sense
* point, because the drawn bank's extracted devices carry no fixed names.
* ------------------------------------------------------------------------------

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

