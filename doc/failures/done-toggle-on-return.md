# done did not toggle for a returned pulse

In the whole-circuit diagnostic at typical (2.4 us, after the zero-width and line-bias fixes), every injected pulse toggled done, but the returned pulse, which the sampler did sample (therm1 to therm4 set, code 4 to 7), did not toggle it again. alnar_ctrl judges a trial late when done has not toggled since the RETURN edge, so trials that had returned early (lead set at 1145.6 ns for coarse code 2) were judged late, and the coarse search cleared every bit.

Cause: not found yet. Both the injected and the returned pulses pass through a TDC phase, so the toggle flip-flop, whose master is dynamic only while phase is high, is the first suspect.

Next steps: find why the toggle misses the second phase of a trial. Independently, the trial can be judged by lead alone (late unless lead is set at JUDGE), because rst clears lead and lag before each launch and a pulse that has not returned leaves both low; the lock monitor's missing-toggle check still needs a working done. Neither change is made yet, and the wake-up rows stay pending.
