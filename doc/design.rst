Design
======

The channel is the three-stage charge-sensitive amplifier and CR-RC shaper of the plan ("GOTSA architecture", sections "The channel" and "Feedback resistor"). Two of its cells are drawn so far: the input device and the feedback network. Their sizes are the plan's placeholders, kept in ``gotsa/sizes.py``, until the sizer of step 3 replaces them. The netlists in cells/ and the layouts in build/gds/ are both generated from those sizes, so a change of size moves both.

csa_input
---------

M1 is an sg13_hv_nmos of W = 200 µm in 20 fingers of 10 µm, L = 1 µm, with its source and bulk on ``vss``. The 11 outer and even diffusion strips are sources and the 10 odd ones are drains, so the ends of the device are sources. The strips carry on in Metal1 past the upper end of the fingers, where the drains meet a Metal2 bus and, further up, the sources meet a second Metal2 bus that runs on to the guard ring. Keeping both buses off the gates keeps wiring out of Cgd, which the loop multiplies by the gain at the drain of M1. The kit's nmosHV draws no gate contact, so we draw a poly strap across the fingers' lower ends with two contacts per finger and a Metal1 bar over it.

The guard ring is a closed ring of four ptap1 bars, 0.78 µm wide, 1 µm outside the thick-oxide area, with Metal1 over its whole length.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``in``
     - Metal1 gate bar
     - gate of M1
   * - ``d1``
     - Metal2 drain bus
     - drain of M1
   * - ``vss``
     - Metal1 on the ring
     - source, bulk and substrate tie

csa_feedback
------------

Cf is 200 fF made of eight equal cap_cmim units of 4.03 µm square, about 25 fF each by the kit's area and fringe terms. They sit in two rows of four, inside a ring of 16 dummy units at the same pitch. Every unit's top plate (TopMetal1) is on ``fb``. The active units share one Metal5 bottom plate on ``in``. Each dummy's bottom plate is tied to its own top plate by a TopVia1, so the dummies are shorted on ``fb`` and carry no capacitance between the nets. We put the bottom plates rather than the top ones on ``in``, so that the input node carries only the active core's bottom plate and not the dummies.

Any ``fb`` metal near the ``in`` plate adds to Cf, so the top plates are joined with as little TopMetal1 over that plate as we could manage. The dummies are strapped all round the ring, and each active unit is strapped only up or down its column to the nearest dummy, never sideways or between the two middle rows. ``in`` drops to Metal2 through a via stack between two active units and leaves under the gap between two bottom dummies. ``fb`` leaves through the bottom plate of the next dummy. In signoff's extraction of this layout (the pex item of ``signoff run signoff/csa.toml``), 8.9 fF of wiring lies between ``fb`` and ``in``. The first layout of the cell, with straps over the whole array and ``in`` leaving on Metal5, gave 13.3 fF in the same check. About 2.3 fF of the 8.9 fF is counted twice by the extraction (see below). In a scratch variant extracted the same way, moving the dummies 1 µm further from the active units took off another 1.7 fF for 7% more area. We have not adopted it.

Mf is an sg13_hv_nmos of W = 0.3 µm and L = 5 µm, from ``fb`` (drain) to ``in`` (source). L is 5 µm rather than the least 4.5 µm, so that the planted tenfold cut of L lands on 0.5 µm, inside the model's range. Its replica Mr has the same L and W = 25.6 µm in four fingers, with its source on ``vref`` and its drain on ``rdrain``. The bias cell will join ``rdrain`` to ``gate`` and feed it with the PTAT current. With 50 nA in Mr, Mf would carry Isat = 0.59 nA in saturation, and the plan's UT/(0.81·Isat) puts Rf at 54 MΩ. An .op of the netlist at tt with 1 mV across Mf (tests/cases/feedback_rf.sp, run by the tests) gives 50.6 MΩ, with the gates at 1.18 V. The gates of Mf and Mr share one poly strap and Metal1 bar, and a ptap1 tie runs under both devices.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``in``
     - Metal2
     - bottom plates of Cf, source of Mf
   * - ``fb``
     - Metal2
     - top plates of Cf, drain of Mf
   * - ``gate``
     - Metal1 gate bar
     - gates of Mf and Mr
   * - ``rdrain``
     - Metal2 drain bus of Mr
     - drain of Mr
   * - ``vref``
     - Metal2 source bus of Mr
     - source of Mr
   * - ``vss``
     - Metal1 on the tie
     - bulk of Mf and Mr, substrate tie

Extraction of the MIM units
---------------------------

signoff extracts with Magic in its ngspice() style, whose rule for the TopMetal1 edge over Metal5 puts 0.28 fF between the plates of a lone 4.03 µm cap_cmim unit, beside the device itself. The kit's model already carries a perimeter term of 40 aF/µm (0.64 fF for this unit), so we take the extra 0.28 fF to be the same fringe counted a second time. Over the eight units that is 2.3 fF, so every extracted run sees Cf about 1.1% high and the gain 1.1% low. The item stands in signoff/pending as a tool row. These figures come from extracting single units and variants of the array in a scratch copy of the project, and the same extraction of the committed layout gives the 8.9 fF above.

Layout checks of our own
------------------------

``gotsa rules`` checks two things that the kit's DRC deck does not: that a closed substrate-tie ring surrounds the active area of M1 with no gap, and rule LU.b, that every part of an N+ area outside a well lies within 20 µm of a substrate tie. It prints each violation with its place and exits non-zero on any.

Rules for parts not built yet
-----------------------------

These come from a second reading of the plan (rows S1 to S3 of the Design review) and bind the parts when they are built.

* Shaper. The OTA of the first section must hold C1/C2 times the largest step at ``out`` (1 V at 200 fC) inside its rails at ss_hot. The gain therefore comes down to about 2, with the baseline near vdd and trim switches that conduct at that level, and C2 and C3 grow to keep the shaper's noise within the ENC budget. The OTA's swing and output current at 200 fC are budgeted.
* Startup bench. Settling is measured against the ``out`` level of the conducting operating point at the same corner, and the bench fails unless the final supply current matches that operating point too, so a channel whose bias never starts fails.
* Sizer. Isat is sized from the start-up charge at −40 °C, with mismatch and the passives at the opposite extreme, which asks for about 700 pA at ff_cold. startup.sp runs in ``make mc`` and in the crossings.
