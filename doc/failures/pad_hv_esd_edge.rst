Level-triggered ESD clamp of the tolerant pad conducts after a pad edge
=======================================================================

benches/hv_pad_edge.sp on the macro with the level-triggered clamp gave 22.3 mA at tt, 85 C and 16.8 mA at ff, 85 C, 1 us after the 0 V to 5.5 V pad edge of 100 ns, against 100 nA. benches/hv_esd.sp gives the same figure on the pad network alone, with the clamp's gate reaching 1.6 V after the edge.

Cause
-----

esd_detect reaches the rail through 3.4 Mohm of xload and is carried up by xcdetect, so it follows the rail with a time constant near 1.7 us. After the edge it still lies about a threshold below the rail. xlevelp (10 um by 1 um) then conducts against the 1.7 Mohm of xleveln, esd_level sits between the rails, and the second inverter and the clamp conduct. An earlier version with eight separate-well string devices, xcdetect at 0.2 pF and the same driver drew 52 nA at tt, 85 C in the same edge run on the pad network alone.

Fix
---

Not yet made. The level stage must ignore a lag of one threshold on esd_detect, for example with a weaker, longer xlevelp against a lower xleveln, at the cost of a higher trip and a slower response to a discharge.
