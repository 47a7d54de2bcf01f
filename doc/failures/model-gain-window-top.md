# Loop bandwidth under 1 MHz at the top of the pump window

The `model` bench takes the lowest and highest band that reach each target anywhere in the pump window. On the vco_core with the varactor bias off vdd, the gain falls near the top of the window: band 7 at tt reads 211, 243, 214 and 134 MHz/V over the four segments from 0.3 to 1.5 V. The N = 24 target then locks in band 5 at 1.486 V with 125.6 MHz/V, and pump setting 0 gives 0.857 MHz of bandwidth against the 1.0 MHz floor (`runs/model-tt.txt`). At ff the N = 25 target locks in band 3 at 1.386 V with 113.2 MHz/V, and setting 0 gives 0.821 MHz (`runs/model-ff.txt`). ss, where the curve holds up better, is met with 1.05 to 2.82 MHz.

The lock points span 125.6 to 309.8 MHz/V at tt and 172 to 338 MHz/V at ss. With the pump settings' 1.5:1 that is a bandwidth spread of about 3.2 to 3.4:1, wider than the 3:1 window, so the filter cannot fix it. The filter was kept where phase margin is best (`model-control-input.md`). The fix belongs to the oscillator's tuning curve, which must hold its gain up to the top of the window, and the row stays open with gain_flatness until it does.
