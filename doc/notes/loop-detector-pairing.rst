.. ==============================================================================
.. loop-detector-pairing.rst   bring-up loop slipped at release
.. ==============================================================================

Loop slipped cycles at pump release
===================================

Seen
----
The first behavioural bring-up run at tt (``make loop-behavioural``, stage
behavioural) started with the feedback 1.0 ns late, yet the error grew to
4.1 ns in six cycles and the loop slipped twice before it locked. The pump
sank current for most of each cycle.

Cause
-----
The reference source's first edge came at 8.0 ns, because its delay was
computed as a floating-point remainder that fell just short of a whole
period. The first feedback edge at 1.0 ns therefore set the DN flop with no
reference edge before it. A tri-state detector keeps the pairing of its
first edges, so every later feedback edge was paired with the next
reference edge and read as 7 ns early.

Fix
---
The bench now computes the reference delay with a tolerance and checks that
a reference edge comes before the first feedback edge after power-up, and
fails otherwise. The same check is in the transistor loop bench. With it,
the error fell from 1.0 ns to under 5 ps of wander in 105 cycles.
