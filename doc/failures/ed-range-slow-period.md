# ed_range gave no figures at slow_cold

In the CI run of commit 1a35ada, rows ed_min and ed_max failed at slow_cold with no value, although the bench printed both: signoff voids a run in which a failed measure feeds other lines, and t_e and w_e, the output delay and width of the 50 MHz instance, found nothing.

Cause: that instance ran at coarse 5 and fine 64, about 17 ns at typical and over the 20 ns pulse period at slow_cold, so the excess delay was still busy when the second pulse came and no second output edge appeared in the 62 ns record.

Fix: the 50 MHz instance runs at coarse 3 and fine 64, about 13 ns at typical and 15 ns at slow_cold (`signoff sim signoff/alnar.toml ed_range` at each corner); every measure now finds its edges, and the range figures are unchanged.
