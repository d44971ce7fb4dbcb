* frontend_dc  bias core and mirror bank over temperature and supply
* ------------------------------------------------------------------------------
* The integrator is replaced by an ideal virtual ground that follows vcm, because
* in DC a real integrator rails on any net current. Everything else is the
* product's own cells. Trim is taken at 27 C and 1.8 V, then held for the
* 1.62 V and 1.98 V sweeps.
* ------------------------------------------------------------------------------

* supply and controls
vdda      vdda  0      {vdd}
ren       en_d  en     1k
ven       en_d  0      {vdd}
rrun      run_d run    1k
vrun      run_d 0      {vdd}
vrst      rst_int 0    0
vbit      bit_d 0      0
rbit      bit_d bit    1k
ebitb     bitb  0      vdda bit 1

* device under test
xpower    vdda 0 en rst_int run ena enb rst rstb runa runb vbp vbv vcp vbn lewt_power
xcore     vdda 0 vbp vbv vcp vcm vbn vbp vbv lewt_bias_core
xbank     vdda 0 vbp vbv vcp bit bitb runa vg vcm lewt_mirror_bank

* virtual ground with current sense
vsense    vg    vgx    0
egnd      vgx   0      vcm 0 1

.save i(vsense) v(vcm)

* 1 in the kit's mismatch sections, so a mismatch sample knows itself
.csparam mismatch_run = {MC_MM_SWITCH}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A mismatch sample is judged at 1.8 V after the trims at 27 C and at -40 C,
* so it runs 1.8 V alone at -40, -20, 0, 60 and 85 C and at 25 and 30 C, the
* points that the 27 C trim reads between. Under signoff's ngspice set-up
* every point of a sweep restarts by gmin stepping, so the whole sweep would
* cost four times as much.
if mismatch_run > 0.5
  alter vdda dc = 1.8
  alter ven dc = 1.8
  alter vrun dc = 1.8
  alter vbit dc = 0
  dc temp -40 0 20
  wrdata sample_temp_cold.txt i(vsense) v(vcm)
  dc temp 25 30 5
  wrdata sample_temp_middle.txt i(vsense) v(vcm)
  dc temp 60 85 25
  wrdata sample_temp_warm.txt i(vsense) v(vcm)
  alter vbit dc = 1.8
  dc temp -40 0 20
  wrdata sample_vbe_cold.txt i(vsense) v(vcm)
  dc temp 25 30 5
  wrdata sample_vbe_middle.txt i(vsense) v(vcm)
  dc temp 60 85 25
  wrdata sample_vbe_warm.txt i(vsense) v(vcm)
else
  * sweeps: 1.8 V first, because the trim is taken there
  foreach supply 1.8 1.62 1.98
    alter vdda dc = $supply
    alter ven dc = $supply
    alter vrun dc = $supply
    alter vbit dc = 0
    dc temp -40 85 5
    wrdata sweep_{$supply}_temp.txt i(vsense) v(vcm)
    alter vbit dc = $supply
    dc temp -40 85 5
    wrdata sweep_{$supply}_vbe.txt i(vsense) v(vcm)
  end
end
.endc

.end
