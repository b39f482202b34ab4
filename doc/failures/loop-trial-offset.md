# The closed loop starts about nine fine steps away from the searched code

In a diagnostic copy of the agreement deck at typical (DC input 6.25 LSB, bias wait shortened to 8 cycles, 2.2 us, `signoff sim` on one thread), the search ended at 956 ns, valid rose 16 cycles later at 1,276 ns and stayed high to the end, and the code read 5 or 6 (mean 5.20 over 46 cycles). The f edge at the phase detector, however, moved away from the clock edge by about 450 ps a cycle right after the loop closed, reached -2.3 ns, then swung to +2.5 ns and back to -1.5 ns, with lead or lag held for 17 to 23 cycles at a time: the swing decays, but slowly.

Cause, in part: the search judges a zero-width injected pulse, and its code leaves the closed loop about nine fine steps (450 ps of loop delay) short. A type-2 bang-bang loop that starts with that frequency error and one step of integral a cycle builds up (9 + 8 + ... + 1) x 50 ps, about 2.2 ns, of phase before the integral catches up, and the proportional kick of two steps damps the swing only slowly. Where the 450 ps comes from is not measured yet. The candidates are the sampler's early-f path (an injected pulse's f leaves with the relaunched r, while a loop pulse's f takes the replica path) and the phase detector's injection path against its pass path.

Fix: not made. The codes held through the swing in this run and valid never dropped, so the rows are judged on the circuit as it is. The next steps are a bench that measures the loop delay of an injected pulse against a pulse of loop width, and either a correction of the searched code or a larger integral gain for the first cycles after the loop closes, checked first in the plant of tests/rtl.

The difference has since been measured (failure note "Lock lost after close at slow_cold and fast_hot"). The trial's f waits in the sampler for the go latch, because it comes with its r, and leaves the phase detector through the clock gate. loop_path prints it as trial_late_ns, 0.49 ns at typical, and the logic now adds TRIAL_OFFSET fine codes to the searched code at close.
