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

* balance, then the patterns, as in transfer.sp
let i_balance = (i_temp - i_vbe) / 2
alter ibal dc = $&i_balance
tran 2n 30u 0 2n

let held_k = v(out_k) - v(vg_k)
meas tran held_before find held_k at=1.45u
meas tran held_after  find held_k at=2.2u
let c_int = 300f / (held_before - held_after)

echo "temp $temp_c" > transfer_{$temp_c}_dc.txt
echo "vdd $&vdd_value" >> transfer_{$temp_c}_dc.txt
echo "i_temp $&i_temp" >> transfer_{$temp_c}_dc.txt
echo "i_vbe $&i_vbe" >> transfer_{$temp_c}_dc.txt
echo "i_balance $&i_balance" >> transfer_{$temp_c}_dc.txt
echo "c_int $&c_int" >> transfer_{$temp_c}_dc.txt
echo "period 1e-6" >> transfer_{$temp_c}_dc.txt
echo "first_sample 5.495e-6" >> transfer_{$temp_c}_dc.txt
echo "cycles 24" >> transfer_{$temp_c}_dc.txt
wrdata transfer_{$temp_c}_wave.txt v(clk) v(bit) v(out) v(vg)
.endc

.end
