==================================
Spine buffer swing at the line end
==================================

1 Observation
=============

The spine buffer (cml_buf, units=5, 2.5 mA) drives each side of a 150 ohm, 200 fF line with 10 fF at its end. The target is 0.25 V peak per side at the line end at 4 GHz, with the input at VDD and 0.35 V peak per side. Deck ``char_spine.sp`` (schematic, tt, 1.80 V, 27 C) gives 0.219 V. The sweeps ``b_*.sp`` and ``c_*.sp`` of the pair width and the load, driven straight from ideal sources, give the line-end fundamentals in the table below.

.. list-table::
   :header-rows: 1

   * - Pair width a unit
     - Load at units=5
     - Line-end fundamental
     - Input capacitance
   * - 2 µm
     - 253 ohm
     - 0.173 V
     - 13 fF
   * - 2 µm
     - 357 ohm
     - 0.188 V
     - 13 fF
   * - 2 µm
     - 552 ohm
     - 0.171 V
     - 14 fF
   * - 3 µm
     - 292 ohm
     - 0.210 V
     - 20 fF
   * - 3 µm
     - 357 ohm
     - 0.215 V
     - 20 fF
   * - 4 µm
     - 292 ohm
     - 0.219 V
     - 27 fF
   * - 4 µm
     - 357 ohm
     - 0.223 V
     - 27 fF
   * - 4 µm
     - 552 ohm
     - 0.195 V
     - 30 fF
   * - 5 µm
     - 318 ohm
     - 0.225 V
     - 34 fF

2 Cause
=======

The swing is set by the tail current charging the line, not by the load. A square current of ±I/2 into about 230 fF a side gives at most 2I/(πωC), which is 0.275 V at 2.5 mA, and the sine-like current of a pair driven by a 0.7 V differential sine gives at most about 0.22 V. A larger load lowers the output common mode, and because the pair gates sit at VDD the pair then enters triode and the swing falls. A wider pair switches harder but loads the tank.

3 Fix
=====

No fix within 2.5 mA was found. The buffer keeps 3 µm a unit and a load of 357 ohm at units=5 (867 ohm at units=2). The same cell at units=7 (3.5 mA, deck ``char_spine7.sp``) gives 0.259 V at the line end with 29 fF of input capacitance, so the target can be met by raising the spine current, which is reported apart from the PLL power.
