* powerdown  analog supply current with the macro disabled and the clock running
* ------------------------------------------------------------------------------

.include $ROOT/netlist/lewt_channel.spice

* supply, controls held low by the logic's drivers, 1 MHz bench clock
vdda      vdda    0   {vdd}
ven       en_d    0   0
ren       en_d    en  1k
vrst      rst_d   0   0
rrst      rst_d   rst_int 1k
vrun      run_d   0   0
rrun      run_d   run 1k
vclk      clk_d   0   pulse(0 {vdd_digital} 0.5u 2n 2n 498n 1u)
rclk      clk_d   clk 1k

xdut      vdda 0 clk en rst_int run bit lewt_channel

* next stage: the logic's input bridge is no load, a gate pin is
cbit      bit     0   2f

.save i(vdda) v(bit) v(vdda)

.control
set num_threads=1
tran 20n 40u 0 50n
meas tran supply_a avg i(vdda) from=20u to=40u
meas tran bit_max max v(bit) from=20u to=40u
meas tran bit_min min v(bit) from=20u to=40u
meas tran supply_v avg v(vdda) from=20u to=40u
let supply_ua = -supply_a * 1e6

* no figure unless bit stays within 10 percent of one rail
let at_low = bit_max lt 0.1 * supply_v
let at_high = bit_min gt 0.9 * supply_v
if at_low + at_high eq 1
  echo "supply_current_ua = $&supply_ua"
else
  echo "error: bit is not at a rail, it spans $&bit_min to $&bit_max V"
end
.endc

.end
