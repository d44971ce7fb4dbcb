* ------------------------------------------------------------------------------
* conversion_result.sp  the logic's result at the end of a conversion
* ------------------------------------------------------------------------------
* Included inside the .control blocks of channel.sp and model_channel.sp after
* their tran. Reads r13 to r0 and ready at the last time point, after ready,
* into code (two's complement, r13 the sign) and ready_v, with half the
* digital supply as threshold in half.
* ------------------------------------------------------------------------------
let last = length(time) - 1
let half = v(vdig)[last] / 2
let code = (v(r0)[last] gt half) + 2 * (v(r1)[last] gt half) + 4 * (v(r2)[last] gt half)
+ + 8 * (v(r3)[last] gt half) + 16 * (v(r4)[last] gt half) + 32 * (v(r5)[last] gt half)
+ + 64 * (v(r6)[last] gt half) + 128 * (v(r7)[last] gt half) + 256 * (v(r8)[last] gt half)
+ + 512 * (v(r9)[last] gt half) + 1024 * (v(r10)[last] gt half) + 2048 * (v(r11)[last] gt half)
+ + 4096 * (v(r12)[last] gt half) - 8192 * (v(r13)[last] gt half)
let ready_v = v(ready)[last]
