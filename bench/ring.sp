Estrel ring half: BIAS from power-up, windows, picks and flags
* Written by bench/ring_deck.py; change the script, not this deck.
.include $ROOT/spice/bias.sp
.include $ROOT/spice/refbuf.sp
.include $ROOT/spice/ring_half.sp
.include $ROOT/spice/half_clocks.sp
.include $ROOT/spice/sel.sp
.options method=trap
.param k=14
.param wrap_set={vdd > 1.845 ? 2 : vdd < 1.755 ? 1 : 0}
vk kref 0 {k}

* SUPPLY
vdd vdd 0 pwl(0 0 1n {vdd} 126.000n {1*vdd} 128.000n {1.02*vdd} 136.000n {1.02*vdd}
+ 138.000n {0.98*vdd} 146.000n {0.98*vdd} 148.000n {1*vdd})
vss vss 0 0
xbias vbn vbp vdd vss bias

* REFERENCE
* A 50 ohm source with 50 ps edges and a 20 fF pad drives REFBUF, whose gate_h gates the ring.
vck ck0 0 pwl(0 0 100.0000n 0 100.0500n {vdd} 105.5000n {vdd} 105.5500n 0 110.0000n 0 110.0500n {vdd}
+ 115.5000n {vdd} 115.5500n 0 120.0000n 0 120.0500n {vdd} 125.5000n {vdd} 125.5500n 0 130.0000n 0
+ 130.0500n {vdd} 135.5000n {vdd} 135.5500n 0 140.0000n 0 140.0500n {vdd} 145.5000n {vdd} 145.5500n 0
+ 150.0000n 0 150.0500n {vdd} 152.2500n {vdd} 152.3000n 0 155.0000n 0 155.0500n {vdd} 157.2500n {vdd}
+ 157.3000n 0 160.0000n 0 160.0500n {vdd} 162.2500n {vdd} 162.3000n 0 165.0000n 0 165.0500n {vdd}
+ 167.2500n {vdd} 167.3000n 0 170.0000n 0 170.0500n {vdd} 172.2500n {vdd} 172.3000n 0 175.0000n 0
+ 175.0500n {vdd} 177.2500n {vdd} 177.3000n 0 180.0000n 0 180.0500n {vdd} 182.2500n {vdd} 182.3000n 0
+ 185.0000n 0 185.0500n {vdd} 187.0000n {vdd} 187.0500n 0 189.8000n 0 189.8500n {vdd} 191.8750n {vdd}
+ 191.9250n 0 194.6750n 0 194.7250n {vdd} 196.8250n {vdd} 196.8750n 0 199.6250n 0 199.6750n {vdd}
+ 201.8500n {vdd} 201.9000n 0 204.6500n 0 204.7000n {vdd} 206.9500n {vdd} 207.0000n 0 209.7500n 0
+ 209.8000n {vdd} 212.1250n {vdd} 212.1750n 0 214.9250n 0 214.9750n {vdd} 217.3750n {vdd} 217.4250n 0
+ 220.1750n 0 220.2250n {vdd} 222.7000n {vdd} 222.7500n 0 225.5000n 0 225.5500n {vdd} 228.2500n {vdd}
+ 228.3000n 0 230.5000n 0 230.5500n {vdd} 233.2500n {vdd} 233.3000n 0 235.5000n 0 235.5500n {vdd}
+ 238.2500n {vdd} 238.3000n 0 240.5000n 0 240.5500n {vdd} 240.9167n {vdd} 240.9667n 0 241.3334n 0
+ 241.3834n {vdd} 241.7501n {vdd} 241.8001n 0 242.1668n 0 242.2168n {vdd} 242.5835n {vdd} 242.6335n 0
+ 243.0002n 0 243.0502n {vdd} 243.4169n {vdd} 243.4669n 0 243.8336n 0 243.8836n {vdd} 244.2503n {vdd}
+ 244.3003n 0 244.6670n 0 244.7170n {vdd} 245.0837n {vdd} 245.1337n 0 255.5004n 0 255.5504n {vdd}
+ 257.7504n {vdd} 257.8004n 0 260.5004n 0 260.5504n {vdd} 290.5004n {vdd} 290.5504n 0
+ {wrap_set == 2 ? 295.5004e-9 : wrap_set == 1 ? 295.5004e-9 : 295.5004e-9} 0
+ {wrap_set == 2 ? 295.5504e-9 : wrap_set == 1 ? 295.5504e-9 : 295.5504e-9} {vdd}
+ {wrap_set == 2 ? 298.4354e-9 : wrap_set == 1 ? 298.1814e-9 : 299.5384e-9} {vdd}
+ {wrap_set == 2 ? 298.4854e-9 : wrap_set == 1 ? 298.2314e-9 : 299.5884e-9} 0
+ {wrap_set == 2 ? 300.7354e-9 : wrap_set == 1 ? 301.4814e-9 : 301.8384e-9} 0
+ {wrap_set == 2 ? 300.7854e-9 : wrap_set == 1 ? 301.5314e-9 : 301.8884e-9} {vdd}
+ {wrap_set == 2 ? 303.6854e-9 : wrap_set == 1 ? 304.1774e-9 : 305.8914e-9} {vdd}
+ {wrap_set == 2 ? 303.7354e-9 : wrap_set == 1 ? 304.2274e-9 : 305.9414e-9} 0
+ {wrap_set == 2 ? 305.9854e-9 : wrap_set == 1 ? 307.4774e-9 : 308.1914e-9} 0
+ {wrap_set == 2 ? 306.0354e-9 : wrap_set == 1 ? 307.5274e-9 : 308.2414e-9} {vdd}
+ {wrap_set == 2 ? 308.9504e-9 : wrap_set == 1 ? 310.1884e-9 : 312.2594e-9} {vdd}
+ {wrap_set == 2 ? 309.0004e-9 : wrap_set == 1 ? 310.2384e-9 : 312.3094e-9} 0
+ {wrap_set == 2 ? 311.2504e-9 : wrap_set == 1 ? 313.4884e-9 : 314.5594e-9} 0
+ {wrap_set == 2 ? 311.3004e-9 : wrap_set == 1 ? 313.5384e-9 : 314.6094e-9} {vdd}
+ {wrap_set == 2 ? 314.2304e-9 : wrap_set == 1 ? 316.2144e-9 : 318.6424e-9} {vdd}
+ {wrap_set == 2 ? 314.2804e-9 : wrap_set == 1 ? 316.2644e-9 : 318.6924e-9} 0
+ {wrap_set == 2 ? 316.5304e-9 : wrap_set == 1 ? 319.5144e-9 : 320.9424e-9} 0
+ {wrap_set == 2 ? 316.5804e-9 : wrap_set == 1 ? 319.5644e-9 : 320.9924e-9} {vdd}
+ {wrap_set == 2 ? 319.5254e-9 : wrap_set == 1 ? 322.2554e-9 : 325.0404e-9} {vdd}
+ {wrap_set == 2 ? 319.5754e-9 : wrap_set == 1 ? 322.3054e-9 : 325.0904e-9} 0
+ {wrap_set == 2 ? 321.8254e-9 : wrap_set == 1 ? 325.5554e-9 : 327.3404e-9} 0
+ {wrap_set == 2 ? 321.8754e-9 : wrap_set == 1 ? 325.6054e-9 : 327.3904e-9} {vdd}
+ {wrap_set == 2 ? 324.8354e-9 : wrap_set == 1 ? 328.3114e-9 : 331.4534e-9} {vdd}
+ {wrap_set == 2 ? 324.8854e-9 : wrap_set == 1 ? 328.3614e-9 : 331.5034e-9} 0
+ {wrap_set == 2 ? 327.1354e-9 : wrap_set == 1 ? 331.6114e-9 : 333.7534e-9} 0
+ {wrap_set == 2 ? 327.1854e-9 : wrap_set == 1 ? 331.6614e-9 : 333.8034e-9} {vdd}
+ {wrap_set == 2 ? 330.1604e-9 : wrap_set == 1 ? 334.3824e-9 : 337.8814e-9} {vdd}
+ {wrap_set == 2 ? 330.2104e-9 : wrap_set == 1 ? 334.4324e-9 : 337.9314e-9} 0
+ {wrap_set == 2 ? 332.4604e-9 : wrap_set == 1 ? 337.6824e-9 : 340.1814e-9} 0
+ {wrap_set == 2 ? 332.5104e-9 : wrap_set == 1 ? 337.7324e-9 : 340.2314e-9} {vdd}
+ {wrap_set == 2 ? 335.5004e-9 : wrap_set == 1 ? 340.4684e-9 : 344.3244e-9} {vdd}
+ {wrap_set == 2 ? 335.5504e-9 : wrap_set == 1 ? 340.5184e-9 : 344.3744e-9} 0
+ {wrap_set == 2 ? 337.8004e-9 : wrap_set == 1 ? 343.7684e-9 : 346.6244e-9} 0
+ {wrap_set == 2 ? 337.8504e-9 : wrap_set == 1 ? 343.8184e-9 : 346.6744e-9} {vdd}
+ {wrap_set == 2 ? 340.8554e-9 : wrap_set == 1 ? 346.5694e-9 : 350.7824e-9} {vdd}
+ {wrap_set == 2 ? 340.9054e-9 : wrap_set == 1 ? 346.6194e-9 : 350.8324e-9} 0
+ {wrap_set == 2 ? 343.1554e-9 : wrap_set == 1 ? 349.8694e-9 : 353.0824e-9} 0
+ {wrap_set == 2 ? 343.2054e-9 : wrap_set == 1 ? 349.9194e-9 : 353.1324e-9} {vdd}
+ {wrap_set == 2 ? 346.2254e-9 : wrap_set == 1 ? 352.6854e-9 : 357.2554e-9} {vdd}
+ {wrap_set == 2 ? 346.2754e-9 : wrap_set == 1 ? 352.7354e-9 : 357.3054e-9} 0
+ {wrap_set == 2 ? 348.5254e-9 : wrap_set == 1 ? 355.9854e-9 : 359.5554e-9} 0
+ {wrap_set == 2 ? 348.5754e-9 : wrap_set == 1 ? 356.0354e-9 : 359.6054e-9} {vdd}
+ {wrap_set == 2 ? 351.6104e-9 : wrap_set == 1 ? 358.8164e-9 : 363.7434e-9} {vdd}
+ {wrap_set == 2 ? 351.6604e-9 : wrap_set == 1 ? 358.8664e-9 : 363.7934e-9} 0
+ {wrap_set == 2 ? 353.9104e-9 : wrap_set == 1 ? 362.1164e-9 : 366.0434e-9} 0
+ {wrap_set == 2 ? 353.9604e-9 : wrap_set == 1 ? 362.1664e-9 : 366.0934e-9} {vdd}
+ {wrap_set == 2 ? 357.0104e-9 : wrap_set == 1 ? 364.9624e-9 : 370.2464e-9} {vdd}
+ {wrap_set == 2 ? 357.0604e-9 : wrap_set == 1 ? 365.0124e-9 : 370.2964e-9} 0
+ {wrap_set == 2 ? 359.3104e-9 : wrap_set == 1 ? 368.2624e-9 : 372.5464e-9} 0
+ {wrap_set == 2 ? 359.3604e-9 : wrap_set == 1 ? 368.3124e-9 : 372.5964e-9} {vdd}
+ {wrap_set == 2 ? 362.4254e-9 : wrap_set == 1 ? 371.1234e-9 : 376.7644e-9} {vdd}
+ {wrap_set == 2 ? 362.4754e-9 : wrap_set == 1 ? 371.1734e-9 : 376.8144e-9} 0
+ {wrap_set == 2 ? 364.7254e-9 : wrap_set == 1 ? 374.4234e-9 : 379.0644e-9} 0
+ {wrap_set == 2 ? 364.7754e-9 : wrap_set == 1 ? 374.4734e-9 : 379.1144e-9} {vdd}
+ {wrap_set == 2 ? 367.8554e-9 : wrap_set == 1 ? 377.2994e-9 : 383.2974e-9} {vdd}
+ {wrap_set == 2 ? 367.9054e-9 : wrap_set == 1 ? 377.3494e-9 : 383.3474e-9} 0
+ {wrap_set == 2 ? 370.1554e-9 : wrap_set == 1 ? 380.5994e-9 : 385.5974e-9} 0
+ {wrap_set == 2 ? 370.2054e-9 : wrap_set == 1 ? 380.6494e-9 : 385.6474e-9} {vdd}
+ {wrap_set == 2 ? 373.3004e-9 : wrap_set == 1 ? 383.4904e-9 : 389.8454e-9} {vdd}
+ {wrap_set == 2 ? 373.3504e-9 : wrap_set == 1 ? 383.5404e-9 : 389.8954e-9} 0
+ {wrap_set == 2 ? 375.6004e-9 : wrap_set == 1 ? 386.7904e-9 : 392.1454e-9} 0
+ {wrap_set == 2 ? 375.6504e-9 : wrap_set == 1 ? 386.8404e-9 : 392.1954e-9} {vdd}
+ {wrap_set == 2 ? 378.7604e-9 : wrap_set == 1 ? 389.6964e-9 : 396.4084e-9} {vdd}
+ {wrap_set == 2 ? 378.8104e-9 : wrap_set == 1 ? 389.7464e-9 : 396.4584e-9} 0
+ {wrap_set == 2 ? 381.0604e-9 : wrap_set == 1 ? 392.9964e-9 : 398.7084e-9} 0
+ {wrap_set == 2 ? 381.1104e-9 : wrap_set == 1 ? 393.0464e-9 : 398.7584e-9} {vdd}
+ {wrap_set == 2 ? 384.2354e-9 : wrap_set == 1 ? 395.9174e-9 : 402.9864e-9} {vdd}
+ {wrap_set == 2 ? 384.2854e-9 : wrap_set == 1 ? 395.9674e-9 : 403.0364e-9} 0
+ {wrap_set == 2 ? 386.5354e-9 : wrap_set == 1 ? 399.2174e-9 : 405.2864e-9} 0
+ {wrap_set == 2 ? 386.5854e-9 : wrap_set == 1 ? 399.2674e-9 : 405.3364e-9} {vdd}
+ {wrap_set == 2 ? 389.7254e-9 : wrap_set == 1 ? 402.1534e-9 : 409.5794e-9} {vdd}
+ {wrap_set == 2 ? 389.7754e-9 : wrap_set == 1 ? 402.2034e-9 : 409.6294e-9} 0
+ {wrap_set == 2 ? 392.0254e-9 : wrap_set == 1 ? 405.4534e-9 : 411.8794e-9} 0
+ {wrap_set == 2 ? 392.0754e-9 : wrap_set == 1 ? 405.5034e-9 : 411.9294e-9} {vdd}
+ {wrap_set == 2 ? 396.6444e-9 : wrap_set == 1 ? 408.4044e-9 : 416.1874e-9} {vdd}
+ {wrap_set == 2 ? 396.6944e-9 : wrap_set == 1 ? 408.4544e-9 : 416.2374e-9} 0
+ {wrap_set == 2 ? 398.9444e-9 : wrap_set == 1 ? 411.7044e-9 : 418.4874e-9} 0
+ {wrap_set == 2 ? 398.9944e-9 : wrap_set == 1 ? 411.7544e-9 : 418.5374e-9} {vdd}
+ {wrap_set == 2 ? 403.5784e-9 : wrap_set == 1 ? 414.6704e-9 : 422.8104e-9} {vdd}
+ {wrap_set == 2 ? 403.6284e-9 : wrap_set == 1 ? 414.7204e-9 : 422.8604e-9} 0
+ {wrap_set == 2 ? 405.8784e-9 : wrap_set == 1 ? 417.9704e-9 : 425.1104e-9} 0
+ {wrap_set == 2 ? 405.9284e-9 : wrap_set == 1 ? 418.0204e-9 : 425.1604e-9} {vdd}
+ {wrap_set == 2 ? 410.5274e-9 : wrap_set == 1 ? 420.9514e-9 : 429.4484e-9} {vdd}
+ {wrap_set == 2 ? 410.5774e-9 : wrap_set == 1 ? 421.0014e-9 : 429.4984e-9} 0
+ {wrap_set == 2 ? 412.8274e-9 : wrap_set == 1 ? 424.2514e-9 : 431.7484e-9} 0
+ {wrap_set == 2 ? 412.8774e-9 : wrap_set == 1 ? 424.3014e-9 : 431.7984e-9} {vdd}
+ {wrap_set == 2 ? 417.4914e-9 : wrap_set == 1 ? 427.2474e-9 : 436.1014e-9} {vdd}
+ {wrap_set == 2 ? 417.5414e-9 : wrap_set == 1 ? 427.2974e-9 : 436.1514e-9} 0
+ {wrap_set == 2 ? 419.7914e-9 : wrap_set == 1 ? 430.5474e-9 : 438.4014e-9} 0
+ {wrap_set == 2 ? 419.8414e-9 : wrap_set == 1 ? 430.5974e-9 : 438.4514e-9} {vdd}
+ {wrap_set == 2 ? 424.4704e-9 : wrap_set == 1 ? 433.5584e-9 : 442.7694e-9} {vdd}
+ {wrap_set == 2 ? 424.5204e-9 : wrap_set == 1 ? 433.6084e-9 : 442.8194e-9} 0
+ {wrap_set == 2 ? 426.7704e-9 : wrap_set == 1 ? 436.8584e-9 : 445.0694e-9} 0
+ {wrap_set == 2 ? 426.8204e-9 : wrap_set == 1 ? 436.9084e-9 : 445.1194e-9} {vdd}
+ {wrap_set == 2 ? 431.4644e-9 : wrap_set == 1 ? 439.8844e-9 : 449.4524e-9} {vdd}
+ {wrap_set == 2 ? 431.5144e-9 : wrap_set == 1 ? 439.9344e-9 : 449.5024e-9} 0
+ {wrap_set == 2 ? 433.7644e-9 : wrap_set == 1 ? 443.1844e-9 : 451.7524e-9} 0
+ {wrap_set == 2 ? 433.8144e-9 : wrap_set == 1 ? 443.2344e-9 : 451.8024e-9} {vdd}
+ {wrap_set == 2 ? 438.4734e-9 : wrap_set == 1 ? 446.2254e-9 : 456.1504e-9} {vdd}
+ {wrap_set == 2 ? 438.5234e-9 : wrap_set == 1 ? 446.2754e-9 : 456.2004e-9} 0
+ {wrap_set == 2 ? 440.7734e-9 : wrap_set == 1 ? 449.5254e-9 : 458.4504e-9} 0
+ {wrap_set == 2 ? 440.8234e-9 : wrap_set == 1 ? 449.5754e-9 : 458.5004e-9} {vdd}
+ {wrap_set == 2 ? 445.4974e-9 : wrap_set == 1 ? 452.5814e-9 : 462.8634e-9} {vdd}
+ {wrap_set == 2 ? 445.5474e-9 : wrap_set == 1 ? 452.6314e-9 : 462.9134e-9} 0
+ {wrap_set == 2 ? 447.7974e-9 : wrap_set == 1 ? 455.8814e-9 : 465.1634e-9} 0
+ {wrap_set == 2 ? 447.8474e-9 : wrap_set == 1 ? 455.9314e-9 : 465.2134e-9} {vdd}
+ {wrap_set == 2 ? 452.5364e-9 : wrap_set == 1 ? 458.9524e-9 : 469.5914e-9} {vdd}
+ {wrap_set == 2 ? 452.5864e-9 : wrap_set == 1 ? 459.0024e-9 : 469.6414e-9} 0
+ {wrap_set == 2 ? 454.8364e-9 : wrap_set == 1 ? 462.2524e-9 : 471.8914e-9} 0
+ {wrap_set == 2 ? 454.8864e-9 : wrap_set == 1 ? 462.3024e-9 : 471.9414e-9} {vdd}
+ {wrap_set == 2 ? 459.5904e-9 : wrap_set == 1 ? 465.3384e-9 : 476.3344e-9} {vdd}
+ {wrap_set == 2 ? 459.6404e-9 : wrap_set == 1 ? 465.3884e-9 : 476.3844e-9} 0
+ {wrap_set == 2 ? 461.8904e-9 : wrap_set == 1 ? 468.6384e-9 : 478.6344e-9} 0
+ {wrap_set == 2 ? 461.9404e-9 : wrap_set == 1 ? 468.6884e-9 : 478.6844e-9} {vdd}
+ {wrap_set == 2 ? 466.6594e-9 : wrap_set == 1 ? 471.7394e-9 : 483.0924e-9} {vdd}
+ {wrap_set == 2 ? 466.7094e-9 : wrap_set == 1 ? 471.7894e-9 : 483.1424e-9} 0
+ {wrap_set == 2 ? 468.9594e-9 : wrap_set == 1 ? 475.0394e-9 : 485.3924e-9} 0
+ {wrap_set == 2 ? 469.0094e-9 : wrap_set == 1 ? 475.0894e-9 : 485.4424e-9} {vdd}
+ {wrap_set == 2 ? 473.7434e-9 : wrap_set == 1 ? 478.1554e-9 : 489.8654e-9} {vdd}
+ {wrap_set == 2 ? 473.7934e-9 : wrap_set == 1 ? 478.2054e-9 : 489.9154e-9} 0
+ {wrap_set == 2 ? 476.0434e-9 : wrap_set == 1 ? 481.4554e-9 : 492.1654e-9} 0
+ {wrap_set == 2 ? 476.0934e-9 : wrap_set == 1 ? 481.5054e-9 : 492.2154e-9} {vdd}
+ {wrap_set == 2 ? 480.8424e-9 : wrap_set == 1 ? 484.5864e-9 : 496.6534e-9} {vdd}
+ {wrap_set == 2 ? 480.8924e-9 : wrap_set == 1 ? 484.6364e-9 : 496.7034e-9} 0
+ {wrap_set == 2 ? 483.1424e-9 : wrap_set == 1 ? 487.8864e-9 : 498.9534e-9} 0
+ {wrap_set == 2 ? 483.1924e-9 : wrap_set == 1 ? 487.9364e-9 : 499.0034e-9} {vdd}
+ {wrap_set == 2 ? 487.9564e-9 : wrap_set == 1 ? 491.0324e-9 : 503.4564e-9} {vdd}
+ {wrap_set == 2 ? 488.0064e-9 : wrap_set == 1 ? 491.0824e-9 : 503.5064e-9} 0
+ {wrap_set == 2 ? 490.2564e-9 : wrap_set == 1 ? 494.3324e-9 : 505.7564e-9} 0
+ {wrap_set == 2 ? 490.3064e-9 : wrap_set == 1 ? 494.3824e-9 : 505.8064e-9} {vdd}
+ {wrap_set == 2 ? 495.0854e-9 : wrap_set == 1 ? 497.4934e-9 : 510.2744e-9} {vdd}
+ {wrap_set == 2 ? 495.1354e-9 : wrap_set == 1 ? 497.5434e-9 : 510.3244e-9} 0
+ {wrap_set == 2 ? 497.3854e-9 : wrap_set == 1 ? 500.7934e-9 : 512.5744e-9} 0
+ {wrap_set == 2 ? 497.4354e-9 : wrap_set == 1 ? 500.8434e-9 : 512.6244e-9} {vdd}
+ {wrap_set == 2 ? 502.2294e-9 : wrap_set == 1 ? 503.9694e-9 : 517.1074e-9} {vdd}
+ {wrap_set == 2 ? 502.2794e-9 : wrap_set == 1 ? 504.0194e-9 : 517.1574e-9} 0
+ {wrap_set == 2 ? 504.5294e-9 : wrap_set == 1 ? 507.2694e-9 : 519.4074e-9} 0
+ {wrap_set == 2 ? 504.5794e-9 : wrap_set == 1 ? 507.3194e-9 : 519.4574e-9} {vdd}
+ {wrap_set == 2 ? 509.3884e-9 : wrap_set == 1 ? 510.4604e-9 : 523.9554e-9} {vdd}
+ {wrap_set == 2 ? 509.4384e-9 : wrap_set == 1 ? 510.5104e-9 : 524.0054e-9} 0
+ {wrap_set == 2 ? 511.6884e-9 : wrap_set == 1 ? 513.7604e-9 : 526.2554e-9} 0
+ {wrap_set == 2 ? 511.7384e-9 : wrap_set == 1 ? 513.8104e-9 : 526.3054e-9} {vdd}
+ {wrap_set == 2 ? 516.5624e-9 : wrap_set == 1 ? 516.9664e-9 : 530.8184e-9} {vdd}
+ {wrap_set == 2 ? 516.6124e-9 : wrap_set == 1 ? 517.0164e-9 : 530.8684e-9} 0)
rck ck0 ckref 50
cpad ckref 0 20f
vrun run_src 0 pwl(0 0 5n 0 5.05n {vdd})
rrun run_src run_in 200
xbrun run_in vss vss vdd vdd run sky130_fd_sc_hd__buf_1
cwrun run vss 2f
xref ckref run ck ckb clk_half gate gate_l vdd vss refbuf
* ck carries about 118 fF (TDC heads, main DRV, DRV copies) and ckb about 68 fF, as kit
* inverter inputs of the same capacitance. gate_l carries the L half gate pin load.
xlck1 ck vss vss vdd vdd lck1 sky130_fd_sc_hd__inv_16
xlck2 ck vss vss vdd vdd lck2 sky130_fd_sc_hd__inv_16
xlck3 ck vss vss vdd vdd lck3 sky130_fd_sc_hd__inv_8
xlck4 ck vss vss vdd vdd lck4 sky130_fd_sc_hd__inv_4
xlck5 ck vss vss vdd vdd lck5 sky130_fd_sc_hd__inv_8
xlck6 ck vss vss vdd vdd lck6 sky130_fd_sc_hd__inv_4
xlckb1 ckb vss vss vdd vdd lckb1 sky130_fd_sc_hd__inv_16
xlckb2 ckb vss vss vdd vdd lckb2 sky130_fd_sc_hd__inv_8
xlckb3 ckb vss vss vdd vdd lckb3 sky130_fd_sc_hd__inv_8
xlgl1 gate_l vss vss vdd vdd lgl1 sky130_fd_sc_hd__inv_8
xlgl2 gate_l vss vss vdd vdd lgl2 sky130_fd_sc_hd__inv_4
xlclk clk_half vss vss vdd vdd lclk sky130_fd_sc_hd__clkbuf_16

* TARGETS AND LIVE PICK ENABLE
vheld_period0 held_period0_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 164.000n {vdd} 164.050n 0
+ 188.800n 0 188.850n {vdd} 198.625n {vdd} 198.675n 0 213.925n 0 213.975n {vdd})
rheld_period0 held_period0_src held_period0_in 200
xbheld_period0 held_period0_in vss vss vdd vdd held_period0 sky130_fd_sc_hd__buf_1
cwheld_period0 held_period0 vss 2f
vheld_period1 held_period1_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0)
rheld_period1 held_period1_src held_period1_in 200
xbheld_period1 held_period1_in vss vss vdd vdd held_period1 sky130_fd_sc_hd__buf_1
cwheld_period1 held_period1 vss 2f
vheld_period2 held_period2_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0)
rheld_period2 held_period2_src held_period2_in 200
xbheld_period2 held_period2_in vss vss vdd vdd held_period2 sky130_fd_sc_hd__buf_1
cwheld_period2 held_period2 vss 2f
vheld_period3 held_period3_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0)
rheld_period3 held_period3_src held_period3_in 200
xbheld_period3 held_period3_in vss vss vdd vdd held_period3 sky130_fd_sc_hd__buf_1
cwheld_period3 held_period3 vss 2f
vheld_period4 held_period4_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0)
rheld_period4 held_period4_src held_period4_in 200
xbheld_period4 held_period4_in vss vss vdd vdd held_period4 sky130_fd_sc_hd__buf_1
cwheld_period4 held_period4 vss 2f
vheld_tap0 held_tap0_src 0 pwl(0 0 159.000n 0 159.050n {vdd} 164.000n {vdd} 164.050n 0 174.000n 0
+ 174.050n {vdd} 184.000n {vdd} 184.050n 0 193.675n 0 193.725n {vdd} 198.625n {vdd} 198.675n 0
+ 208.750n 0 208.800n {vdd} 213.925n {vdd} 213.975n 0 219.175n 0 219.225n {vdd})
rheld_tap0 held_tap0_src held_tap0_in 200
xbheld_tap0 held_tap0_in vss vss vdd vdd held_tap0 sky130_fd_sc_hd__buf_1
cwheld_tap0 held_tap0 vss 2f
vheld_tap1 held_tap1_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0 169.000n 0
+ 169.050n {vdd} 174.000n {vdd} 174.050n 0 184.000n 0 184.050n {vdd} 193.675n {vdd} 193.725n 0
+ 213.925n 0 213.975n {vdd} 219.175n {vdd} 219.225n 0)
rheld_tap1 held_tap1_src held_tap1_in 200
xbheld_tap1 held_tap1_in vss vss vdd vdd held_tap1 sky130_fd_sc_hd__buf_1
cwheld_tap1 held_tap1 vss 2f
vheld_tap2 held_tap2_src 0 pwl(0 0 154.000n 0 154.050n {vdd} 159.000n {vdd} 159.050n 0 164.000n 0
+ 164.050n {vdd} 169.000n {vdd} 169.050n 0 198.625n 0 198.675n {vdd} 208.750n {vdd} 208.800n 0)
rheld_tap2 held_tap2_src held_tap2_in 200
xbheld_tap2 held_tap2_in vss vss vdd vdd held_tap2 sky130_fd_sc_hd__buf_1
cwheld_tap2 held_tap2 vss 2f
vheld_tap3 held_tap3_src 0 pwl(0 0 154.000n 0 154.050n {vdd} 164.000n {vdd} 164.050n 0 179.000n 0
+ 179.050n {vdd} 184.000n {vdd} 184.050n 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0
+ 198.625n 0 198.675n {vdd} 203.650n {vdd} 203.700n 0 208.750n 0 208.800n {vdd})
rheld_tap3 held_tap3_src held_tap3_in 200
xbheld_tap3 held_tap3_in vss vss vdd vdd held_tap3 sky130_fd_sc_hd__buf_1
cwheld_tap3 held_tap3 vss 2f
vheld_tap4 held_tap4_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0 159.000n 0
+ 159.050n {vdd} 164.000n {vdd} 164.050n 0 169.000n 0 169.050n {vdd} 174.000n {vdd} 174.050n 0
+ 179.000n 0 179.050n {vdd} 188.800n {vdd} 188.850n 0 208.750n 0 208.800n {vdd} 213.925n {vdd}
+ 213.975n 0 219.175n 0 219.225n {vdd})
rheld_tap4 held_tap4_src held_tap4_in 200
xbheld_tap4 held_tap4_in vss vss vdd vdd held_tap4 sky130_fd_sc_hd__buf_1
cwheld_tap4 held_tap4 vss 2f
vheld_tap5 held_tap5_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0)
rheld_tap5 held_tap5_src held_tap5_in 200
xbheld_tap5 held_tap5_in vss vss vdd vdd held_tap5 sky130_fd_sc_hd__buf_1
cwheld_tap5 held_tap5 vss 2f
vlive_period0 live_period0_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0
+ 159.000n 0 159.050n {vdd} 164.000n {vdd} 164.050n 0 169.000n 0 169.050n {vdd} 174.000n {vdd}
+ 174.050n 0 179.000n 0 179.050n {vdd} 184.000n {vdd} 184.050n 0 188.800n 0 188.850n {vdd}
+ 193.675n {vdd} 193.725n 0 198.625n 0 198.675n {vdd} 203.650n {vdd} 203.700n 0 213.925n 0
+ 213.975n {vdd})
rlive_period0 live_period0_src live_period0_in 200
xblive_period0 live_period0_in vss vss vdd vdd live_period0 sky130_fd_sc_hd__buf_1
cwlive_period0 live_period0 vss 2f
vlive_period1 live_period1_src 0 pwl(0 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0)
rlive_period1 live_period1_src live_period1_in 200
xblive_period1 live_period1_in vss vss vdd vdd live_period1 sky130_fd_sc_hd__buf_1
cwlive_period1 live_period1 vss 2f
vlive_period2 live_period2_src 0 pwl(0 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0)
rlive_period2 live_period2_src live_period2_in 200
xblive_period2 live_period2_in vss vss vdd vdd live_period2 sky130_fd_sc_hd__buf_1
cwlive_period2 live_period2 vss 2f
vlive_period3 live_period3_src 0 pwl(0 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0)
rlive_period3 live_period3_src live_period3_in 200
xblive_period3 live_period3_in vss vss vdd vdd live_period3 sky130_fd_sc_hd__buf_1
cwlive_period3 live_period3 vss 2f
vlive_period4 live_period4_src 0 pwl(0 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0)
rlive_period4 live_period4_src live_period4_in 200
xblive_period4 live_period4_in vss vss vdd vdd live_period4 sky130_fd_sc_hd__buf_1
cwlive_period4 live_period4 vss 2f
vlive_tap0 live_tap0_src 0 pwl(0 0 154.000n 0 154.050n {vdd} 164.000n {vdd} 164.050n 0 193.675n 0
+ 193.725n {vdd} 198.625n {vdd} 198.675n 0)
rlive_tap0 live_tap0_src live_tap0_in 200
xblive_tap0 live_tap0_in vss vss vdd vdd live_tap0 sky130_fd_sc_hd__buf_1
cwlive_tap0 live_tap0 vss 2f
vlive_tap1 live_tap1_src 0 pwl(0 0 164.000n 0 164.050n {vdd} 169.000n {vdd} 169.050n 0 179.000n 0
+ 179.050n {vdd} 184.000n {vdd} 184.050n 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0
+ 203.650n 0 203.700n {vdd} 208.750n {vdd} 208.800n 0 254.500n 0 254.550n {vdd})
rlive_tap1 live_tap1_src live_tap1_in 200
xblive_tap1 live_tap1_in vss vss vdd vdd live_tap1 sky130_fd_sc_hd__buf_1
cwlive_tap1 live_tap1 vss 2f
vlive_tap2 live_tap2_src 0 pwl(0 0 149.000n 0 149.050n {vdd} 154.000n {vdd} 154.050n 0 169.000n 0
+ 169.050n {vdd} 179.000n {vdd} 179.050n 0 184.000n 0 184.050n {vdd} 188.800n {vdd} 188.850n 0
+ 198.625n 0 198.675n {vdd} 203.650n {vdd} 203.700n 0 208.750n 0 208.800n {vdd} 254.500n {vdd}
+ 254.550n 0)
rlive_tap2 live_tap2_src live_tap2_in 200
xblive_tap2 live_tap2_in vss vss vdd vdd live_tap2 sky130_fd_sc_hd__buf_1
cwlive_tap2 live_tap2 vss 2f
vlive_tap3 live_tap3_src 0 pwl(0 0 154.000n 0 154.050n {vdd} 159.000n {vdd} 159.050n 0 164.000n 0
+ 164.050n {vdd} 174.000n {vdd} 174.050n 0 184.000n 0 184.050n {vdd} 188.800n {vdd} 188.850n 0
+ 213.925n 0 213.975n {vdd} 219.175n {vdd} 219.225n 0 254.500n 0 254.550n {vdd})
rlive_tap3 live_tap3_src live_tap3_in 200
xblive_tap3 live_tap3_in vss vss vdd vdd live_tap3 sky130_fd_sc_hd__buf_1
cwlive_tap3 live_tap3 vss 2f
vlive_tap4 live_tap4_src 0 pwl(0 0 154.000n 0 154.050n {vdd} 159.000n {vdd} 159.050n 0 179.000n 0
+ 179.050n {vdd} 184.000n {vdd} 184.050n 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0
+ 203.650n 0 203.700n {vdd} 208.750n {vdd} 208.800n 0)
rlive_tap4 live_tap4_src live_tap4_in 200
xblive_tap4 live_tap4_in vss vss vdd vdd live_tap4 sky130_fd_sc_hd__buf_1
cwlive_tap4 live_tap4 vss 2f
vlive_tap5 live_tap5_src 0 pwl(0 0 188.800n 0 188.850n {vdd} 193.675n {vdd} 193.725n 0)
rlive_tap5 live_tap5_src live_tap5_in 200
xblive_tap5 live_tap5_in vss vss vdd vdd live_tap5 sky130_fd_sc_hd__buf_1
cwlive_tap5 live_tap5 vss 2f
vrepl_en repl_en_src 0 pwl(0 0 5n 0 5.05n {vdd} 166.000n {vdd} 166.050n 0 176.000n 0 176.050n {vdd})
rrepl_en repl_en_src repl_en_in 200
xbrepl_en repl_en_in vss vss vdd vdd repl_en sky130_fd_sc_hd__buf_1
cwrepl_en repl_en vss 2f

* RING HALF
xhalf gate repl_en held_period0 held_period1 held_period2 held_period3 held_period4
+ held_tap0 held_tap1 held_tap2 held_tap3 held_tap4 held_tap5
+ live_period0 live_period1 live_period2 live_period3 live_period4
+ live_tap0 live_tap1 live_tap2 live_tap3 live_tap4 live_tap5
+ pick_held pick_live taps0 taps1 taps2 parity fired
+ count0 count1 count2 count3 count4 overflow posclk vbn vbp vdd vss ring_half
xclocks posclk strobe vbn vbp vdd vss half_clocks

* NEXT STAGES
* The held pick drives the main SEL, the live pick the SEL and return inverter of both
* replica lines. Each SEL sits at D = 0 from a kit buffer.
xdlo vss vss vss vdd vdd dlo sky130_fd_sc_hd__buf_1
cw_pick_held pick_held vss 3f
cw_pick_live pick_live vss 3f
xsh pick_held dlo dlo dlo tah tbh vbn vbp vdd vss sel
xsl1 pick_live dlo dlo dlo tal1 tbl1 vbn vbp vdd vss sel
xsl2 pick_live dlo dlo dlo tal2 tbl2 vbn vbp vdd vss sel
xrl1 pick_live vss vss vdd vdd rl1 sky130_fd_sc_hd__inv_1
xrl2 pick_live vss vss vdd vdd rl2 sky130_fd_sc_hd__inv_1
c_tah tah 0 5f
c_tbh tbh 0 5f
c_tal1 tal1 0 5f
c_tbl1 tbl1 0 5f
c_tal2 tal2 0 5f
c_tbl2 tbl2 0 5f
* posclk and strobe enter the core logic through a clkbuf_16 and a clkbuf_8.
xlpos posclk vss vss vdd vdd lpos sky130_fd_sc_hd__clkbuf_16
xlstb strobe vss vss vdd vdd lstb sky130_fd_sc_hd__clkbuf_8
c_taps0 taps0 0 3f
c_taps1 taps1 0 3f
c_taps2 taps2 0 3f
c_parity parity 0 3f
c_fired fired 0 3f
c_count0 count0 0 3f
c_count1 count1 0 3f
c_count2 count2 0 3f
c_count3 count3 0 3f
c_count4 count4 0 3f
c_overflow overflow 0 3f

.save v(kref) v(vdd) v(gate) v(gate_l) v(xhalf.n0) v(xhalf.n1) v(xhalf.n2) v(pick_held) v(pick_live)
+ v(posclk) v(strobe) v(xhalf.xpl.pclk) v(taps0) v(taps1) v(taps2) v(parity) v(fired) v(overflow)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(vbn) v(vbp)
.tran 20p 533.118n 0 0.2n

.control
option klu
run
set wr_singlescale
set wr_vecnames
wrdata ring_wave.txt v(vdd) v(gate) v(xhalf.n0) v(posclk) v(count0) v(count1) v(count2) v(count3) v(count4) v(taps0) v(taps1) v(taps2)

* SCHEDULE
compose wopen values 100.0500n 110.0500n 120.0500n 130.0500n 140.0500n 150.0500n 155.0500n 160.0500n 165.0500n 170.0500n 175.0500n 180.0500n 185.0500n 189.8500n 194.7250n 199.6750n 204.7000n 209.8000n 214.9750n 220.2250n 225.5500n 230.5500n 235.5500n 240.5500n 241.3834n 242.2168n 243.0502n 243.8836n 244.7170n 255.5504n 260.5504n
compose wclose values 105.5500n 115.5500n 125.5500n 135.5500n 145.5500n 152.3000n 157.3000n 162.3000n 167.3000n 172.3000n 177.3000n 182.3000n 187.0500n 191.9250n 196.8750n 201.9000n 207.0000n 212.1750n 217.4250n 222.7500n 228.3000n 233.3000n 238.3000n 240.9667n 241.8001n 242.6335n 243.4669n 244.3003n 245.1337n 257.8004n 290.5504n
compose wkind values 0 1 1 2 3 4 4 4 4 9 9 4 5 5 5 5 5 5 5 5 10 10 10 6 6 6 6 6 6 7 8
* target transition of each pick, 0 where none or where the live pick is off
compose theld values 0 0 0 0 0 2 9 13 6 8 4 7 8 11 10 3 6 7 11 13 0 0 0 0 0 0 0 0 0 13 0
compose tlive values 0 0 0 0 0 12 7 10 5 0 0 14 3 2 4 12 8 6 9 12 0 0 0 0 0 0 0 0 0 11 0
let nwin = 31

* LEVELS
let vnom = v(vdd)[length(v(vdd))-1]
let vh = vnom/2
let big = 1e9
let kpick = v(kref)[0]

* FIGURES GATHERED OVER THE WINDOWS
let a_max = -1
let p_min = big
let p_prev = -1
let p_drops = 0
let p_list_n = 0
let ovf_err = 0
let pick_n = 0
let pick_err = 0
let d_sum = 0
let d_min = big
let d_max = -1
let tosc_nom = -1
let tfirst_nom = -1
let tosc_plus = -1
let tosc_minus = -1
let idle_err = 0
let h_first = -1
let gap_err = 0
let dh_sum = 0
let dh_n = 0
let dl_sum = 0
let dl_n = 0
let lidle_n = 0
let skew_h = big
let skew_l = big
let strobe_max = -1
let strobe_margin = big

let i = 0
while i lt nwin
  let to = wopen[i]
  let tc = wclose[i]
  let kind = wkind[i]
  let tstart = to - 0.2n

  * window edges at the ring half's gate pin
  let tg = -1
  meas tran tg when v(gate)=vh fall=1 td=$&tstart
  let tgc = -1
  meas tran tgc when v(gate)=vh rise=1 td=$&tg

  * ring period and first edge
  if (kind = 1) | (kind = 2) | (kind = 3)
    let r2 = -1
    let r7 = -1
    let r1 = -1
    meas tran r1 when v(xhalf.n0)=vh rise=1 td=$&tg
    meas tran r2 when v(xhalf.n0)=vh rise=2 td=$&tg
    meas tran r7 when v(xhalf.n0)=vh rise=7 td=$&tg
    let tosc = (r7 - r2)/5
    if (r2 lt 0) | (r7 lt 0) | (r7 gt tgc)
      let tosc = -1
    end
    if (kind = 1) & (i = 1)
      let tosc_nom = tosc
      let tfirst_nom = r1 - tg
    end
    if kind = 2
      let tosc_plus = tosc
    end
    if kind = 3
      let tosc_minus = tosc
    end
  end

  * captured outputs, read just after posclk
  let tpc = -1
  meas tran tpc when v(posclk)=vh rise=1 td=$&tgc
  let ts = tpc + 0.1n
  let q0 = 0
  let q1 = 0
  let q2 = 0
  let q3 = 0
  let q4 = 0
  let n0 = 0
  let n1 = 0
  let n2 = 0
  let par = 0
  let ovf = 0
  meas tran q0 find v(count0) at=$&ts
  meas tran q1 find v(count1) at=$&ts
  meas tran q2 find v(count2) at=$&ts
  meas tran q3 find v(count3) at=$&ts
  meas tran q4 find v(count4) at=$&ts
  meas tran n0 find v(taps0) at=$&ts
  meas tran n1 find v(taps1) at=$&ts
  meas tran n2 find v(taps2) at=$&ts
  meas tran par find v(parity) at=$&ts
  meas tran ovf find v(overflow) at=$&ts
  let acount = (q0 gt vh) + 2*(q1 gt vh) + 4*(q2 gt vh) + 8*(q3 gt vh) + 16*(q4 gt vh)
  let code = 4*(n0 gt vh) + 2*(n1 gt vh) + (n2 gt vh)
  let pb = (par gt vh)
  let ovb = (ovf gt vh)

  * position from count, taps and parity
  let c = 0
  if code = 6
    let c = 1
  end
  if code = 4
    let c = 2
  end
  if code = 5
    let c = 3
  end
  if code = 1
    let c = 4
  end
  if code = 3
    let c = 5
  end
  if code = 2
    let c = 6
  end
  let pos = -1
  if (c ge 3) & (c le 5)
    let pos = 6*(acount - 1) + c
  end
  if (c = 6) | (c = 1) | (c = 2)
    let bcount = acount
    if pb ne (acount - 2*floor(acount/2))
      let bcount = acount - 1
    end
    let pos = 6*bcount + c
    if c = 6
      let pos = 6*bcount
    end
  end
  if tpc lt 0
    let pos = -1
  end
  echo "window $&i kind $&kind count $&acount taps $&code parity $&pb overflow $&ovb position $&pos"

  * counter headroom and reach
  if kind = 1
    if acount gt a_max
      let a_max = acount
    end
  end
  if (kind = 4) | (kind = 7) | (kind = 9)
    if (pos lt p_min)
      let p_min = pos
    end
  end

  * window stepped across a period boundary: the raw position must never fall
  if kind = 5
    if (p_prev ge 0) & (pos lt p_prev)
      let p_drops = p_drops + 1
    end
    let p_prev = pos
  end

  * overflow: never in range, always for the reference stopped high
  if (kind = 1) | (kind = 4) | (kind = 5) | (kind = 6) | (kind = 7) | (kind = 9) | (kind = 10)
    if ovb = 1
      let ovf_err = ovf_err + 1
    end
  end
  if kind = 8
    let tov = -1
    meas tran tov when v(overflow)=vh rise=1 td=$&tg
    if (tov lt 0) | (tov gt tgc)
      let ovf_err = ovf_err + 1
    end
  end

  * live pick off: pick_live and the live tap mux must stay still
  if kind = 9
    let lmax = 0
    meas tran lmax max v(pick_live) from=$&tg to=$&tgc
    if lmax gt 0.1*vnom
      let idle_err = idle_err + 1
      echo "live pick moved while off: window $&i"
    end
    let lclk = -1
    meas tran lclk when v(xhalf.xpl.pclk)=vh cross=1 td=$&tg
    if (lclk gt 0) & (lclk lt tgc)
      let idle_err = idle_err + 1
      echo "live tap mux toggled while off: window $&i"
    end
    let lidle_n = lidle_n + 1
  end

  * gate width against the reference phase, both halves
  if kind = 4
    let gskew = (tgc - tg) - (tc - to)
    if gskew lt skew_h
      let skew_h = gskew
    end
    let tgl = -1
    let tglc = -1
    meas tran tgl when v(gate_l)=vh fall=1 td=$&tgc
    meas tran tglc when v(gate_l)=vh rise=1 td=$&tgl
    if (tgl gt 0) & (tglc gt 0)
      let gskew = (tglc - tgl) - (wopen[i + 1] - tc)
      if gskew lt skew_l
        let skew_l = gskew
      end
    end
  end

  * a window after a 2.25 ns gated time must read as the one after a long gated time
  if kind = 10
    if h_first lt 0
      let h_first = pos
    else
      if (pos lt 0) | (abs(pos - h_first) gt 1)
        let gap_err = gap_err + 1
        echo "position after a short gated time: window $&i"
      end
    end
  end

  * strobe after the close, and its margin to the next window at 200 MHz, 55%
  if kind = 10
    let tsb = -1
    meas tran tsb when v(strobe)=vh rise=1 td=$&tgc
    let tgn = -1
    meas tran tgn when v(gate)=vh fall=1 td=$&tgc
    if (tsb gt 0) & (tgn gt 0)
      if (tsb - tgc) gt strobe_max
        let strobe_max = tsb - tgc
      end
      if (tgn - tsb) lt strobe_margin
        let strobe_margin = tgn - tsb
      end
    end
  end

  * picks: the first pick edge must follow transition t by the pick delay
  let j = 0
  while j lt 2
    let tt = theld[i]
    if j = 1
      let tt = tlive[i]
    end
    if tt gt 0
      let m = tt - 3*floor((tt - 1)/3)
      let kc = ceil(tt/3)
      let ttr = -1
      if m = 1
        meas tran ttr when v(xhalf.n0)=vh cross=$&kc td=$&tg
      end
      if m = 2
        meas tran ttr when v(xhalf.n1)=vh cross=$&kc td=$&tg
      end
      if m = 3
        meas tran ttr when v(xhalf.n2)=vh cross=$&kc td=$&tg
      end
      let tp = -1
      if j = 0
        meas tran tp when v(pick_held)=vh rise=1 td=$&tg
      end
      if j = 1
        meas tran tp when v(pick_live)=vh rise=1 td=$&tg
      end
      let dly = tp - ttr
      let pick_n = pick_n + 1
      if (ttr lt 0) | (tp lt 0) | (tp gt tgc + 0.5n) | (dly lt 0)
        let pick_err = pick_err + 1
        echo "pick miss: window $&i pick $&j target $&tt"
      else
        let dly_ps = dly*1e12
        echo "pick: window $&i pick $&j target $&tt delay_ps $&dly_ps"
        let d_sum = d_sum + dly
        if j = 0
          let dh_sum = dh_sum + dly
          let dh_n = dh_n + 1
        else
          let dl_sum = dl_sum + dly
          let dl_n = dl_n + 1
        end
        if dly lt d_min
          let d_min = dly
        end
        if dly gt d_max
          let d_max = dly
        end
      end
    end
    let j = j + 1
  end
  let i = i + 1
end

* A pick on the wrong transition moves its delay by a step or more from the mean of the others.
let d_mean = d_sum/(pick_n - pick_err)
let step = tosc_nom/6
let pick_far = 0
if ((d_max - d_mean) gt 0.75*step) | ((d_mean - d_min) gt 0.75*step)
  let pick_far = 1
end

* FIGURES
let t_osc_ps = tosc_nom*1e12
let t_first_ps = tfirst_nom*1e12
let step_ps = step*1e12
let supply_sensitivity = ln(tosc_plus/tosc_minus)/ln((1 + 0.02)/(1 - 0.02))
let pick_delay_ps = d_mean*1e12
let pick_delay_max_ps = d_max*1e12
let pick_delay_spread_ps = (d_max - d_min)*1e12
let pick_errors = pick_err + pick_far
let positions_200m45 = p_min
let periods_100m55 = a_max
let headroom_counts = 31 - a_max
let reach_counts = p_min - (kpick + 2)
let overflow_errors = ovf_err
let raw_position_drops = p_drops
if (tosc_nom gt 0) & (tfirst_nom gt 0)
  echo "t_osc_ps = $&t_osc_ps"
  echo "t_first_ps = $&t_first_ps"
  echo "step_ps = $&step_ps"
end
if (tosc_plus gt 0) & (tosc_minus gt 0)
  echo "supply_sensitivity = $&supply_sensitivity"
end
if pick_n gt pick_err
  echo "pick_delay_ps = $&pick_delay_ps"
  echo "pick_delay_max_ps = $&pick_delay_max_ps"
  echo "pick_delay_spread_ps = $&pick_delay_spread_ps"
end
if (dh_n gt 0) & (dl_n gt 0)
  let pick_held_ps = dh_sum/dh_n*1e12
  let pick_live_ps = dl_sum/dl_n*1e12
  let pick_live_held_ps = pick_live_ps - pick_held_ps
  echo "pick_held_ps = $&pick_held_ps"
  echo "pick_live_ps = $&pick_live_ps"
  echo "pick_live_held_ps = $&pick_live_held_ps"
end
echo "pick_errors = $&pick_errors"
if p_min lt big
  echo "positions_200m45 = $&positions_200m45"
  echo "reach_counts = $&reach_counts"
end
if a_max ge 0
  echo "periods_100m55 = $&periods_100m55"
  echo "headroom_counts = $&headroom_counts"
end
echo "overflow_errors = $&overflow_errors"
if h_first ge 0
  let short_gap_errors = gap_err
  echo "short_gap_errors = $&short_gap_errors"
end
if lidle_n gt 0
  let live_idle_errors = idle_err
  echo "live_idle_errors = $&live_idle_errors"
end
if skew_h lt big
  let gate_skew_h_ps = skew_h*1e12
  echo "gate_skew_h_ps = $&gate_skew_h_ps"
end
if skew_l lt big
  let gate_skew_l_ps = skew_l*1e12
  echo "gate_skew_l_ps = $&gate_skew_l_ps"
end
if strobe_max gt 0
  let strobe_delay_ps = strobe_max*1e12
  let strobe_margin_ps = strobe_margin*1e12
  echo "strobe_delay_ps = $&strobe_delay_ps"
  echo "strobe_margin_ps = $&strobe_margin_ps"
end
echo "raw_position_drops = $&raw_position_drops"
.endc
.end
