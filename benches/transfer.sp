* transfer  charge per clock period for each bit and transition
* ------------------------------------------------------------------------------
* The circuit is in include/transfer_circuit.sp. This deck adds a copy of the
* front end, whose DC ratio at each temperature sets the balance current.
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/transfer_circuit.sp

* ==============================================================================
* DC ratio on a copy, as in frontend_dc
* ==============================================================================

xpower_c  vdda 0 en 0 run_c ena_c enb_c rst_c rstb_c runa_c runb_c vbp_c vbv_c vcp_c vbn_c
+         lewt_power
xcore_c   vdda 0 vbp_c vbv_c vcp_c vcm_c vbn_c vbp_c vbv_c lewt_bias_core
xbank_c   vdda 0 vbp_c vbv_c vcp_c bit_c2 bitb_c2 runa_c vg_c vcm_c lewt_mirror_bank
vrun_c    run_c    0        {vdd}
vbit_c    bit_c2   0        0
ebitb_c   bitb_c2  0        vdda bit_c2 1
vsense    vg_c     vgx_c    0
egnd_c    vgx_c    0        vcm_c 0 1

.save i(vsense)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

foreach temp_c -40 27 85
  option temp = $temp_c

  * DC ratio of the copy
  alter vbit_c dc = 0
  op
  let i_temp = i(vsense)
  set i_temp_value = "$&i_temp"
  alter vbit_c dc = $&vdd_value
  op
  let i_vbe = -i(vsense)
  set i_vbe_value = "$&i_vbe"

  * balance, then the patterns
  let i_balance = ($i_temp_value - i_vbe) / 2
  set i_balance_value = "$&i_balance"
.include $ROOT/benches/include/transfer_run.sp
end
.endc

.end
