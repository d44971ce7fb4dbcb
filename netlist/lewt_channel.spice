* ------------------------------------------------------------------------------
* lewt_channel.spice  LEWT analog channel, leaf cells joined
* ------------------------------------------------------------------------------
* vbp_amp and vbv_amp are the bias loops' amplifier outputs. They are ports of
* the bias core only so that the loop-gain bench can break the loops there, and
* they are joined to vbp and vbv here. The integrator's ao and out are joined
* the same way.

.subckt lewt_channel VDDA VSSA clk en rst_int run bit

* control buffers, power-down and start-up
xpower  VDDA VSSA en rst_int run ena enb rst rstb runa runb vbp vbv vcp vbn
+       lewt_power

* reference currents and common mode
xcore   VDDA VSSA vbp vbv vcp vcm vbn vbp vbv lewt_bias_core

* I_TEMP and I_VBE steering into the virtual ground
xbank   VDDA VSSA vbp vbv vcp bit bitb runa vg vcm lewt_mirror_bank

* integrator and comparator
xint    VDDA VSSA vbp vcm vg out out rst rstb lewt_integrator
xcmp    VDDA VSSA clk runa runb vcm out bit bitb lewt_comparator

* top-level routing, estimated
cw_vg   vg   VSSA 20f
cw_out  out  VSSA 20f
cw_bit  bit  VSSA 15f
cw_bitb bitb VSSA 15f
cw_vcm  vcm  VSSA 30f

.ends lewt_channel
