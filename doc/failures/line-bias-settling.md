# Line bias nets settled too slowly

At slow_cold the line's vbp was still 0.2 V off its final value 640 ns after pd release. It was set by a 0.5/1 diode on 5 uA, which had to charge the gates of 24 pfet starvers (about 4 pF). Smaller starvers were not an option, because the unit's matching needs their area.

Fix: each starver net has its own branch of 30 uA into a diode that is a scaled copy of its starvers (same L, about a tenth of their current), so each net's voltage is set by that ratio, and the nets charge six (vbp) and one and a half (vbn) times faster than before. vbp's branch is fed by its own small nfet mirror from ib_line, not from vbn, so the two nets settle side by side. In a deck that starts with pd_a high and the bias cell off and releases both, vbn and vbp are within 2% of their final gate-source voltages 317 and 275 ns after the release at slow_cold. vbn is still slightly above the 300 ns we aimed at; the vbn net also carries the rise stages' nfet starvers. The two branches cost about 40 uA more than before.
