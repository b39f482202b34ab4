# Whole-circuit runs at typical past their 60 minutes

In the CI run of 3507cca the wake-up run at typical and the agreement runs of DC groups 2 and 3 were stopped by their 60-minute limit, so that run has no typical figure for wakeup, wakeup_code, conversion, f_wander, active_power and groups 2 and 3 of dc_transfer. The runs that ended on their own took 3,081 s (wakeup at slow_cold), 3,232 s (wakeup at fast_hot) and 2,671 s (agreement group 1) of transient analysis, against 2,115 to 2,860 s in the CI run of dc93c28.

Two changes made them slower. The block configuration (signoff/delay_array.toml) now runs beside the whole circuit's on three workers of its own, so for its first 31 minutes eleven simulations shared eight cores. And the runs at typical are the ones that convert for the whole record once valid is up, so they carry a pulse in the loop on every cycle, which costs the most (doc/disturbances.md, CPU time per clock cycle).

Open. The typical figures in the README come from `signoff sim signoff/alnar.toml wakeup --corner typical -j 1` on fb687d7, outside CI. The cure that the plan names is fewer devices in the loop (1,301 MOSFETs in the blocks against 1,000); until then the block configuration should start after the whole-circuit runs, or the whole-circuit runs need a longer limit.
