* transfer  charge per clock period for each bit and transition
* ------------------------------------------------------------------------------
* The bank takes its bit from a second comparator, clocked with the channel's
* own, whose inputs are buffered copies of vcm and a bench level. Its edges
* follow the real latch at the real common mode, and its kickback stays off
* vcm. The channel's comparator watches vcm and the integrator output as in
* the channel, so the kickback on both is real.
*
* The patterns hold as many ones as zeros, and a current at vg cancels the
* mean of I_TEMP and I_VBE, so the integrator output stays within 0.25 V of vcm
* at every temperature. The post script takes its charge off each period, with
* C_int measured on a copy of the integrator.
*
* The comparator's SR latch takes its decision on the delayed clock clkr, so the
* steering moves at a fixed time after the edge whatever the overdrive, and the
* charges forced at 60 mV hold for the loop's spread of overdrives. A time step
* above 2 ns let the latch settle to its other state before clkr.
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and controls
* ==============================================================================

vdda      vdda     0        {vdd}
ven       en_d     0        {vdd}
ren       en_d     en       1k

* 1 MHz clock rising at 0.5 us plus whole microseconds, as in the channel
vclk      clk_src  0        pulse(0 {vdd_digital} 0.5u 2n 2n 498n 1u)
rclk      clk_src  clk      1k

* run rises after the edge at 2.5 us, the reset opens 0.4 us before the first
* decision at 3.5 us
vrun      run_d    0        pwl(0 0 2.503u 0 2.505u {vdd})
rrun      run_d    run      1k
vrst      rst_d    0        pwl(0 {vdd} 3.1u {vdd} 3.102u 0)
rrst      rst_d    rst_int  1k

* ==============================================================================
* Bit source
* ==============================================================================

* Cycle k is decided at 3.5 us + k us from the level held over the low clock
* phase before it. Cycles 0 to 9 are 1010..., cycles 10 to 25 are 1100 1100...
valt      pattern  pat_b    pulse(0 1 2.6u 2n 2n 0.996u 2u 5)
vpair     pat_b    0        pulse(0 1 12.6u 2n 2n 1.996u 4u 4)
ecm_f     pin      0        vcm 0 1
bforce    nin      0        v = v(vcm) + 60m - 120m * v(pattern)

xforce    vdda 0 clk runa runb pin nin bit bitb lewt_comparator

* ==============================================================================
* Channel blocks
* ==============================================================================

xpower    vdda 0 en rst_int run ena enb rst rstb runa runb vbp vbv vcp vbn lewt_power
xcore     vdda 0 vbp vbv vcp vcm vbn vbp vbv lewt_bias_core
xbank     vdda 0 vbp vbv vcp bit bitb runa vg vcm lewt_mirror_bank
xint      vdda 0 vbp vcm vg out out rst rstb lewt_integrator
xcmp      vdda 0 clk runa runb vcm out bit_c bitb_c lewt_comparator

* routing as estimated in lewt_channel
cw_vg     vg       0        20f
cw_out    out      0        20f
cw_bit    bit      0        15f
cw_bitb   bitb     0        15f
cw_vcm    vcm      0        30f

* balance current out of vg, set for each temperature
ibal      vg       0        0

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

* ==============================================================================
* C_int on a copy of the integrator
* ==============================================================================

* 300 fC into the copy's virtual ground at 1.5 us, after its reset opens
ecm_k     vcm_k    0        vcm 0 1
vrst_k    rst_k    0        pwl(0 {vdd} 1u {vdd} 1.002u 0)
erstb_k   rstb_k   0        vdda rst_k 1
xint_k    vdda 0 vbp vcm_k vg_k out_k out_k rst_k rstb_k lewt_integrator
ical      0        vg_k     pulse(0 1u 1.5u 10n 10n 290n 1)

.csparam vdd_value = {vdd}

.options reltol=1e-4
.save v(clk) v(bit) v(out) v(vg) v(out_k) v(vg_k) i(vsense)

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
  alter ibal dc = $i_balance_value
  tran 2n 30u 0 2n

  let held_k = v(out_k) - v(vg_k)
  meas tran held_before find held_k at=1.45u
  meas tran held_after  find held_k at=2.2u
  let c_int = 300f / (held_before - held_after)

  echo "temp $temp_c" > transfer_{$temp_c}_dc.txt
  echo "vdd $&vdd_value" >> transfer_{$temp_c}_dc.txt
  echo "i_temp $i_temp_value" >> transfer_{$temp_c}_dc.txt
  echo "i_vbe $i_vbe_value" >> transfer_{$temp_c}_dc.txt
  echo "i_balance $i_balance_value" >> transfer_{$temp_c}_dc.txt
  echo "c_int $&c_int" >> transfer_{$temp_c}_dc.txt
  echo "period 1e-6" >> transfer_{$temp_c}_dc.txt
  echo "first_sample 5.495e-6" >> transfer_{$temp_c}_dc.txt
  echo "cycles 24" >> transfer_{$temp_c}_dc.txt
  wrdata transfer_{$temp_c}_wave.txt v(clk) v(bit) v(out) v(vg)
end
.endc

.end
