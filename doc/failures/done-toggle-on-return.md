# done did not toggle for a returned pulse

In the whole-circuit diagnostic at typical (2.4 us), every injected pulse toggled done, but the returned pulse, which the sampler did sample (therm1 to therm4 set), did not toggle it again. alnar_ctrl judges a trial late when done has not toggled since the RETURN edge, so trials that had returned early were judged late, and the coarse search cleared every bit.

Cause: the toggle flip-flop's slave. Its rise is written by a stack of two pfets of 0.5/0.15 against the keeper's nfet of 0.42/1, which held slave low. The fall (nfet stack against the keeper's pfet) always worked, so done rose on the first pulse after rst and never fell. A line-and-sampler deck with an injected pulse followed by a returned one (r/f 1.2 ns apart, rst as alnar_ctrl drives it) showed phase rising for both and done toggling once, at typical.

Fix: slave's pfet stack 2 um wide and the keeper's nfet 3 um long. The same deck then toggles done on both pulses at typical, slow_cold and fast_hot.
