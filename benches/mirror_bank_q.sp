* mirror_bank_q  charge into vg per steering transition of the mirror bank
* ------------------------------------------------------------------------------
* The bias core is replaced by diode replicas of the copies fed from ideal
* currents, so that each corner carries the core's currents rather than one
* corner's gate voltages. The replicas are drawn as the copies are, two W=4
* units, because a W=8 device falls in another model bin and carries about
* 15 percent less at the same gate voltage. The 20 pF capacitors stand in for the core's MOS
* capacitors on its bias lines. vg and vcm are held at the vcm level, so the
* current of vvg is the whole charge that the bank delivers to the integrator.
* ------------------------------------------------------------------------------

.param vcm_level = 0.6
.param edge      = 200p

* supply
vdda      vdda  0      {vdd}

* bias lines: I_TEMP is PTAT, I_VBE falls with VBE, both as the core gives them
bitemp    vbp   0      i = 0.50u * (temper + 273.15) / 300.15
bivbe     vbv   0      i = 0.48u - 1.6n * (temper - 27)
icas      vcp   0      0.58u
xtempa    vbp   vbp    vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=16
xtempb    vbp   vbp    vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=16
xvbea     vbv   vbv    vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=16
xvbeb     vbv   vbv    vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=16
xcas      vcp   vcp    vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=10
cbp       vbp   vdda   20p
cbv       vbv   vdda   20p
ccp       vcp   vdda   20p

* steering controls: run at 0.5 us, bit up at 2 us and down at 4 us
vrun      runa  0      pulse(0 {vdd} 0.5u {edge} {edge} 10u 20u)
vbit      bit   0      pulse(0 {vdd} 2u {edge} {edge} 2u 10u)
vbitb     bitb  0      pulse({vdd} 0 2u {edge} {edge} 2u 10u)

* virtual ground and the unused-current node
vvg       vg    0      {vcm_level}
vvcm      vcm   0      {vcm_level}

* device under test
xbank     vdda 0 vbp vbv vcp bit bitb runa vg vcm lewt_mirror_bank

.options method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-18
.save v(bit) i(vvg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 5.5u 0 2n
wrdata mirror_bank_q.txt v(bit) i(vvg)
.endc

.end
