* ------------------------------------------------------------------------------
* transfer_run.sp  control lines of one transfer run at one temperature
* ------------------------------------------------------------------------------
* Included inside the .control blocks of transfer.sp and model_transfer.sp,
* after option temp. Needs temp_c, i_temp_value, i_vbe_value and
* i_balance_value set, and vdd_value from transfer_circuit.sp. Runs the
* patterns and writes transfer_<temp>_dc.txt and transfer_<temp>_wave.txt.
* ------------------------------------------------------------------------------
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
