Quiet selection of a node far below the mux node
================================================

The first record of quiet selections of every channel (make record-r13, extracted core, tester 20 mV above each node, channels in the order 7, 2, 3, 4, 6, 1, 0, 5) gave 29 fC to 41 fC for seven channels, but 0.28 pC at tt, 0.11 pC at ss and 0.60 pC at ff for channel 2, the one selected after channel 7 (1.2 V to 1.38 V lower). The row's bench, which then held only upward changes, passed. doc/records/r13_quiet_before_staging.txt keeps that run.

Cause
-----

The force switch and the new channel's sel line rose at the same sclk edge. The mux node still held channel 7's level, and the new channel's mux-side gate put it on the channel's middle node. That node is the p-well of the node-side NMOS, so its junction to the node's diffusion forward-biased, and charge flowed into the node until the tester had pulled the mux node down through the force switch. A change upwards only reverse-biases that junction.

Fix
---

In a force frame that selects another channel the register closes the force switch at the end of the open interval and raises the new channel's sel line two sclk cycles later, so the tester has moved the mux node before the channel's middle node sees it. The quiet_charge bench gained channel 1 after channel 7, with the tester above and below the node.

The first run of the extended bench with the staged register gave 0.106 pC for both signs of the tester's error, because channel 1 had been moved about 110 mV by a plain selection 22 us earlier and had not come back to its level, so the tester forced a level 0.12 V away from the node. The bench now selects channel 4, which no earlier selection moves, and gives 29 fC to 31 fC for it at tt, ss and ff.
