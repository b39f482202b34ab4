# ed_match stopped at the first code change

The ed_match run at typical on the transmission-gate steering stopped at 153 ns with a time step too small (trouble at vrst's branch), just after the first change of g6. Every later pass then failed its measure and the bench printed missing_passes = 25 instead of a spread.

Fix: the bench integrates with gear. The first ten passes then ran through the code change (rf_spread 1.67 ps over their five cases at typical).
