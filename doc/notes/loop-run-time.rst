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
or about 45 minutes of CPU. ``make loop-whole`` ran it at tt, and ngspice
was stopped by the bench's 30-minute limit before the run ended, on a
machine that other runs shared.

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
