# Delay-line bias took about 1 us to start

In the first whole-circuit diagnostic at typical, the line and sampler did not respond until about 1.25 us, about 900 ns after the bias started, so the first acquisition trials all read late. The line's NMOS starving gates, about forty large devices and a MIM, hang on one bias net that the 5 uA branch charged alone.

Fix: the diode branch that sets that net carries 20 uA through a diode four times wider, so its voltage and every starver current are unchanged and the net charges four times faster. In the next diagnostic (typical, 2.4 us) done toggled on the first injected pulse, at 1007.8 ns, 670 ns after the bias started.
