# Core: railstep read the start-up tail at slow_cold

With the extracted core and the cascoded master bias, the railstep bench at slow_cold gave 10.4 mV and then 607 mV against its 1 mV row. Neither was rail sensitivity. The bench releases its kick sink on a timer, and at slow_cold the slower bias left Vref at 0.68 V when the 60 us pulse ended. The core alone then fell back towards zero and climbed again over more than 200 us, so the reading before the rail step (140 to 150 us) was taken on the way up. In the IP the ready detector holds its kick until Vref trips the threshold, so the IP never releases the core that low.

The bench now holds the kick pulse to 150 us, steps the rail at 300 us and reads 290 to 300 us and 440 to 450 us. railstep then gave 0.09 to 0.28 mV at the three corners, and 0.007 to 0.32 mV at the four crossings (records/).
