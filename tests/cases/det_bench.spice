Vdet det 0 DC 0.9 AC 1
Xreset det ref vrst rstb vdd 0 reset_pair
Xcore det ref vhold vcal 0 core
Cdet det 0 30f
Cwref ref 0 2f
