# Search trials lost to the simulator's step

With the code capture mended (the keepers, the fine latches and the logic's path, but with the fine ramp's precharge still on go), the wake-up at fast_hot still never held valid (`signoff sim signoff/alnar.toml wakeup --corner fast_hot` on the working tree between c72cf5f and d8c36fd, outside CI). The closed loop ran 0.4 to 0.9 ns short every pass and the monitor restarted the search. The search had ended on fine 142 although the trial at 142 returned 0.77 ns early, which is 25 fine steps from the lag edge: the trials at 143 and 144 never came back, so they were judged late. With the precharge on q1 as well (bac5357, before the step limit) valid rose only after a restart at fast_hot, 2.62 us after release, and never at typical.

We saved the excess delay's nodes in a copy of that deck at fast_hot (bac5357 before the step limit, 1.75 us, outside CI). In a lost trial both chains start on r and f and run their coarse ramps, and the fine ramps are halfway down when go falls in both chains at the same instant, with out, rst and the inputs all quiet. ngspice had taken one 0.48 ns step across that instant, as the first chain's fine ramp reached its inverter's threshold, and the start latches of both chains came out of that step in their other state. Nothing in the circuit drives go low there.

The same deck with the step held to 250 ps and to 100 ps lost no trial. Every trial returned, the search codes were the same in both, and the f arrivals at the phase detector agreed within 12 ps. A 250 ps step cost about 1.5 times the time points of the 1.75 us copy.

Every deck with the logic in it (wakeup, agreement, and the over-range, lost-edge and pd-mid runs) now holds the step to 250 ps. This is the race that the design review saw at typical under other simulator settings, where a trial was lost after an edge moved by about 100 ps. The check that it asks for, the wake-up at typical with reltol 1e-3 against 2e-3, gave the same search, with the trials' f arrivals within 30 ps (outside CI, on f5a603e). With the step held, valid rises 1.78 us after release at every corner (CI run of fe9c817).
