Design
======

The channel is the three-stage charge-sensitive amplifier and CR-RC shaper of the plan ("GOTSA architecture", sections "The channel" and "Feedback resistor"). Two of its cells are drawn so far: the input device and the feedback network. Their sizes are the plan's placeholders, kept in ``gotsa/sizes.py``, until the sizer of step 3 replaces them. The netlists in cells/ and the layouts in build/gds/ are both generated from those sizes, so a change of size moves both.

csa_input
---------

M1 is an sg13_hv_nmos of W = 200 µm in 20 fingers of 10 µm, L = 1 µm, with its source and bulk on ``vss``. The 11 outer and even diffusion strips are sources and the 10 odd ones are drains, so the ends of the device are sources. The strips carry on in Metal1 past the upper end of the fingers, where the drains meet a Metal2 bus and, further up, the sources meet a second Metal2 bus that runs on to the guard ring. Keeping both buses off the gates keeps wiring out of Cgd, which the loop multiplies by the gain at the drain of M1. The kit's nmosHV draws no gate contact, so we draw a poly strap across the fingers' lower ends with one contact per finger and a Metal1 bar over it.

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

Cf is 200 fF made of eight equal cap_cmim units of 4.03 µm square, about 25 fF each by the kit's area and fringe terms. They sit in two rows of four, inside a ring of 16 dummy units at the same pitch. Every unit's top plate (TopMetal1) is on ``fb`` and joined to the others by 1.64 µm straps. The active units share one Metal5 bottom plate on ``in``. Each dummy's bottom plate is tied to its own top plate by a TopVia1, so the dummies are shorted on ``fb`` and carry no capacitance between the nets. We put the bottom plates rather than the top ones on ``in``, so that the input node carries only the active core's bottom plate and not the dummies. ``in`` leaves the array on a Metal5 line between two bottom dummies, and ``fb`` through the bottom plate of the next dummy.

Mf is an sg13_hv_nmos of W = 0.3 µm and L = 5 µm, from ``fb`` (drain) to ``in`` (source). L is 5 µm rather than the least 4.5 µm, so that the planted tenfold cut of L lands on 0.5 µm, inside the model's range. Its replica Mr has the same L and W = 25.6 µm in four fingers, with its source on ``vref`` and its drain on ``rdrain``. The bias cell will join ``rdrain`` to ``gate`` and feed it with the PTAT current. In weak inversion Rf = UT/(I·(W/L)f/(W/L)r), so with 50 nA in Mr this ratio puts Rf near 50 MΩ. The gates of Mf and Mr share one poly strap and Metal1 bar, and a ptap1 tie runs under both devices.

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

Layout checks of our own
------------------------

``gotsa rules`` checks two things that the kit's DRC deck does not: that a closed substrate-tie ring surrounds the active area of M1 with no gap, and rule LU.b, that every part of an N+ area outside a well lies within 20 µm of a substrate tie. It prints each violation with its place and exits non-zero on any.

Rules for parts not built yet
-----------------------------

These come from a second reading of the plan (rows S1 to S3 of doc/design_review.rst) and bind the parts when they are built.

* Shaper. The OTA of the first section must hold C1/C2 times the largest step at ``out`` (1 V at 200 fC) inside its rails at ss_hot. The gain therefore comes down to about 2, with the baseline near vdd and trim switches that conduct at that level, and C2 and C3 grow to keep the shaper's noise within the ENC budget. The OTA's swing and output current at 200 fC are budgeted.
* Startup bench. Settling is measured against the ``out`` level of the conducting operating point at the same corner, and the bench fails unless the final supply current matches that operating point too, so a channel whose bias never starts fails.
* Sizer. Isat is sized from the start-up charge at −40 °C, with mismatch and the passives at the opposite extreme, which asks for about 700 pA at ff_cold. startup.sp runs in ``make mc`` and in the crossings.
