* ------------------------------------------------------------------------------
* transfer_circuit.sp  the channel's blocks with a forced bit, for the charge
*                      of each clock period
* ------------------------------------------------------------------------------
* Included by transfer.sp, which sets the balance current from a copy of the
* front end, and by model_transfer.sp, which sets it from the model bench's
* own frontend_dc sweep.
*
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
.save v(clk) v(bit) v(out) v(vg) v(out_k) v(vg_k)
