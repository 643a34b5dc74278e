Buffer operating-point and transient convergence
================================================

ngspice needs gmin stepping at nearly every point of a DC sweep of the closed
loop, and at a few input levels the operating point fails and returns NaN at
the node mirror (0.12 V and 1.015 V at ss, 0 C, 1.62 V). Both benches set
itl1=500, itl2=500 and rshunt=1e12, which made the handover sweep converge at
tt and ss but not at every level. The open-loop bench counts the failed
levels as failed_points and leaves them out of the least gain.

A transient at tt with a 0.3 V to 1.5 V input step through 10 kohm stopped
at 4.28 us with a time step too small on the supply branch. The output was
moving between 1.2 V and 1.46 V just before, so a large-signal ringing near
the top of the range is not ruled out. The cause has not been found, and the
falling slew rate was not measured.
