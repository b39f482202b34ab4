# Phase-detector window too wide at slow_cold

The window is the spacing of the clock taps c1 (lead) and c5 (lag), four inverters, plus the two flip-flops' own offsets. We swept f against the clock in 25 ps steps (copies of the pd_window deck with 25 and 12 offset instances, `signoff sim` at the three corners) and read where lead and lag start:

| Circuit | typical | slow_cold | fast_hot |
|---|---|---|---|
| as committed | -137 / +87 ps | -212 / +137 ps | -112 / +62 ps |
| c2 and c4 standard-Vt | -137 / +87 ps | -212 / +137 ps | not run |
| c2 to c4 at twice the width | -112 / +62 ps | -187 / +112 ps | -87 / +62 ps |
| lag from c4 on a set flip-flop, c1 loaded by a 1/0.5 nfet | -87 / +112 ps | -137 / beyond +175 ps | -87 / +87 ps |

The row needs lead and lag to start between 50 and 150 ps from the edge at every corner. The window is centred 25 to 37 ps early and its width grows 1.7 times from typical to slow_cold, against 0.8 times at fast_hot, so four gate delays cannot sit inside 50 to 150 ps at both extremes with any margin. Moving the lag tap to the falling c4 put the decision through the set flip-flop's hvt slave pass gate, which passes a one too slowly at slow_cold, and lag never fired. None of the three changes is kept.

Open. The next attempt is a window set by a difference of two matched delays rather than by a chain of gates, so that its width scales less than a gate delay over corners.
