* Bench phase drive: conversions of reset, amplify, hold and tail, 2 us each,
* repeating every 8 us through 1 kOhm and kit buffers, starting in reset at t = 0.
* As in the phase logic, S_fb stays closed over the first half of reset and is
* exchanged for S_az at 1 us. Benches read the third conversion (amplify edge at 18 us,
* HOLD period 20 to 22 us), so the slow nodes of the bias and the op-amp are in steady state.
Vrsts rsts 0 PULSE(0 {vdd} -0.005u 5n 5n 1.995u 8u)
Vazs azs 0 PULSE(0 {vdd} 0.995u 5n 5n 0.995u 8u)
Vfbs fbs 0 PULSE({vdd} 0 0.995u 5n 5n 0.995u 8u)
Rrsts rsts rstin 1k
Razs azs azin 1k
Rfbs fbs fbin 1k
Xbrst rstl rstin vdd 0 sg13g2_buf_1
Xbaz azl azin vdd 0 sg13g2_buf_1
Xbhi hil rstin vdd 0 sg13g2_buf_1
Xbfb fbl fbin vdd 0 sg13g2_buf_1
