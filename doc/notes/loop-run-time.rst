.. ==============================================================================
.. loop-run-time.rst    CPU time of the single transistor loop run
.. ==============================================================================

Single transistor loop run over 30 minutes
==========================================

Seen
----
A 30 ns open-loop run of the whole transistor deck at tt (deck
``free_mid.sp``, schematic, 550 MOSFETs with the kit's cells) took 138 s,
about 3 s for each nanosecond after the 18 s of model loading, at 5 ps a
step. The KLU solver saved about 10 %. The behavioural bring-up runs settle
from the bench's start (vctl 50 mV low, feedback 1 ns late) in 95 to 105
reference cycles, so the single run needs about 0.9 us of transistor time,
or about 45 minutes of CPU. ``make loop-whole`` ran it at tt. The first
attempt was stopped by the bench's 30-minute limit before the run ended. The
second, with a longer limit, ended after 64.1 minutes of ngspice analysis
time for 968 ns, on a machine that other runs shared. It locked on
transistors alone, with 1.88 ps of wander over the last ten cycles, no count
error, no wrong-sign correction in the first ten cycles and 27.4 mW of PLL
power, which agrees with the two-run form (1.45 ps, 0, 0 and 27.9 mW).
It ran with the bias block from before its slow-corner start-up fix, which
does not change the typical corner's bias.

Cause
-----
The 4 GHz cores set the time step for every device in the deck, and the
loop bandwidth of about 3 MHz sets the length of the run.

Fix
---
The loop bench uses the two-run form that the specification allows beyond
30 minutes a corner: a settling run with the oscillator and dividers
behavioural, fitted at the corner to open-loop transistor runs in the same
command, and ten reference cycles on transistors alone, started in lock
with a 1 ns phase step. The bench prints the CPU time of both.
