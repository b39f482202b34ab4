# Sampler flip-flops could not be written to zero

Two series PMOS devices could not overpower the keeper, and the state node only reached 0.7 V.

Fix: 2 um write devices and a keeper with L = 2 um.
