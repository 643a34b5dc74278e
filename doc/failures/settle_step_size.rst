Settling measure without a step check
=====================================

Cause
-----

``tools/measure.py settle`` took the final level from the end of each window
and checked only that the pad left the band around it after the start. A
step of half or twice its size, or of the wrong sign, gave a settling time
like any other, and a window in which the pad moved only by a glitch gave a
short one.

Fix
---

The measure takes the expected step of each window (``--step``, signed) and
fails without a figure when the level change from the start of the window to
its final level differs from it by more than 10 % (``--step-share``). The
settling bench passes ``--step 1 --step -1`` for its up and down steps, and the
model bench, which reads the same post command, checks the model's steps too.
