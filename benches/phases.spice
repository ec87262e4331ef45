* Bench phase drive: conversions of reset, amplify, hold and tail, 2 us each,
* through 1 kOhm and kit buffers, starting in reset at t = 0
Vrsts rsts 0 PWL(0 {vdd} 2u {vdd} 2.005u 0 7.995u 0 8u {vdd}) r=0
Vfbs fbs 0 PWL(0 0 2u 0 2.005u {vdd} 7.995u {vdd} 8u 0) r=0
Rrsts rsts rstin 1k
Rfbs fbs fbin 1k
Xbrst rstl rstin vdd 0 sg13g2_buf_1
Xbaz azl rstin vdd 0 sg13g2_buf_1
Xbhi hil rstin vdd 0 sg13g2_buf_1
Xbfb fbl fbin vdd 0 sg13g2_buf_1
