* model_transfer  charge per clock period for each bit and transition, at one
*                 temperature, for the model bench
* ------------------------------------------------------------------------------
* The circuit of transfer.sp without its front-end copy. The model bench runs
* this deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST once for each transfer
* temperature, and gives it transfer_temp and the I_TEMP and I_VBE of its own
* frontend_dc sweep at that temperature and the corner's supply. The sweep's
* circuit is the copy's; at 27 C its values are interpolated between 25 and
* 30 C. The copy cost about as much simulation time as the channel's blocks.
* signoff does not run this deck as a bench of its own.
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/transfer_circuit.sp

.csparam transfer_temp = {transfer_temp}
.csparam i_temp = {i_temp}
.csparam i_vbe = {i_vbe}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

set temp_c = $&transfer_temp
option temp = $temp_c

set i_temp_value = "$&i_temp"
set i_vbe_value = "$&i_vbe"
let i_balance = (i_temp - i_vbe) / 2
set i_balance_value = "$&i_balance"
.include $ROOT/benches/include/transfer_run.sp
.endc

.end
