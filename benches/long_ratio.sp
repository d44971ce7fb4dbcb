* long_ratio  DC ratio of the front end for the long conversions
* ------------------------------------------------------------------------------
* The bench copy of channel.sp alone, at the same corner and temperature as a
* long_conversion run, so that the long deck carries no copy of its own.
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/ratio_copy.sp

.save i(vsense_c)

.control
set num_threads=1
tran 20n 60u 0 20n

meas tran i_temp avg i(vsense_c) from=20u to=30u
meas tran i_vbe  avg i(vsense_c) from=50u to=60u

echo "i_temp $&i_temp" > long_ratio.txt
echo "i_vbe $&i_vbe" >> long_ratio.txt
let mu = i_temp / (i_temp - i_vbe)
print mu
.endc

.end
