# Balanced starving left the unit threshold undefined

With equal starved currents on both sides of each inverter, the output's switching point followed the mismatch of the two current sources, and the unit delay varied by 2% sigma (12-unit line, 8 seeds, typical).

Fix: one side of each inverter is deliberately weak and the other strong, so the switching thresholds are set by NMOS inputs; sigma fell to 0.83%.
