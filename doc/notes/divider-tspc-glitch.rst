======================================
TSPC divider above 6 GHz
======================================

1 Observation
=============

The first tspc_div2 used equal sizes in every stage (nfet_01v8_lvt 1 µm, pfet_01v8 1.5 µm) and minimum output inverters. Deck ``tspc_first.sp`` (schematic, tt, 1.80 V, 27 C) drives a chain of three dividers from a pulse source through two inverters. Every stage divided correctly up to 6.0 GHz. At 6.5 GHz the first stage still divided by 2, but its output q reached only 1.08 V and stayed above mid-rail for 44 ps of its 308 ps period, so the second stage stopped. At 7.0 GHz the first stage stopped as well. With larger output inverters alone the first stage divided by 3 at 7 GHz.

2 Cause
=======

At each rising clock edge n2 is still precharged, so the n-latch (xn4, xn5) pulls d low until n2 has been discharged through xn2 and xn3. When the evaluate path is no stronger than the n-latch, this glitch takes most of the charge on d before xp4 can restore it. At high rates d then carries a narrow and low pulse, and a deeper glitch flips the state twice in one cycle.

3 Fix
=====

The evaluate path was made stronger than the n-latch (xn2 2 µm against xn4 and xn5 0.8 µm), xp4 and the p-latch pair were widened to 2.5 µm, and the output inverters were doubled. Deck ``range_tspc.sp`` (schematic, tt, 1.80 V, 27 C) shows correct division from 0.5 to 7.0 GHz and miscounts at 7.5 GHz.
