======================================
Converter mirror too slow at 5 GHz
======================================

1 Observation
=============

The first cml2cmos was an nfet_01v8_lvt pair with a pfet_01v8_lvt mirror load (W = 4 µm, L = 0.35 µm) followed by three inverters. Deck ``conv_mirror_lvt.sp`` (schematic, tt, 1.80 V, 27 C) drives it with a 0.2 V peak per side trapezoid through 300 Ω into a tspc_div2 load. The output duty was 42 % at 3 GHz and 38 % at 4 GHz, and at 5 GHz the output did not toggle.

Two level-shifted variants were also tried in the same deck. In both, a resistive divider and a MIM capacitor brought the input to about 0.85 V. One fed a self-biased complementary amplifier, and the other fed a pair of inverters with cross-coupled keepers. Neither output crossed the threshold of the following inverter at any frequency.

2 Cause
=======

The pfet_01v8_lvt has no bin below L = 0.35 µm, so the mirror needed about 24 fF of gate at x, and its pole was near 1 GHz. The regular pfet_01v8 needs about 1 V of Vsg at these currents. That puts every node driven by a PMOS load, and every inverter threshold, well away from mid-rail, and the level-shifted designs missed those thresholds. Note that res_high_po is about 0.35 kΩ per square at W = 0.35 µm, so the first dividers were six times lower in value than intended.

3 Fix
=====

The mirror uses regular pfet_01v8 at L = 0.15 µm, made wide (8 µm) for a low Vsg. The first inverter has a regular nfet so that its threshold sits near the mirror level. A low-passed feedback from the output into the mirror node sets the duty, as described in the converter duty note.
