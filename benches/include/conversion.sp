* ------------------------------------------------------------------------------
* conversion.sp  the channel under its logic for one 128-cycle conversion
* ------------------------------------------------------------------------------
* Included by channel.sp, which adds a copy of the front end for the DC ratio,
* and by model_channel.sp, which runs the same conversion for the model bench
* by Gear integration at a finer time step.
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/conversion_circuit.sp

.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctl.vvp"] delay=1e-10
