Core layout, steering switches and divider resistors
====================================================

The steered buffer added four steering switches, a divider of two
res_high_po resistors (w = 0.35 um, l = 500 um) and a 16 um by 16 um MIM
capacitor on the mux node. Drawn by the unchanged layout script, the core
grew to 405 um by 686 um and failed DRC in KLayout and Magic, while LVS,
extraction, the channel-resistance row and the planted fault still passed.

Cause
-----

The script puts every NMOS whose body is off vss into a deep n-well pocket
of its own. The two NMOS switches (body on ntail) therefore got two pockets
1 um from the pocket of the NMOS pair, against 6.3 um between deep n-wells
(dnwell.2, dnwell.3) and 4.5 um from deep n-well to n-well (nwell.7).

The resistors were drawn straight, 509 um long, and their heads were sized
for the 1 um nulling resistors. At 0.35 um the rpm layer was 0.93 um wide
against 1.27 um (rpm.1a), the li over each contact was 0.15 um wide and did
not cover the 0.19 um licon (li.1, li.5), and the met1 under via1 was too
narrow (m1.4, via.4a, via.5a, met1.4, met1.5).

Fix
---

The NMOS switches share the pocket of the NMOS pair, one on each side, and
the PMOS switches share the n-well of the PMOS pair in the same way. In
both cases the two switch diffusions mirror each other exactly about the
centroid of the pair.

Each divider resistor is drawn as 13 straight segments of 38.46 um
(499.98 um in all), 0.48 um apart, under one rpm layer, with neighbouring
heads joined on li. Every head carries the kit's 0.19 um by 2.0 um licon
under li 0.35 um wide, and each terminal head carries met1 0.32 um wide
under via1. LVS merges the series segments into the 500 um device.

The MIM capacitors moved from columns east of the buffer into the band
under the NMOS row, which the 40 um nulling resistors already make tall,
and each plate rises to its own track in a free riser slot.

The core is now 334.0 um by 226.0 um (74,740 um2, against 344 um by 225 um
before the buffer changed), and `signoff run signoff/mural_core.toml`
gives SIGNOFF PASS with zero DRC errors in both decks.
