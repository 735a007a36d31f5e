Design
======

The channel is the three-stage charge-sensitive amplifier and CR-RC shaper of the plan ("GOTSA architecture", sections "The channel" and "Feedback resistor"). ``gotsa size`` sizes every device of the amplifier, its bias and its feedback network from the specification of record and writes the sizes into cells/sizes.toml, the one place that both the netlist writer (gotsa/netlist.py) and the layout generators read. The input device and the feedback network are drawn so far. The amplifier, the bias cell, the shaper and the top cell exist as netlists. The layout generators, ``gotsa rules`` and the tests take every GDS layer and datatype from the kit's KLayout layer properties, by the kit's own layer names.

csa_input
---------

M1 is an sg13_hv_nmos drawn from 10 µm fingers as cells/sizes.toml gives it (160 µm in 16 fingers, L = 0.45 µm), with its source and bulk on ``vss``. The outer and even diffusion strips are sources and the odd ones are drains. The strips carry on in Metal1 past the upper end of the fingers, where the drains meet a Metal2 bus and, further up, the sources meet a second Metal2 bus that runs on to the guard ring. Keeping both buses off the gates keeps wiring out of Cgd, which the loop multiplies by the gain at the drain of M1. The kit's nmosHV draws no gate contact, so we draw a poly strap across the fingers' lower ends with two contacts per finger and a Metal1 bar over it.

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

Cf is 200 fF between ``fb`` and ``in`` as the extracted layout gives it. It is made of eight equal cap_cmim units of 3.94 µm square, 23.9 fF each by the kit's area and perimeter terms, and about 8.9 fF of parasitics between the two nets (see "Extraction of the MIM units" below). They sit in two rows of four, inside a ring of 16 dummy units at the same pitch. Every unit's top plate (TopMetal1) is on ``fb``. The active units share one Metal5 bottom plate on ``in``. Each dummy's bottom plate is tied to its own top plate by a TopVia1, so the dummies are shorted on ``fb`` and carry no capacitance between the nets. We put the bottom plates rather than the top ones on ``in``, so that the input node carries only the active core's bottom plate and not the dummies.

Any ``fb`` metal near the ``in`` plate adds to Cf, so the top plates are joined with as little TopMetal1 over that plate as we could manage. The dummies are strapped all round the ring, and each active unit is strapped only up or down its column to the nearest dummy, never sideways or between the two middle rows. ``in`` drops to Metal2 through a via stack between two active units and leaves under the gap between two bottom dummies. ``fb`` leaves through the bottom plate of the next dummy. In signoff's extraction of this layout, 8.9 fF lies between ``fb`` and ``in`` beside the units themselves. The first layout of the cell, with straps over the whole array and ``in`` leaving on Metal5, gave 13.3 fF in the same check. In a scratch variant extracted the same way, moving the dummies 1 µm further from the active units took off another 1.7 fF for 7% more area. We have not adopted it.

Mf is an sg13_hv_nmos of W = 2 µm and L = 10 µm, from ``fb`` (drain) to ``in`` (source), and its replica Mr has the same L and nine 10 µm fingers, with its source on ``vref``, its drain on ``rdrain`` and a gate of its own, ``rgate``. Mf and Mr sit side by side, each with its own poly strap and Metal1 bar, over one ptap1 tie. How they are sized is in "Feedback devices" below.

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

Amplifier
---------

The amplifier is the plan's, with two changes. M1 carries an NMOS cascode M8 whose gate comes from a stack of replicas of M8 and M1 in csa_bias. That holds M1's drain at its own VGS, so the replica of M1 that makes ``vref`` sits at the same VDS as M1 whatever the supply. Without it, the DIBL of M1 at L = 0.45 µm moves VGS1 by about 15 mV per volt of VDS, and ``vref`` would miss ``in`` by about 4 mV between ss_hot and ff_cold. M4 sits in a well of its own with its bulk on its source. With its bulk on vdd its VSG reached 1.5 V at VSB = 1.6 V, and M2's VSG plus M4's then filled the 3.0 V supply at ss_hot.

The sizer takes M1 from the optimiser, and sizes M2 to M8 from the tables for the gm/ID written in gotsa/sizer.py. It chooses the least stage-2 current (M2's fingers for M3's one) and then the least Cm, with the Rm that gives it the most margin, that hold 62° in loop.py at every corner and at Cdet 0.2 and 2 pF. loop.py loads ``out`` with the shaper's C1 in series with its virtual ground, which at the loop's crossing looks like a conductance of gm·C2/(C2 + Cso) from the amplifier's own feedback, beside the gate capacitance of MSP and MSN (gotsa/shaper.py). A grounded 1.8 pF in its place read about 20° less margin on the probe, because the virtual ground's resistive part adds a zero. Cm, Cf and Rm are taken at each corner's own passives. M6 runs in fingers of 1 µA, as few as give a 200 fC edge within 0.85 of 250 ns at every corner. M5 takes the fewest fingers that keep it out of triode at every corner, because more fingers raise its gm and its noise. The figures below come from ``gotsa size`` on the committed sizes (build/predicted.json).

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (µm)
     - L (µm)
     - Fingers
     - Current at tt (µA)
     - VDS − Vdsat at ss_hot (mV)
   * - M1
     - nmos
     - 140
     - 0.45
     - 14
     - 12.0
     - 447
   * - M8
     - nmos
     - 20
     - 1
     - 2
     - 12.0
     - 966
   * - M2
     - pmos
     - 12
     - 5
     - 6
     - 12.0
     - 865
   * - M3
     - pmos
     - 2
     - 5
     - 1
     - 2.0
     - 852
   * - M4
     - pmos
     - 2
     - 1
     - 1
     - 2.0
     - 799
   * - M5
     - nmos
     - 2
     - 10
     - 1
     - 2.0
     - 293
   * - M7
     - nmos
     - 20
     - 1
     - 2
     - 12.0
     - 418
   * - M6
     - pmos
     - 24
     - 2
     - 12
     - 12.0
     - 2197

Cm is five 5 µm cap_cmim units (192 fF) and Rm two rppd segments of 73.6 µm (75 kΩ). M1 runs at 12 µA, the most that keeps the channel within 145 µW at every power crossing (see "Power"). An .op of the schematic at ss_hot gives at least 100 mV above Vdsat for every transistor of the amplifier, the feedback network and the bias (tests/test_channel.py). The exceptions run in triode by design: Mf, the feedback resistor, MS2 and MPO, which hold the start-up node and ``por`` low once the bias runs, the lower units of the stacked masters in csa_bias, and every unit of the line filters, which sit at VDS = 0.

The phase margin of loop.py (``gotsa loop``) against Tian's probe of the schematic in the ``signoff run`` recorded below:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cdet
     - loop.py
     - Probe
     - Difference
   * - tt
     - 0.2 pF
     - 74.7°
     - 70.9°
     - +3.7°
   * - tt
     - 2 pF
     - 80.4°
     - 81.1°
     - -0.7°
   * - ss_hot
     - 0.2 pF
     - 77.6°
     - 74.6°
     - +2.9°
   * - ss_hot
     - 2 pF
     - 80.5°
     - 81.2°
     - -0.8°
   * - ff_cold
     - 0.2 pF
     - 70.3°
     - 65.7°
     - +4.6°
   * - ff_cold
     - 2 pF
     - 79.8°
     - 80.6°
     - -0.8°

loop.py holds every bias net at AC ground and the tables hold no drain-side transcapacitance of the mirror. On the scratch amplifier of tests/cases/loop with ideal bias, where only the second applies, the model lies within 1° of the probe. The bias nets' own impedance and the simple model of the shaper's virtual ground make up the rest. With the filters' 1 pF on every bias line the model now reads 2.9 to 4.6° high at 0.2 pF, against 5 to 6.5° on the first schematic, and it reads 0.7 to 0.8° low at 2 pF. signoff/pending lists this as gotsa:known:loop_model_bias_nets. The 30 mismatch samples at tt keep at least 70.4°.

Feedback devices
----------------

Mf is one 2 by 10 µm finger, sized for matching (σ(VT) of 1.6 mV from the kit's 7 mV·µm). Isat is set by the larger of four times the leakage at ff_cold and the start-up rule: Cf·(3.6 V − 0.55 V) gone within 1.5 ms with the resistors at wcs and the worst of 30 samples 2σ out. The rule asks for 698 pA at ff_cold, and the sizer sets Mr's fingers and its PTAT feed (44 nA) to give it. Rf is UT/(Isat − Ileak) at rest. An .op of the channel gives it within 15% of the sizer at every corner, and puts ``vref`` within 2 mV of ``in``.

With Mf's gate held, ``in`` dips by 150 mV during a 200 fC hit at Cdet 1 pF, and a transient of the schematic at ff_cold finds 6.8 fC (3.4%) returned by Mf before ``out`` has risen, against the 0.8% allowed. So the gates of Mf and Mr are driven by matched PMOS source followers in csa_bias, from ``in`` and from ``vref``, each in a well of its own. Their current is set by a small loop (MCC and MCD) that makes Mr carry its feed, so Mf's VGS stays that of Mr. With them the same transient gives 0.41 fC (0.21%). The sizer's figure takes the follower's lag behind ``in`` into account and gives 0.19%. With the gate held it gives 4.8 fC, 29% low, just inside the 30% that the test holds. The sizer's 10 to 90% edge, 161 ns at tt, is 16% below the transient's 192 ns.

Bias
----

csa_bias holds a PTAT beta multiplier (K = 8) with a start-up device kicked by a MIM capacitor from vdd, a CTAT current of one VGS across an rppd, and their sum I_Z of nearly zero temperature coefficient. I_Z feeds the masters of M5 and M6, the cascode stack and the shaper's feed. The PTAT current feeds Mr. The masters of M5, M6 and the cascode stack are series stacks of single fingers of their slave (2, 3, 4 and 4 units, each stack with its bulk on its own source), so each carries a fraction of its slave's current at the same gate voltage. With a one-finger replica of M1 the cell draws 5.3 µA at tt, the shaper's 0.52 µA feed included.

Each line into the amplifier (``vbn``, ``vbc``, ``vbp`` and ``vcasc``) is filtered below 1 kHz. Without the filters the bias cell gave 213 e- of the channel's 312 e- at tt, mostly the feeds of M5's master, which reach M5 at a current gain of about 2 (review V1). The master now drives its line through a stack of 0.5/10 µm units at VDS = 0 (PMOS for ``vbp``, NMOS for the others, since ``vcasc`` sits too low for a PMOS gate below it), and the line carries a 1 pF MIM (a 25.8 µm square). The units share a gate one VGS away from the master, which a diode-connected replica of ten 2/10 µm fingers sets. The replica carries one finger of the master's own feed, a PTAT finger for ``vbn``, ``vbc`` and ``vcasc`` and a finger of the I_Z sink for ``vbp``, so each unit conducts as about UT over 1/40 of the replica's current, some 25 MΩ. ``vcasc``'s master is sunk from below, so its replica's finger is an extra one, and its sink takes one more finger of I_Z. The sizer reads each unit's resistance from an .op of the cell at the three corners and at csa_bias's four crossings, and takes as many units as keep every corner at or below 1 kHz with the MIM at its small extreme. A DC step of 10 pA into ``vbn`` moves it by the stack's resistance within 10% (tests/test_bias.py).

Each capacitor sits on the rail from which its line starts at power-up (vss for ``vbn``, ``vbc`` and ``vcasc``, vdd for ``vbp``). From that side the stack's VGS grows with the step, so it charges the line within microseconds. From the other side it passes no more than its saturation current of about 0.1 nA. In a scratch run with ``vcasc``'s capacitor on vdd, ``vcasc`` stayed high for milliseconds after the 10 µs ramp, and the channel drew 130 to 300 µA at 3 ms. The shaper's feed has a filter of its own in the shaper, MRS from ``nb`` into Cc (about 100 MΩ and 3.6 pF at tt, about 0.4 kHz).

.. list-table::
   :header-rows: 1

   * - Line (units)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold_wcs
     - ff_hot_bcs
     - ss_hot_bcs
     - ff_cold_wcs
   * - ``vbn`` (8), MΩ / Hz
     - 231 / 688
     - 226 / 640
     - 259 / 684
     - 300 / 531
     - 191 / 833
     - 186 / 952
     - 318 / 455
   * - ``vbc`` (8), MΩ / Hz
     - 217 / 734
     - 214 / 677
     - 239 / 739
     - 265 / 601
     - 186 / 853
     - 177 / 999
     - 291 / 496
   * - ``vbp`` (9), MΩ / Hz
     - 286 / 557
     - 395 / 366
     - 187 / 944
     - 220 / 724
     - 338 / 470
     - 329 / 537
     - 220 / 656
   * - ``vcasc`` (8), MΩ / Hz
     - 226 / 704
     - 238 / 608
     - 230 / 769
     - 333 / 478
     - 173 / 919
     - 201 / 878
     - 273 / 529

The resistances and corners above come from ``bias.characterise``, the .op of csa_bias with its slaves that tests/test_bias.py runs, on the committed sizes. The filters' noise and the lines' terms in the ENC model are in "Noise".

The cell also makes ``por``, the shaper's power-on pulse. A MIM capacitor of about 0.4 pF lifts ``por`` with vdd, and a two-unit NMOS stack on the core's gate drains it once the core runs. On the startup bench's 10 µs supply ramp ``por`` stays high through the ramp and falls below 0.5 V 180 to 210 µs after it at tt, ss_hot and ff_cold. On ramps of 1 ms or more, and after a dip of vdd to 1.5 V, it does not rise far enough to hold the shaper (see "Shaper"). At rest it sits at vss and draws nothing.

.. list-table::
   :header-rows: 1

   * - Figure (ngspice, tests/test_bias.py)
     - tt
     - ss_hot
     - ff_cold
   * - Supply (µA)
     - 5.29
     - 5.22
     - 5.31
   * - Shaper feed (nA)
     - 519
     - 479
     - 558
   * - ``por`` below 0.5 V after the 10 µs ramp (µs)
     - 192
     - 183
     - 207
   * - vref − VGS1 (mV)
     - 0.69
     - 1.44
     - 0.21

The sizer now takes the fewest replica fingers whose worst vref error in the tables stays within 1.5 mV, three quarters of the 2 mV it allows, because a second finger costs about 0.9 µA of feed. In the .op the error reaches 2.27 mV at the crossing ff_hot_bcs, which no row holds. A miss of 1 mV in Mf's VGS moves Rf by about 3%.

Taking the start-up device out, by a deliberate-bug patch in a test, was meant to leave the startup bench with no operating point. On the 10 µs ramp the core starts without it, and the channel settles within the bench's 3 ms. The test stays in as a known miss (gotsa:known:startup_without_ms1).

Shaper
------

The shaper takes ``out`` through C1 into the virtual ground ``vg`` of an amplifier with R2 ∥ C2 in feedback, and then through R3 onto C3 at ``shout``. The first section is the CR with a gain of C1/C2 = 1.8, the second the RC. The amplifier is self-biased. Its input MSP is a PMOS common-source stage with its gate at ``vg``, so R2 holds its output ``so`` at vdd − VSG of MSP and no reference adds noise. Its pull-down MSN is an eight-finger copy of MSB, the lower diode of a stack fed with 0.5 µA from csa_bias, so the amplifier idles at 4 µA. Cc couples ``vg`` onto the gate of MSN. During an edge both devices therefore turn together, and the stage sinks C1·dV/dt (about 10 µA) only while ``out`` rises.

The gate of MSN takes its DC through MRS, an NMOS in weak-inversion triode whose gate sits on MQ, the upper diode of the stack. MRS copies MQ at the ratio of their W/L, so its resistance is UT over about 250 pA, near 100 MΩ. We first tried the plan's pseudo-resistor of two diode-connected PMOS. Its conductance near zero volts is so small that ngspice's operating point did not pin the gate. At ff_cold the transient's own operating point left it at 1.9 V with the stage drawing 450 µA, while a plain ``.op`` put it at the bias. MRS keeps the operating point unique. The price is that the kT/Cc noise of this path lies in the band and not below 1 Hz. We hold it down with Cc = 3.6 pF and an MSN of modest gm, and the ENC model carries it (see below). At power-up MSW ties the gate to its bias while ``por`` is high, so on a 10 µs ramp the stage starts at its idle current instead of the 150 µA that Cc's kick would give it. On supply ramps of 1 ms or more, and after a 1 ms dip to 1.5 V, ``por`` does not hold the gate. The gate then rides up with vdd, the channel draws up to several times its idle current, and ``shout`` stays off its level for milliseconds after the ramp (gotsa:review:V3).

R2 and R3 are rppd segments. Two segments of each are shorted by sg13_hv_pmos switches from tp0 and tp1, at R2's virtual-ground end and at R3's ``shout`` end, where the signal moves least. A high input opens its switch, so code = tp0 + 2·tp1 runs from the shortest to the longest time constant. The four codes give 0.80, 0.93, 1.06 and 1.19 of the nominal τ. That is a little wider than the plan's 0.82 to 1.18, because the RC product moves 1.52 times from ff_cold to ss_hot. The nominal τ is 0.83 µs rather than 1 µs, because the amplifier's finite gain (about 30 against R2 and R3) and the edge of ``out`` lengthen the peak.

.. list-table::
   :header-rows: 1

   * - Element
     - Type
     - Size
     - Value at tt
   * - C1, C2, C3
     - cap_cmim
     - 9, 5 and 10 units of 11.5 µm
     - 1.80, 1.00 and 2.00 pF
   * - Cc
     - cap_cmim
     - 18 units of 11.5 µm
     - 3.60 pF
   * - R2
     - rppd, 0.5 µm wide
     - base of 13 segments, switched segments of 3 and 5
     - 663, 108 and 216 kΩ
   * - R3
     - rppd, 0.5 µm wide
     - base of 7 segments, switched segments of 2 and 3
     - 332, 54 and 108 kΩ
   * - MSP
     - pmos
     - 60/2 µm, 6 fingers
     - 4 µA
   * - MSN
     - nmos
     - 16/5 µm, 8 fingers
     - 4 µA
   * - MSB, MQ
     - nmos
     - 2/5 µm, and 40/1 µm in 4 fingers
     - 0.5 µA
   * - MRS
     - nmos
     - 0.5/25 µm
     - about 100 MΩ
   * - MSW
     - nmos
     - 1/1 µm
     - switch on ``por``
   * - Trim switches
     - pmos
     - 40/0.45 µm, 4 fingers
     - below 1% of their segment

The sizer checks from the tables that the amplifier's output stays at least 0.3 V inside the rails at 200 fC at the three corners, at csa_bias's four crossings and at the worst swing crossing (ss at 3.0 V with the MIM at cap_bcs). A crossing reads the tables of its process's locked corner, whose temperature may differ. It counts the full C1/C2 step without R2's decay during the edge, so it errs low. tests/test_shaper.py runs the cell by itself. A 1.1 V step at ``out`` gives a peak within 0.29% of a 55 mV step scaled by 20 at ss_hot, so the class-AB stage carries the edge. MSP and MSN keep more than 100 mV above Vdsat at rest at the three corners, and every trim switch stays below 1% of its segment with its far end at the largest signal's level.

Trim and swing
~~~~~~~~~~~~~~

The charge bench searches the trim code at each corner and sample before it measures. It runs every code at 10 fC and at 200 fC and takes the code whose worse peaking time lies nearest 1 µs, because at full scale the edge of ``out`` moves the peak later by about one trim step. Taking the code from 10 fC alone would take code 2 at tt, whose 200 fC peak lies at 1.122 µs, 28 ns inside the row. The worse of the two keeps both peaks within 0.13 µs of 1 µs at every corner. The table gives the peaking time of every code at 10 fC and then 200 fC, from the ``signoff run`` recorded under "Sign-off run" below, with the chosen code marked.

.. list-table::
   :header-rows: 1

   * - Code
     - tt (µs)
     - ss_hot (µs)
     - ff_cold (µs)
   * - 0
     - 0.806 and 0.914
     - 0.977 and 1.097 (taken)
     - 0.655 and 0.753
   * - 1
     - 0.886 and 1.000 (taken)
     - 1.071 and 1.207
     - 0.723 and 0.819
   * - 2
     - 0.991 and 1.122
     - 1.199 and 1.353
     - 0.810 and 0.917
   * - 3
     - 1.065 and 1.208
     - 1.291 and 1.456
     - 0.872 and 0.982 (taken)

The shaper amplifier's output keeps well clear of vss at 200 fC, at least 0.91 V at the locked corners in the same run. At the worst swing crossing, ``make swing`` (``gotsa crossing charge ss_low_bcs``) gave 0.52 V, so that case needs no mending.

Noise of the shaper
~~~~~~~~~~~~~~~~~~~

enc.py carries the shaper in two terms. The resistors' term integrates R2's current noise through the whole CR-RC and R3's voltage noise through the RC. The RC part alone is kT/(C3 + load), which a test holds within 1%. The amplifier's term takes the white and flicker noise of MSP and MSN from the tables at the current that MSN copies from the feed csa_bias gives at the corner, each with its own flicker slope. It adds the DC path of MSN's gate as r²·4kT·R below the corner 1/(2π·R·Cc·(1 + r)), with r = gm(MSN)/gm(MSP). Everything reaches ``shout`` through (1 + sτ(1 + C1/C2))/(1 + sτ) and then the RC, with τ the R2·C2 that the trim centres on (0.83 µs), and passes DC at unity gain, so the band below a few hundred hertz counts.

Two paths that a first form of the term left out carry most of its low-frequency part. Below 1/(2π·R·Cc) Cc no longer carries the input to MSN's gate, so a drain current of MSP or MSN meets gm(MSP) alone, (1 + r) times less than gm of both. And R ties MSN's gate to the foot of the MQ over MSB stack, whose voltage R carries there as it does its own noise: MSB's channel and flicker noise and the feed's current noise over MSB's conductance. At the noise bench's operating point MSB's flicker noise alone gives 24 e- at tt and 33 e- at ss_hot, and the core's noise that the feed carries from csa_bias another 11 and 13 e- (the term bias_vbs, see "ENC model"). With both paths, the feed's current at the corner and Cf at the corner's MIM, the term reads 58.2, 72.2 and 44.2 e- at tt, ss_hot and ff_cold against the bench's 58.6, 74.8 and 43.7 e-. It still leaves out the induced gate noise of MSP and MSN, which the bench gives as 14 and 19 e- at tt and ss_hot in quadrature.

The shaper cell by itself, with its bias fed from an ideal source, against the model (tests/test_shaper.py, which holds each within 30%):

.. list-table::
   :header-rows: 1

   * - Corner (trim code)
     - Resistors, bench (e-)
     - Resistors, model (e-)
     - Amplifier, bench (e-)
     - Amplifier, model (e-)
   * - tt (1)
     - 118
     - 125
     - 61
     - 50
   * - ss_hot (0)
     - 136
     - 143
     - 77
     - 63

The bench's resistor figure comes from the same cell with MSP and MSN replaced by an ideal amplifier, and its amplifier figure is the rest in quadrature. We ran the test's decks once more for this table, on the committed sizes. With the feed from an ideal source the model reads the amplifier about 18% low. In the channel, with csa_bias's feed, its term lies within 4% of the noise bench's group (see "Noise").

Power
-----

The supply bench prints the power at 3.3 V and each block's current, the latter from a second copy of the channel built from its blocks, whose sum equals the total. With two copies of the channel, gmin and source stepping failed at some cold crossings on the rppd's internal nodes, and ngspice's transient op then settled with both amplifiers off (39 µW at ss_bcs_m40). The bench therefore sets ``rshunt`` to 1 TΩ, which draws less than 0.5 nA in all. From the ``signoff run`` recorded below:

.. list-table::
   :header-rows: 1

   * - Corner
     - Power at 3.3 V (µW)
     - Total (µA)
     - csa_bias (µA)
     - csa_amp (µA)
     - shaper (µA)
   * - tt
     - 116.9
     - 35.41
     - 5.30
     - 25.82
     - 4.30
   * - ss_hot
     - 110.6
     - 33.53
     - 5.26
     - 24.30
     - 3.97
   * - ff_cold
     - 122.0
     - 36.96
     - 5.26
     - 27.09
     - 4.61
   * - ss_bcs
     - 136.9
     - 41.49
     - 6.42
     - 30.04
     - 5.03

The large branches follow 1/R of the rppd, which moves ±10% between res_bcs and res_wcs, and the locked corners pair ss with res_wcs and ff with res_bcs, so the two spreads cancel there (review V2). The first schematic drew 157.6 µW at ss with res_bcs. csa.toml therefore holds a corner of its own, ss_bcs (ss, 3.3 V, 27 °C, both passives at bcs), where every row is judged. The sizer also runs the supply bench at each process with both passives at bcs or at wcs, at −40, 27 and 85 °C and 3.3 V, and lowers M1's current in 0.5 µA steps from 12.5 µA until the worst crossing draws no more than 145 µW. At 12.5 µA the worst drew 145.3 µW, so M1 runs at 12 µA. ``make crossings`` (``gotsa crossings power``) prints the same 30 runs:

.. list-table::
   :header-rows: 1

   * - Process
     - bcs, −40 °C
     - bcs, 27 °C
     - bcs, 85 °C
     - wcs, −40 °C
     - wcs, 27 °C
     - wcs, 85 °C
   * - tt
     - 128.8
     - 130.5
     - 130.2
     - 104.7
     - 105.8
     - 105.4
   * - ss
     - 135.6
     - 136.9
     - 136.6
     - 110.3
     - 111.2
     - 110.6
   * - ff
     - 122.0
     - 123.8
     - 123.6
     - 99.1
     - 100.4
     - 100.1
   * - sf
     - 138.7
     - 138.5
     - 137.3
     - 113.2
     - 112.7
     - 111.3
   * - fs
     - 123.8
     - 125.5
     - 125.4
     - 100.6
     - 101.8
     - 101.5

The worst is sf with the passives at bcs at −40 °C, 138.7 µW, 1.19 times tt. The filters draw nothing, and their replicas take fingers of the feeds they sit on, bar one PTAT finger for ``vcasc`` (44 nA at tt).

Noise
-----

The noise bench (benches/noise.sp) measures the ENC of the whole channel on the schematic. It first takes the trim code as the charge bench does, with the same search, so that noise and gain come from one code. A test holds the search blocks of the charge, noise and slope benches equal line for line. At that code it runs ``.noise`` at ``shout`` from 1 Hz to 100 MHz at 20 points a decade, then a 1 fC hit, and divides the rms output noise by the peak that the hit gives per electron. The bench also prints gm of M1 from the operating point and the detector diode's current (``ileak_pa``), which a goal holds at 100 pA ±5% (review R3). It read 100.55 to 100.57 pA at the three corners.

ngspice writes the integrated noise of every source to noise_totals.txt, and the bench's post script (gotsa/noise_groups.py) sums them into groups. It takes each device's elementary sources and leaves out ngspice's sum per device, because for a PSP or rppd device that sum need not equal the root sum of its parts (for one R3 segment it read 2.6 times as much), while the parts add up to the output's total. The script fails unless the groups add up to ngspice's total within 0.1%.

.. list-table::
   :header-rows: 1

   * - Group
     - Sources
     - Model's term
   * - m1
     - M1
     - thermal and flicker
   * - mirror
     - M2, M3 and M5
     - mirror
   * - mf
     - Mf
     - rf
   * - detector
     - the bench diode
     - shot
   * - shaper_resistors
     - R2, R3 and their trim switches
     - shaper
   * - shaper_amplifier
     - the shaper's transistors and its feed (MPS, MQS in csa_bias)
     - amplifier
   * - gate
     - the line to Mf's gate: both followers, their control loop, MPR in csa_bias, and Mr
     - gate
   * - bias
     - the rest of csa_bias
     - bias_vbn, bias_vbc, bias_vbp, bias_vcasc and bias_vbs
   * - rest
     - every other device of the amplifier (M4, M6 to M8, Rm) and the MIMs' series resistance
     - none

ENC of each group in electrons, bench against model, from the ``signoff run`` recorded below and build/predicted.json of the same sizes. The model does not predict ss_bcs, because the tables hold ss at 85 °C only.

.. list-table::
   :header-rows: 1

   * - Group
     - tt, bench
     - tt, model
     - ss_hot, bench
     - ss_hot, model
     - ff_cold, bench
     - ff_cold, model
     - ss_bcs, bench
   * - trim code
     - 1
     -
     - 0
     -
     - 3
     -
     - 3
   * - m1
     - 68.3
     - 72.7
     - 80.3
     - 85.1
     - 54.2
     - 59.4
     - 66.2
   * - mirror
     - 94.8
     - 91.8
     - 115.6
     - 111.8
     - 70.5
     - 70.2
     - 86.0
   * - mf
     - 121.6
     - 133.7
     - 134.5
     - 140.7
     - 110.1
     - 121.8
     - 128.5
   * - detector
     - 29.9
     - 32.5
     - 31.6
     - 32.8
     - 29.7
     - 32.3
     - 29.8
   * - shaper_resistors
     - 130.5
     - 143.7
     - 150.3
     - 163.6
     - 108.4
     - 121.2
     - 124.4
   * - shaper_amplifier
     - 58.5
     - 58.2
     - 74.8
     - 72.2
     - 43.6
     - 44.2
     - 54.4
   * - gate
     - 50.5
     - 48.0
     - 51.5
     - 50.6
     - 48.5
     - 45.8
     - 44.4
   * - bias
     - 18.4
     - 18.6
     - 22.0
     - 21.0
     - 15.3
     - 15.8
     - 19.0
   * - rest
     - 10.3
     -
     - 13.4
     -
     - 7.5
     -
     - 8.9
   * - total
     - 229.7
     - 243.6
     - 265.3
     - 274.9
     - 192.9
     - 208.1
     - 223.6

The channel meets the 300 e- row at every corner with 11.6% to spare at the worst, ss_hot, and in all 30 samples (224 to 237 e-). Before the filters it read 312, 370 and 251 e- at tt, ss_hot and ff_cold, when csa_bias alone gave 213 e- at tt (review V1). The bias group is now 15 to 22 e-, and the gate group, the line to Mf's gate that stays unfiltered because it must follow ``in`` during a hit, 44 to 52 e-. The model's total lies 3.5 to 7.3% above the bench, and each group it carries within 11%.

The model takes each line's noise density from a ``.noise`` of csa_bias alone (gotsa/bias_noise.py) and carries it through that line's transconductance into the channel, one term per line. At tt the terms are ``vbn`` 14.7, ``vbs`` (the shaper's feed, through ``nb`` and MRS onto MSN's gate) 10.9, ``vbc`` 3.6, ``vbp`` 0.3 and ``vcasc`` below 0.1 e-. The ``vbn`` term, computed from the density of the vbn filter's own sources alone, lies within 5% of those sources' share of the noise bench (tests/test_enc_bench.py). The gate term is mostly capacitive: the gate line reaches ``in`` through the whole gate of the follower MFP and Mf's Cgs, about 71 fF, while Mf's gm at the leakage adds only about 2 e-. The shaper amplifier's term now takes the gm of MSP alone below its gate's corner, the flicker noise of MSB and of the feed onto MSN's gate through MRS, and the gm values at the feed csa_bias gives. It leaves out the induced gate noise of MSP and MSN (about 14 e- at tt in the bench).

Leaving the bias and gate terms out moves the model's total from 243.6 to about 237 e- at tt, closer to the bench's 229.7 e-, because these two groups carry only 5% of the noise power. The total's 10% bound therefore can't show them missing. ``gotsa agree`` holds each against its own group instead, so that a model without them fails there (tests/test_enc_bench.py, tests/test_agree.py).

``gotsa crossing noise CASE`` at the crossings of ``gotsa crossing`` prints the groups as well:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trim code
     - ENC (e-)
     - gate (e-)
     - bias (e-)
   * - ss_cold_wcs (ss, 3.0 V, −40 °C, rppd wcs)
     - 1
     - 190.7
     - 34.7
     - 13.9
   * - ff_cold_wcs (ff, 3.6 V, −40 °C, passives wcs)
     - 0
     - 200.8
     - 48.4
     - 14.2
   * - ss_hot_bcs (ss, 3.0 V, 85 °C, passives bcs)
     - 3
     - 253.3
     - 52.4
     - 22.7
   * - ss_low_bcs (ss, 3.0 V, 85 °C, MIM bcs)
     - 2
     - 253.7
     - 52.8
     - 22.6
   * - ff_hot_bcs (ff, 3.6 V, 85 °C, rppd bcs)
     - 2
     - 267.8
     - 67.6
     - 23.5

We held the bench's own arithmetic against a hand figure (tests/test_noise_bench.py). On the ideal stand-in of tests/cases/trim, with only Rf noisy, the bench gives 78.33 e- for Rf = 100 MΩ and Cf = 200 fF at τ = 1.06 µs, where 4kT/Rf·τ times the parallel index of τf = 20 µs (0.896, against e²/8 = 0.924 for an infinite τf) gives 78.33 e-. Rf = 1 GΩ gives 25.23 e- against 25.11 e-, and the peak per electron equals 1.8·q/Cf times the CR-RC's peak within 0.02%. ngspice leaves the stand-in's ideal switches open in ``.noise`` whatever their control voltage, so the test closes the trim segments with noiseless behavioural conductances. Without that the stand-in's noise sees τ = 1.18 µs while its transient sees 1.06 µs, and the bench reads 5% high.

The gm probe of M1 names the device as the schematic does. Once csa is drawn, the extracted netlist renumbers its devices, so the bench must then take gm1 from a run on the schematic.

Slope
~~~~~

The slope bench (benches/slope.sp) runs the noise bench's search and ENC at Cdet 0.2 pF and 2 pF, each at its own trim code, and prints ``slope_e_pf`` as the difference over 1.8 pF. On the stand-in with a 2 kΩ resistor at the amplifier's input it gives the model's ENC at both Cdet within 0.03%. From the ``signoff run`` recorded below:

.. list-table::
   :header-rows: 1

   * - Corner (trim code)
     - ENC at 0.2 pF (e-)
     - ENC at 2 pF (e-)
     - Slope (e-/pF)
   * - tt (1)
     - 203.6
     - 280.9
     - 42.9
   * - ss_hot (0)
     - 232.5
     - 328.0
     - 53.1
   * - ff_cold (3)
     - 174.9
     - 229.5
     - 30.3
   * - ss_bcs (3)
     - 200.3
     - 270.7
     - 39.1

The slope is a stretch row (60 e-/pF), and the filters bring the channel within it at every corner. Before them it read 95 to 163 e-/pF, because the bias lines' noise reached the signal path as series noise of the amplifier, which grows with the capacitance at ``in``.

Planted fault rf_length_cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault draws Mf alone 0.5 µm long instead of 10 µm, while Mr keeps 10 µm, and regenerates the netlists and layouts (the layout now draws Mr at its own length). At the noise bench's operating point this cut Rf from 33.1 to 3.13 MΩ at tt on the first schematic, tenfold, 4.8 times at ss_hot and 34 times at ff_cold, and ``signoff sim`` gave 490, 473 and 568 e-. With the channel now within the ENC row, the ``signoff run`` recorded below reports the fault caught.

Model against bench
~~~~~~~~~~~~~~~~~~~

``gotsa agree``, which ``make check`` runs after the sign-off, holds the sizer's predictions in build/predicted.json against the figures of the last ``signoff run``: gm1, ENC and the phase margin at 0.2 pF and 2 pF at the three corners and in the 30 samples at tt, each sample against the nominal prediction, and the noise groups at the three corners. ENC must lie within 10% of the model, each noise group that the model carries within 15%, and gm1 and the margins within 30%, either way. A ratio outside its bound fails unless a ``gotsa:agree`` row of signoff/pending lists it, and a row that lists no miss fails too. The group ``rest`` has no term and is neither read nor judged; ``bias`` is held against the root sum of the five bias terms. The spread of measured over predicted in the ``signoff run`` recorded below:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corners
     - 30 samples
   * - gm1
     - 0.997 to 1.001
     - 0.972 to 1.027
   * - ENC
     - 0.927 to 0.965
     - 0.918 to 0.974
   * - phase margin at 0.2 pF
     - 0.934 to 0.962
     - 0.942 to 0.957
   * - phase margin at 2 pF
     - 1.009 to 1.010
     - 1.003 to 1.016
   * - noise groups with a model term
     - 0.895 to 1.058
     -

Every figure lies within its bound, and no ``gotsa:agree`` row is listed. gm1 and the margin at 2 pF lie within 3%. The margin at 0.2 pF reads 4 to 7% below the model (listed as gotsa:known:loop_model_bias_nets). ss_bcs, the corner of csa.toml outside the specification's three, is passed over, since the model does not predict it.

Sign-off run
------------

The tables of this document that name "the ``signoff run`` recorded below" come from one ``signoff run signoff/csa.toml`` on the committed sizes, with the netlists of cells/ on the schematic, because csa has no layout yet, at the specification's three corners and at ss_bcs. It ended SIGNOFF OPEN, with every failing row on the pending list. Its rows, as signoff's spec/table.md gives them:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst at
   * - enc (e-)
     - at most 300
     - 192.9
     - 265.3
     - ss_hot
   * - enc_mismatch, 30 samples (e-)
     - at most 300
     - 223.5
     - 237.2
     - tt, sample 2
   * - enc_stretch (e-)
     - at most 150
     - 192.9
     - 265.3
     - ss_hot, missed at every corner
   * - noise_slope, stretch (e-/pF)
     - at most 60
     - 30.3
     - 53.1
     - ss_hot
   * - diode_current, the goal's figure (pA)
     - 95 to 105
     - 100.54
     - 100.63
     - ss_bcs
   * - gain (mV/fC)
     - 4 to 6
     - 4.80
     - 5.83
     - ss_bcs
   * - gain_mismatch, 30 samples (mV/fC)
     - 4 to 6
     - 5.25
     - 5.27
     - tt, sample 28
   * - gain_sigma, stretch
     - at most 0.05
     - 0.0012
     - 0.0012
     - tt
   * - peaking_time (µs)
     - 0.85 to 1.15
     - 0.878
     - 1.103
     - ff_cold
   * - power at 3.3 V (µW)
     - at most 150
     - 110.6
     - 136.9
     - ss_bcs
   * - phase_margin (°)
     - at least 55
     - 65.7
     - 81.2
     - ff_cold, 0.2 pF
   * - phase_margin_mismatch, 30 samples (°)
     - at least 55
     - 70.4
     - 81.6
     - tt, 0.2 pF, sample 4
   * - startup (ms)
     - at most 2
     - 0.54
     - 0.62
     - ff_cold
   * - startup_mismatch, 30 samples at ff_cold (ms)
     - at most 2
     - 0.43
     - 0.82
     - sample 18
   * - shaper_swing, the goal's figure (V)
     - at least 0.3
     - 0.69
     - 1.00
     - ss_bcs

The rise of ``out`` at 200 fC was 171, 177, 163 and 148 ns at tt, ss_hot, ff_cold and ss_bcs. ``gotsa bench-times`` gave the charge bench 1467 s of ngspice over its 34 runs, the noise bench 1373 s over 34, the slope bench 264 s over 4, the loop bench 301 s over 68, the startup bench 578 s over 34 and the supply bench 14 s over 4, on 8 cores shared with the test suite, which ran at the same time. The fault copies are not in these figures. In ``.ci/run`` on a fresh clone on 2 cores, the same sign-off took 1999 s and the whole run 3034 s, of the 60 minutes that CI allows. signoff reports all three planted faults caught. The startup rows come from the bench's 10 µs ramp; "Shaper" gives slower ramps.

Extraction of the MIM units
---------------------------

The kit's ngspice models of cap_cmim carry the area term and a perimeter term of 40 aF/µm, which is the edge of the MIM dielectric. The note on the cap_cmim subcircuit in the kit's capacitor models says that the parasitics of the top and bottom plates are left to extraction. signoff extracts with Magic, which adds the coupling from each unit's TopMetal1 edge down to its own, wider Metal5 plate. We take that as real capacitance. For a lone unit it gave 0.18 fF at 3 µm, 0.284 fF at 4.03 µm and 0.30 fF at 6 µm, all from ``signoff extract`` of single units in a scratch project. It doesn't grow in step with the side, because the kit's PCell insets TopMetal1 from the MIM edge by an amount that depends on the side.

The sizes therefore carry two figures from extraction, 0.284 fF for each unit's edge and 6.6 fF for the rest of the wiring between ``fb`` and ``in`` in the array of two rows of four. The unit side is chosen so that the units by the kit's model, their edges and the wiring add up to Cf, which gives 3.94 µm. The wiring figure is the 8.9 fF found with 4.03 µm units, less their edges.

.. list-table::
   :header-rows: 1

   * - Between ``fb`` and ``in``
     - Sizes (fF)
     - Extracted (fF)
   * - Eight units by the kit's model
     - 191.3
     - 191.3
   * - Unit edges and wiring
     - 8.9
     - 8.9
   * - Cf
     - 200.2
     - 200.3

The extracted column comes from ``signoff extract`` of the committed layout, as run by tests/test_extracted.py in a project of its own, which holds the total within 2% of the 200 fF the sizes ask for. A change of the array that moves its wiring by more than about 4 fF therefore fails the tests. The schematic carries the units alone, so a simulation of the schematic sees Cf 4.5% low and the gain 4.7% high against the extracted channel.

We could not read the MIM figures of the kit's process specification, because this machine has no tool that extracts text from its PDF.

gm/ID tables
------------

The sizer and the ENC model take every device figure from tables that we sweep ourselves with ngspice and the kit's models (cornerMOShv.lib, PSP 103). ``gotsa tables`` (``make tables``) writes one table per device, corner of the specification and finger width into tests/cases/gmid, named after all three, such as ``sg13_hv_nmos_tt_w10.csv.xz``. Each ngspice run sweeps one L at one corner and finger width in its own folder under build/tables on one thread, and the runs are spread over one worker per core. The whole sweep, 96 runs and 12 tables, took 62 s in a run of ``make tables`` on an 8-core machine, most of it in compressing the tables.

Every device of the channel is drawn from fingers of one of the tables' two widths, 2 µm and 10 µm. A finger's width changes its threshold, so at L = 1 µm near threshold a 2 µm finger carries about a quarter more current per µm than a 10 µm one, and the lookup never mixes the two. Each run holds the device twice on the same nodes, as one finger and as two fingers of the same width. Currents, gm, gds, VT, Vdsat and noise come from the one-finger device. Each gate capacitance is split into a part per finger, the difference of the two, and a part once per device. The kit's model adds the second part for the fringe (about 0.12 fF per µm of finger width on each of the gate-source and gate-drain sides) and for the gate-bulk overlap, whatever the number of fingers. A 10 µm finger at L = 1 µm carries 2.7 fF of it, so multiplying the one-finger Cgg by 30 reads a 30-finger device about 11% high. The PMOS model adds no such part, and its device part reads zero within 0.11 aF.

.. list-table::
   :header-rows: 1

   * - Axis
     - sg13_hv_nmos
     - sg13_hv_pmos
   * - Finger width (µm)
     - 2 and 10
     - the same
   * - L (µm)
     - 0.45, 0.6, 1, 1.5, 2, 3, 5, 10
     - 0.4, 0.6, 1, 1.5, 2, 3, 5, 10
   * - VDS (V)
     - 0.05 to 0.3 in steps of 0.05, 0.4 to 0.7 in steps of 0.1, then 0.85, 1, 1.2, 1.45, 1.7, 2, 2.4, 2.8, 3.2, 3.6
     - the same
   * - VSB (V)
     - 0, 0.4, 0.9, 1.6, 2.4
     - the same
   * - VGS (V)
     - from 0 in steps of 25 mV, up to the limits below
     - the same

The PMOS is swept with negated terminal voltages, and its table holds magnitudes, so both tables read alike. VSB reaches 2.4 V, beyond the largest source-bulk voltage that the plan's channel asks for (about 2 V, in a PMOS follower or cascode with its bulk at vdd at ff_cold). VDS is dense from 0.05 to 1 V, where gds/ID falls fastest as a device leaves the triode region.

No terminal swings past the largest supply of the specification, 3.6 V, so the tables hold only the curves on which VDS + VSB and VGS + VSB can stay below it. Above VDS = 0.2 V the lookup stops at VGS = 2.0 V, and only the switches, which sit at low VDS, are swept up to the supply. Up to VSB = 1.6 V gm/ID falls to 3 /V below 1.95 V in every table, so this top leaves the whole span from weak to strong inversion. Every curve also reaches two grid points past these limits for the cubic interpolation, and above VDS = 0.2 V a curve reaches a further 0.5 V per volt of its VSB, more than the threshold rises (at most 0.45 V/V in the tables, between VSB = 0 and 0.4 V). That way a lookup can line up every curve around it at one VGS − VT (see "Lookup"). The lookup refuses a bias outside the limits.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Meaning
   * - ``id_per_um``
     - A/µm
     - drain terminal current over W
   * - ``gm_id``, ``gds_id``
     - 1/V
     - gm/ID and gds/ID
   * - ``cgg_per_um``
     - F/µm
     - total gate capacitance of one finger less the device part, over the finger width, with the gate-source, gate-drain and gate-bulk overlaps
   * - ``cgs_per_um``, ``cgd_per_um``
     - F/µm
     - gate-source and gate-drain capacitance of one finger less the device part, over the finger width, with their overlaps
   * - ``cgg_device``, ``cgs_device``, ``cgd_device``
     - F
     - the part of each gate capacitance that comes once per device
   * - ``vth``, ``vdsat``
     - V
     - the model's threshold and saturation voltage, to 0.1 mV
   * - ``sid_per_um``
     - A²/Hz/µm
     - channel thermal noise density over W
   * - ``sfl_per_um``
     - A²/Hz/µm
     - flicker noise density at 1 Hz over W

A device of n fingers of width w has ID = n·w·``id_per_um`` and Cgg = n·w·``cgg_per_um`` + ``cgg_device``, and likewise for Cgs and Cgd. The PSP operating point gives intrinsic capacitances, so the overlaps are added to them. fT is not stored. The lookup works it out from gm/ID, ID/W and Cgg, per µm and for the whole device. Near VGS = 0 at high VDS the PMOS current is set by gate-induced drain leakage and falls as VGS rises, so gm/ID is negative there. No circuit of ours biases a device there.

The tables are CSV files compressed with xz, which pandas reads, 24.7 MB in all. The first line of every table says that ``gotsa tables`` made it, from which kit, and the SHA-256 of the kit's MOS model files, which stands in for a version number that the kit doesn't carry. The voltages and gds/ID, Cgs, Cgd and both noise densities are written to four digits or 0.1 mV, the rest to five. ``make check`` sweeps one L and one finger width of each device again at each corner (1 µm with 10 µm fingers at tt, 5 µm with 2 µm fingers at ss_hot, 0.6 µm with 10 µm fingers at ff_cold) and fails unless every value equals the committed one within 0.1%. For Cgs and Cgd, which pass through zero, the difference may also reach 0.1% of the curve's largest Cgg, and for the device parts 0.1% of the device part of Cgg. That check took 9 s on 2 cores.

gotsa/table_format.py holds the format in one place: the grid, the region, the columns, the header, writing and reading. The sweep (gotsa/gmid.py) and the lookup (gotsa/tables.py) both import it, and neither imports the other.

Lookup
~~~~~~

``gotsa tables lookup`` reads a table and prints every column at one bias, given VGS, gm/ID (``--gm-id``) or ID/W (``--id-per-um``), and then the figures of a whole device of ``--fingers`` fingers of ``--finger-width`` (10 µm unless given):

.. code-block:: text

   gotsa tables lookup --device sg13_hv_nmos --corner tt --l 1u --vds 1.6 --vsb 0 --id-per-um 8e-8 --fingers 20

That is the plan's M1 (16 µA in 20 fingers of 10 µm), and it gives gm/ID = 23.8 /V at VGS = 0.587 V and Cgg = 425 fF. The same code is ``gotsa.tables.lookup`` and ``gotsa.tables.device`` for the sizer.

Between grid points the lookup takes the curves around the bias: two lengths, linear in log L, and up to four VDS and four VSB, by a cubic through two grid points on each side (fewer at the ends), in log VDS and in VSB itself. Along each curve it reads every column by a cubic through the four nearest VGS points. ID/W, gds/ID, Cgg and both noise densities are mixed on a log scale, the other columns linearly. How the curves are lined up depends on what is given:

* Given gm/ID, each curve is read where it has that gm/ID, on the stretch above its peak where gm/ID falls with VGS. Curves of different L, VDS and VSB then sit at the same level of inversion. This is how the sizer looks devices up.
* Given VGS or ID/W, the curves are lined up at one overdrive VGS − VT, with VT from the ``vth`` column, and the overdrive is solved for so that the mixed VGS, or the mixed current, is the one given. Read at one VGS instead, curves of higher VSB or other L sit nearer their threshold or further from it, and in a scratch run on the curves off the grid below the lookup missed ID/W by up to 29% from L = 1 µm up.
* Where lining up would take a curve past the end of its VGS span (near VGS = 0, or at the top of a switch's range), each curve is read at the given VGS, or solved for the given current on its own.

A bias outside the grid or its limits, a gm/ID above a curve's peak, a current that a curve does not reach, a result whose VGS lies past the top, and a table that is not whole are errors.

Accuracy
~~~~~~~~

The tests simulate eight table points again, one for each device and corner with 10 µm fingers and two with 2 µm fingers, with a deck of their own (tests/cases/device_op.sp): ID and the voltages from an .op, gm and gds from 1 mV steps either side, the capacitances from the gate current at 1 MHz with one terminal driven at a time, and the noise from ``.noise``. Every column agrees within 1%, the capacitances taken as one finger's part plus the device part. The channel noise does not at one point, where ``.noise`` gives 1.8% more than ``sid`` (the PMOS at ff_cold, L = 0.4 µm, 0.84 µA/µm). The extra noise is that of a resistance of 75 to 155 Ω in series with the gate of the 10 µm finger, which stands for the model's gate and bulk networks. The table column stays the channel noise alone, so signoff/pending lists this point as a known miss of our test, and the ENC model carries the resistance as a series term of its own (see "ENC model"). A run of the same decks found a flicker slope of 1.0 for the NMOS and 1.15 for the PMOS between 1 and 10 Hz.

Between grid points the tests sweep curves off the grid at every device, corner and finger width and look each point up (tests/test_table_accuracy.py). The lengths are 0.5, 0.8, 1.2, 2.5, 4 and 7 µm, none on the grid, at ten pairs of VDS and VSB, every VDS between grid points and VSB either between them or at 0. The grid itself was chosen on a denser scratch sweep, but we looked at these same curves while choosing how to interpolate in L (linear or cubic in log L, or linear in 1/L) and while mending the lookup near the ends of its VGS span, so they are not an independent check of those choices. The points run from weak to strong inversion (gm/ID from 0.85 of its peak down to 3 /V, ID/W from 1 nA/µm to 10 µA/µm) below the top of the VGS span, every second VGS step. gds/ID is compared only in saturation, where VDS ≥ Vdsat + 0.1 V. These are the bounds the tests hold and the worst errors that a run of the tests' own comparison found:

.. list-table::
   :header-rows: 1

   * - Given
     - Figure
     - Bound, L ≥ 1 µm
     - Worst, L ≥ 1 µm
     - Bound, L < 1 µm
     - Worst, L < 1 µm
   * - gm/ID
     - ID/W
     - 4%
     - 2.0%
     - 6%
     - 6.2%
   * - gm/ID
     - channel noise
     - 4%
     - 2.0%
     - 6%
     - 6.2%
   * - gm/ID
     - Cgg
     - 1%
     - 0.35%
     - 1%
     - 0.77%
   * - gm/ID
     - Vdsat
     - 1%
     - 0.44%
     - 1%
     - 1.6%
   * - gm/ID
     - gds/ID in saturation
     - 10%
     - 8.1%
     - 10%
     - 8.4%
   * - ID/W
     - VGS
     - 5 mV
     - 3.4 mV
     - 15 mV
     - 13.7 mV
   * - ID/W
     - gm/ID
     - 4%
     - 0.9%
     - 6%
     - 2.2%
   * - ID/W
     - Cgg, Vdsat
     - 1%
     - 0.75%
     - 1%
     - 2.2%
   * - ID/W
     - gds/ID in saturation
     - 10%
     - 7.9%
     - 10%
     - 9.1%
   * - VGS
     - ID/W, as the gate voltage that would account for it
     - 5 mV
     - 3.4 mV
     - 15 mV
     - 13.4 mV

From 1 µm up every case holds. Below 1 µm five of the 36 cases of device, corner, finger width and way of lookup miss, all at L = 0.8 µm between the grid's 0.6 and 1 µm, where the threshold moves fast with L: the NMOS at ff_cold with 2 µm fingers by gm/ID (ID/W and noise 6.2% at VSB = 2 V, Vdsat 1.6%) and by ID/W (Cgg 1.4% and Vdsat 2.2%), and by ID/W at tt and ss_hot (Vdsat 1.0 to 1.4% at VDS = 0.22 V). They stay in as known misses, and signoff/pending lists them as gotsa:known:table_short_length.

A whole device is held against an .op of it in tests/test_fingers.py, at L = 1 µm, VDS = 1.3 V and VGS = 0.6125 V, between grid points. Cgg, Cgs and Cgd of 6 and of 30 fingers of 10 µm agree within 0.02% at tt and ss_hot, where Cgg from one finger times the count reads 9 to 11% high. ID of five 2 µm fingers agrees within 0.02% for both devices, where the 10 µm table misses by 3 to 17%.

The lookup at M1's bias gives a gm/ID 0.02% below a direct simulation of the whole 20-finger device (tests/cases/m1_point.sp). In saturation the peak of gm/ID lies at 0.70 to 0.86 of 1/UT for the NMOS and 0.62 to 0.80 for the PMOS over every table, rising with VSB, and always below the weak-inversion bound of 1/UT (38.7 /V at 27 °C).

ENC model
---------

``gotsa enc`` (gotsa/enc.py) predicts the equivalent noise charge of the channel behind a first-order CR-RC of time constant τ, from the gm/ID tables. Every source is either a voltage density in series with the gate of M1, which reaches ``out`` multiplied by Ctot/Cf, or a current density into ``in``, which is integrated on Cf. Ctot is Cdet + Cf + Cgg of M1, plus any wiring at ``in`` that we give it. Cgd of M1 counts once here and not with the Miller gain, because in the noise band the loop holds the drain of M1 still. The ENC of a source is the rms noise at the shaper output, integrated from 1 Hz to 100 MHz as the noise bench does, divided by the peak that one electron gives there.

The signal is recomputed from Cf, so the conversion gain is 1/Cf (5 mV/fC for 200 fF, printed as ``gain_mv_fc``). The paper's stated Cf of 2 pF and gain of 9.92 mV/fC disagree by a factor of 20, so the model uses neither.

The feedback network is Rf in parallel with Cf, so the step at ``out`` decays with τf = Rf·Cf. The model carries τf in the signal and in every noise transfer. With τf far above τ the indices come out as e²/8 = 0.924 for white series and parallel noise and e²/2 = 3.69 for flicker noise of slope 1, the values in Table 2 of the low-noise stable CSA paper. As τf falls the parallel index falls with it, to 0.87 at τf = 10·τ and 0.59 at τf = τ, and the peak falls too, so the series and shaper terms grow.

.. list-table::
   :header-rows: 1

   * - Printed as
     - Source
     - Density
   * - ``enc_thermal_e``
     - channel noise of M1, and its gate and bulk networks
     - sid/gm² + 4kT·70 Ω at the gate
   * - ``enc_flicker_e``
     - flicker noise of M1
     - sfl/gm² at 1 Hz, falling as 1/f
   * - ``enc_mirror_e``
     - channel and flicker noise of M2, M3 and M5
     - (S2 + (S3 + S5)/g²)/gm1² at the gate, with g = gm3/(gm2 + gds2 + gds1)
   * - ``enc_shot_e``
     - detector leakage
     - 2q·Ileak into ``in``
   * - ``enc_rf_e``
     - Mf
     - 4kT/Rf + 2q·Ileak into ``in``
   * - ``enc_shaper_e``
     - R2 and R3 of the shaper
     - 4kT·R2 through both poles and 4kT·R3 through the RC, at ``shout``
   * - ``enc_amplifier_e``
     - the shaper's amplifier, its gate's DC path and its stack (see "Noise of the shaper")
     - at the amplifier's input, through the CR and the RC
   * - ``enc_bias_vbn_e``
     - csa_bias on vbn
     - S·(gm5/(g·gm1))² at the gate, as M5's own noise
   * - ``enc_bias_vcasc_e``
     - csa_bias on vcasc
     - S·(gm4·gds3/(gm4 + gds3)/(g·gm1))² at the gate
   * - ``enc_bias_vbc_e``
     - csa_bias on vbc
     - S·((gds1/gm1 + Cgd1/Ctot)/n8)² at the gate
   * - ``enc_bias_vbp_e``
     - csa_bias on vbp
     - S·(gm6·abs(gds5 + jωCm)/(gm7·g·gm1))² at the gate
   * - ``enc_bias_vbs_e``
     - csa_bias's feed of the shaper's stack, less the feed's own devices
     - through the foot of the stack to MSN's gate, as the amplifier's term
   * - ``enc_gate_e``
     - csa_bias on the line to Mf's gate, against ``in``
     - S·(gm_f² + (ω·Cin)²) into ``in``
   * - ``enc_total_e``
     - all of them
     - the root of the sum of squares

M1 is drawn from 10 µm fingers. gm, gds, Cgg and both noise densities come from the 10 µm tables at its own bias, and its Cgg is the per-finger part times its width plus the part that the kit's model adds once per device. Its VDS is vdd − VSG2, where VSG2 is the diode voltage of M2 at its current density, found by looking M2 up again at the VDS it gives until the two agree. The tables' sid leaves out the noise of the PSP gate and bulk resistances, so the model adds a resistance of 70 Ω in series with the gate. The tests measure it with ``.noise`` at 2 MHz and find 74 Ω for the plan's M1 (200/1 µm in 20 fingers) and 62 Ω for 180/0.45 µm in 18 fingers, about 4% of M1's white noise. With 30 fingers the resistance is lower, which leaves the model 1 to 2% high there (see "Accuracy of the model"). The flicker slope of each device is the model's EF, read from the kit (1.0 for sg13_hv_nmos, 1.152 for sg13_hv_pmos).

M2 is the diode load of M1, so its noise current adds to M1's directly. M3 copies the current at M1's drain into ``v2``, and M5 adds its own noise at ``v2``, so both are referred back to M1's drain through the mirror's gain. That gain is g = gm3/(gm2 + gds2 + gds1), because the output conductance of M1 loads the diode as well. For a short M1 gds1 is a fair share of gm2 (22% for the optimiser's M1 below), so g falls from about k = 0.2 to 0.16 and the share of M3 and M5 grows by half. A first form of the model left gds1 out, and it read 6 to 9% below ``.noise`` of the same input stage. M3 sits at a lower VDS than M2, so its current and gm come from its own point in the tables at M2's VSG. M2, M3 and M5 come from the sizer (see "Amplifier"), drawn from 2 µm fingers. With the cascode M8 over M1, M1's drain sits at its own VGS, the output conductance of M1 no longer loads the diode, and Cgd1 sees the gain gm1/gm8 (about 1.5) rather than that of the diode. M5's master in csa_bias sits behind the vbn filter, so its noise and that of the copies that feed it belong to the term bias_vbn below, not to the mirror.

Mf runs in weak inversion and carries the leakage, so its channel noise is 2q·(IF + IR). With Rf = UT/IR, the small-signal resistance at that point, this is 4kT/Rf plus the shot noise of the leakage once more. The shaper term takes the amplifier as ideal, with R2 = τ/C2 and R3 = τ/(C3 + the load at ``shout``), which leaves kT/C3 + kT/(2·C2) at ``shout`` when τf is far above τ. Its own amplifier and bias network are the seventh term, which comes with the shaper.

These sources are left out, each for the reason given:

* M4, because M3's output resistance degenerates a cascode's noise.
* M6 and M7, because they sit behind the gain of the first two stages.

The lines of csa_bias into the signal path carry the terms ``bias_*`` and ``gate`` when their noise is given, as ``gotsa size`` and ``gotsa enc --sized`` give it; without it they are zero. gotsa/bias_noise.py runs one ``.noise`` per line of the cell on its slaves (bias.bench) at a corner, from 1 Hz to 100 MHz at 20 points a decade, and keeps the density of the cell's own sources and Mr, named and grouped as the noise bench names them. The feed of the shaper is read at the foot of the stand-in stack and turned into a current by its diode's conductance. The model integrates each tabulated density on a grid of 400 points a decade, straight in log-log between the table's points. Each line's density S is referred as the table above gives, with g the mirror's gain:

* vbn moves M5's current by gm5, which the mirror refers back as M5's own noise. A test holds the term from the vbn filter's stack alone against that stack's share of the noise bench at tt, within 5%.
* vcasc reaches ``v2`` through the cascode M4, whose bulk sits on its source, as gm4·gds3/(gm4 + gds3), about gds3.
* vbc: M8 follows its gate onto M1's drain by 1/n8, n8 from the tables in weak inversion at M8's length. The drain moves M1's current by gds1 and puts a charge Cgd1 on ``in``, and the two add; gds1 alone would read the bench's share of the vbc filter's stack about twice too low.
* vbp: M6's current at ``out`` meets the forward transconductance gm1·g·gm7/(gds5 + jωCm); it gives 0.3 e-.
* The gate line drives ``in`` through Mf's gm at the leakage, Ileak/(n·UT), and through Cin, the whole gate of the follower MFP, whose source and well are the gate line, and Mf's Cgs, 71 fF at tt from the cell's .op. The gm gives 2 e- at tt, the capacitance 45 e-.

For the default channel with Rf = 35 MΩ the model gives the terms below. Each column is one run of ``gotsa enc --rf 35meg --corner CORNER``, which lets the optimiser pick M1 (170/0.55 µm in 17 fingers at 16 µA).

.. list-table::
   :header-rows: 1

   * - Term (e-)
     - tt
     - ss_hot
     - ff_cold
   * - thermal
     - 48.8
     - 58.7
     - 38.4
   * - flicker
     - 35.4
     - 41.0
     - 29.2
   * - mirror
     - 77.3
     - 95.4
     - 58.3
   * - shot
     - 32.6
     - 32.6
     - 32.6
   * - rf
     - 129.6
     - 140.8
     - 115.3
   * - shaper
     - 133.2
     - 145.5
     - 117.4
   * - total
     - 212.7
     - 237.3
     - 184.0

The mirror term is larger than M1's own, against the plan's estimate of 22% on the thermal term. At tt M2 gives 16 e-, M3 43 e- and M5 62 e-, because M3 and M5 carry a fifth of M1's current and are referred back through 1/g². Together with M1 the first stage gives 91 e- at tt and 112 e- at ss_hot, over the budget of 70 and 85 e-. The sizer must take this on (a larger k, M5 further into strong inversion, degeneration, or a longer or cascoded M1 that loads the diode less). The shot term is 32.6 e- rather than 34 e-, because τf = 7 µs.

Optimiser
~~~~~~~~~

Without ``--w``, ``--l`` and ``--id`` the command picks M1 itself. The optimiser takes the least total ENC at the worst of tt, ss_hot and ff_cold, over W from 10 µm to 2000 µm in fingers of 10 µm, L over the tables' span (0.45 µm to 10 µm) and ID from 1 µA up to the current budget (``--current``, 16 µA by default). It starts from the best point of a coarse grid and refines it with scipy's Nelder-Mead, then rounds to whole fingers, a 50 nm step in L and 0.1 µA in ID. For the default channel it takes 170/0.55 µm at 16 µA, with gm/ID of 26 /V at tt (weak inversion) and Cgg of 0.21 pF, and ss_hot is the worst corner. The plan's M1 of 200/1 µm gives 218 e- at tt and 244 e- at ss_hot against 213 e- and 237 e-. The least length of 0.45 µm would give M1 a little more gm/ID, but its gds loads M2 and raises the mirror term by more.

gotsa/squarelaw.py derives the square-law optima with sympy. The thermal term is least at W = (Cdet + Cf)/(3·Cox·L) and the flicker term at W = (Cdet + Cf)/(Cox·L), three times as wide, as the paper states. This holds for equation (11) with (Cox·W·L)^(1/2) in its denominator, that is with the series noise going as Ctot²/gm. As printed, equation (11) has the power 3/2, which follows from equation (9) dividing by gm·Cg. That form does not have the units of charge squared, and its optimum is 3·(Cdet + Cf)/(Cox·L), nine times the stated width.

With Cox = 4.39 fF/µm² from the tables, the square law puts the thermal optimum at 202 µm for L = 0.45 µm. At that L and 16 µA the tables put it at 98 µm, 0.49 of the square law's width, because M1 is in weak inversion there (gm/ID of 25 /V) and gm hardly grows with W. At L = 10 µm, in strong inversion (gm/ID of 3.7 /V), the tables' optimum is 1.20 of the square law's, close to the 1.5 that Cgg of about 2/3·Cox·W·L would give. These figures come from a run of the tests' own function ``thermal_optimum``. The full optimiser takes a wider M1 than the thermal optimum, because the flicker and mirror terms fall with W.

Rf window
~~~~~~~~~

The command also prints the window of Rf. Mf must carry at least four times the leakage at ff_cold, where UT is least (design-review finding R6). Rf follows the rppd and not temperature, and the forward current of Mf is UT/Rf + Ileak, so Rf may not exceed UT(−40 °C)/(3·Ileak), 67.0 MΩ at 100 pA. Taking the forward current at VDS near zero as Isat leaves out what DIBL adds in saturation (in csa_feedback's .op, Rf is 50.6 MΩ where UT/Isat is 43.8 MΩ), so this bound errs low. The least Rf is the one at which the total ENC reaches the specification's 300 e- at the corner asked for. For the default channel that is 9.2 MΩ at tt, 13.2 MΩ at ss_hot and 5.8 MΩ at ff_cold, from the same three runs. Start-up may ask for a lower Rf than the leakage does (review case S3), and the sizer of step 3 takes that into account.

Accuracy of the model
~~~~~~~~~~~~~~~~~~~~~

The tests hold the model against hand calculations and second simulations. The hand calculations are the shot term for 100 pA at 1 µs (34.0 e-), the Rf term for 50 MΩ at 27 °C (109 e-), a series resistor's term, and the shaper term against kT/C3 + kT/(2·C2), all with τf far above τ. The parallel transfer also equals the integral of the impulse response squared at τf of 0.5·τ to infinity, and the flicker index equals its closed form at both slopes.

.. list-table::
   :header-rows: 1

   * - Second simulation (``.noise``)
     - Deck
     - Agreement
   * - Ideal CSA (VCVS amplifier, noisy Rn and Rf, ideal Cf) and CR-RC, at τf = 100·τ and τf = τ, series and parallel parts apart and together
     - tests/cases/enc/csa_noise.sp
     - within 0.01%, and the peak within 0.01%
   * - Shaper alone with an ideal amplifier, R2 and R3 apart and together
     - tests/cases/enc/shaper_noise.sp
     - within 0.01% of the model and 0.1% of kT/C by hand
   * - Detector diode of 100 pA with EG = 0 and XTI = 0 at the input of the ideal CSA, at 85 °C and −40 °C
     - tests/cases/enc/leakage_noise.sp
     - current 100.0 pA at both, ENC within 0.01% of the shot term
   * - Input stage of sg13_hv devices (M1, M2, M3 and M5 with the placeholder sizes), noise at ``v2`` referred to M1's gate at 10 kHz and 100 kHz
     - tests/cases/first_stage_noise.sp
     - model 0.07% and 0.24% low at tt, 0.10% and 0.32% low at ss_hot
   * - Ideal CSA around a real M1 of 300/0.6 µm in 30 fingers at 25 µA with Cdet = 0.2 pF, M1 alone noisy, its series ENC
     - tests/cases/enc/m1_series_noise.sp
     - model 0.7% high at tt and 1.7% high at ff_cold

Every comparison must agree within 5%. The tests also show that a model without τf, with series and parallel noise swapped, with Cf left out of Ctot, with the leakage doubled, without the mirror, or with the 30-finger M1's Cgg taken as 30 times that of one finger (10 to 11% high) misses that band. A diode with ngspice's default EG and XTI gives 177 nA at 85 °C, which is the fault of review finding R3. The figures in the table come from the tests' own runs.

In the 30-finger case the model's 70 Ω at the gate is more than the deck shows (about 47 Ω at tt and 28 Ω at ff_cold, if the flicker term is taken as exact), which is why the model reads a little high there.

Layout checks of our own
------------------------

``gotsa rules`` checks two things that the kit's DRC deck does not: that a closed substrate-tie ring surrounds the active area of M1 with no gap, and rule LU.b, that every part of an N+ area outside a well lies within 20 µm of a substrate tie. It prints each violation with its place and exits non-zero on any.

Rules for parts not built yet
-----------------------------

These come from a second reading of the plan (rows S1 to S3 of the Design review) and bind the parts when they are built.

* Sizer. Isat is sized from the start-up charge at −40 °C, with mismatch and the passives at the opposite extreme, which asks for about 700 pA at ff_cold. startup.sp runs in ``make mc`` and in the crossings.
