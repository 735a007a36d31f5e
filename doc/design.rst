Design
======

The channel is the three-stage charge-sensitive amplifier and CR-RC shaper of the plan ("GOTSA architecture", sections "The channel" and "Feedback resistor"). Two of its cells are drawn so far: the input device and the feedback network. Their sizes are the plan's placeholders, kept in ``gotsa/sizes.py``, until the sizer of step 3 replaces them. The netlists in cells/ and the layouts in build/gds/ are both generated from those sizes, so a change of size moves both. The layout generators, ``gotsa rules`` and the tests take every GDS layer and datatype from the kit's KLayout layer properties, by the kit's own layer names.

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

Cf is 200 fF between ``fb`` and ``in`` as the extracted layout gives it. It is made of eight equal cap_cmim units of 3.94 µm square, 23.9 fF each by the kit's area and perimeter terms, and about 8.9 fF of parasitics between the two nets (see "Extraction of the MIM units" below). They sit in two rows of four, inside a ring of 16 dummy units at the same pitch. Every unit's top plate (TopMetal1) is on ``fb``. The active units share one Metal5 bottom plate on ``in``. Each dummy's bottom plate is tied to its own top plate by a TopVia1, so the dummies are shorted on ``fb`` and carry no capacitance between the nets. We put the bottom plates rather than the top ones on ``in``, so that the input node carries only the active core's bottom plate and not the dummies.

Any ``fb`` metal near the ``in`` plate adds to Cf, so the top plates are joined with as little TopMetal1 over that plate as we could manage. The dummies are strapped all round the ring, and each active unit is strapped only up or down its column to the nearest dummy, never sideways or between the two middle rows. ``in`` drops to Metal2 through a via stack between two active units and leaves under the gap between two bottom dummies. ``fb`` leaves through the bottom plate of the next dummy. In signoff's extraction of this layout, 8.9 fF lies between ``fb`` and ``in`` beside the units themselves. The first layout of the cell, with straps over the whole array and ``in`` leaving on Metal5, gave 13.3 fF in the same check. In a scratch variant extracted the same way, moving the dummies 1 µm further from the active units took off another 1.7 fF for 7% more area. We have not adopted it.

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

The sizer and the ENC model take every device figure from tables that we sweep ourselves with ngspice and the kit's models (cornerMOShv.lib, PSP 103). ``gotsa tables`` (``make tables``) writes one table per device and corner of the specification into tests/cases/gmid, named after both, such as ``sg13_hv_nmos_tt.csv``. The device is one finger of W = 10 µm, the width of M1's fingers, and every width-dependent figure is divided by 10 µm. Each ngspice run sweeps one L at one corner in its own folder under build/tables on one thread, and the runs are spread over one worker per core. The whole sweep, 48 runs, took 2.9 s in a run of ``make bench-tables`` on an 8-core machine.

.. list-table::
   :header-rows: 1

   * - Axis
     - sg13_hv_nmos
     - sg13_hv_pmos
   * - L (µm)
     - 0.45, 0.6, 1, 1.5, 2, 3, 5, 10
     - 0.4, 0.6, 1, 1.5, 2, 3, 5, 10
   * - VDS (V)
     - 0.05, 0.3, 0.6, 1, 1.5, 2, 3.3
     - the same
   * - VSB (V)
     - 0 and 0.55
     - the same
   * - VGS (V)
     - 0 to 3.3 in steps of 25 mV
     - the same

The PMOS is swept with negated terminal voltages, and its table holds magnitudes, so both tables read alike.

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
     - total gate capacitance over W, with the gate-source, gate-drain and gate-bulk overlaps
   * - ``cgs_per_um``, ``cgd_per_um``
     - F/µm
     - gate-source and gate-drain capacitance over W, with their overlaps
   * - ``ft``
     - Hz
     - gm/(2π·Cgg)
   * - ``vth``, ``vdsat``
     - V
     - the model's threshold and saturation voltage
   * - ``sid_per_um``
     - A²/Hz/µm
     - channel thermal noise density over W
   * - ``sfl_per_um``
     - A²/Hz/µm
     - flicker noise density at 1 Hz over W

The PSP operating point gives intrinsic capacitances, so the overlaps are added to them. Its own fT leaves out the gate-bulk overlap (about 0.27 fF on the 10 µm NMOS at L = 1 µm), so we work fT out from the total Cgg instead. Near VGS = 0 at high VDS the PMOS current is set by gate-induced drain leakage and falls as VGS rises, so gm/ID and fT are negative in 191 rows at tt, 52 at ss_hot and 578 at ff_cold. No circuit of ours biases a device there.

The first line of every table says that ``gotsa tables`` made it, from which kit, and the SHA-256 of the kit's MOS model files, which stands in for a version number that the kit doesn't carry. ``make check`` sweeps one L of each device again at each corner (1 µm at tt, 5 µm at ss_hot, 0.6 µm at ff_cold) and fails unless every value equals the committed one within 0.1%. For Cgs and Cgd, which pass through zero, the difference may also reach 0.1% of the curve's largest Cgg.

Lookup
~~~~~~

``gotsa tables lookup`` reads a table and prints every column at one bias, given VGS, gm/ID (``--gm-id``) or ID/W (``--id-per-um``):

.. code-block:: text

   gotsa tables lookup --device sg13_hv_nmos --corner tt --l 1u --vds 1.6 --vsb 0 --id-per-um 8e-8

That is M1 at the plan's bias (16 µA in 200 µm), and it gives gm/ID = 23.7 /V at VGS = 0.587 V. The same code is ``gotsa.tables.lookup`` for the sizer. A given gm/ID is looked up on the stretch of the curve above its peak, where gm/ID falls with VGS. A given ID/W is looked up on the rising envelope of the current, so in the PMOS's leakage region a current below the one at VGS = 0 is refused. Between grid points ID/W, Cgg and both noise densities are interpolated as power laws, that is linearly on a log scale against log L, and on a log scale against VDS and VSB. The other columns are interpolated linearly, because they cross zero in places, and fT is worked out again from gm/ID, ID/W and Cgg. A bias outside the grid, a gm/ID above the curve's peak and a table that is not whole are errors.

Accuracy
~~~~~~~~

The tests simulate six table points again, one for each device and corner, with a deck of their own (tests/cases/device_op.sp): ID and the voltages from an .op, gm and gds from 1 mV steps either side, the capacitances from the gate current at 1 MHz with one terminal driven at a time, and the noise from ``.noise``. Every column agrees within 1%. The channel noise does not at one point, where ``.noise`` gives 1.8% more than ``sid`` (the PMOS at ff_cold, L = 0.4 µm, 0.84 µA/µm). The extra noise is that of a resistance of 75 to 155 Ω in series with the gate of the 10 µm finger, which stands for the model's gate and bulk networks. The table column stays the channel noise alone, so signoff/pending lists this point as a known miss of our test, and the ENC model carries the resistance as a series term of its own (see "ENC model"). A run of the same decks found a flicker slope of 1.0 for the NMOS and 1.15 for the PMOS between 1 and 10 Hz.

The lookup at M1's bias gives a gm/ID 0.3% below a direct simulation of the whole 20-finger device (tests/cases/m1_point.sp). The peak of gm/ID lies at 0.79 to 0.81 of 1/UT for the NMOS and 0.71 to 0.74 for the PMOS at every corner, below the weak-inversion bound of 1/UT (38.7 /V at 27 °C).

To see how well the lookup interpolates in L, the tests sweep both devices at L = 0.5, 0.8, 1.2, 2.5, 4 and 7 µm at tt and ff_cold, lengths that the tables lack, and look each point up in the committed tables. Between gm/ID of 3 /V and 0.85 of the peak, and up to 10 µA/µm, a lookup by gm/ID gave ID/W and the channel noise within 4.7% and Cgg and Vdsat within 0.8%, in a run of the tests' own comparison. The tests hold ID/W and the noise to 6% below 1 µm and 4% from 1 µm up, and Cgg and Vdsat to 1%. A lookup by VGS is as good from 1 µm up, but below 1 µm it misses ID/W by up to 32%, because the threshold moves fast with L there. The sizer therefore looks devices up by gm/ID.

ENC model
---------

``gotsa enc`` (gotsa/enc.py) predicts the equivalent noise charge of the channel behind a first-order CR-RC of time constant τ, from the gm/ID tables. Every source is either a voltage density in series with the gate of M1, which reaches ``out`` multiplied by Ctot/Cf, or a current density into ``in``, which is integrated on Cf. Ctot is Cdet + Cf + Cgg of M1, plus any wiring at ``in`` that we give it. Cgd of M1 counts once here and not with the Miller gain, because in the noise band the loop holds the drain of M1 still. The ENC of a source is the rms noise at the shaper output, integrated from 1 Hz to 100 MHz as the noise bench will do, divided by the peak that one electron gives there.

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
     - (S2 + (S3 + S5)/g²)/gm1² at the gate, with g = gm3/gm2
   * - ``enc_shot_e``
     - detector leakage
     - 2q·Ileak into ``in``
   * - ``enc_rf_e``
     - Mf
     - 4kT/Rf + 2q·Ileak into ``in``
   * - ``enc_shaper_e``
     - R2 and R3 of the shaper
     - 4kT·R2 through both poles and 4kT·R3 through the RC, at ``shout``
   * - ``enc_total_e``
     - all of them
     - the root of the sum of squares

gm, Cgg and both noise densities of M1 come from the tables at its own bias. Its VDS is vdd − VSG2, where VSG2 is the diode voltage of M2 at its current density, found by looking M2 up again at the VDS it gives until the two agree. The tables' sid leaves out the noise of the PSP gate and bulk resistances, so the model adds a resistance of 70 Ω in series with the gate. The tests measure it with ``.noise`` at 2 MHz and find 74 Ω for the plan's M1 (200/1 µm in 20 fingers) and 62 Ω for the optimiser's (180/0.45 µm in 18), about 4% of M1's white noise. The flicker slope of each device is the model's EF, read from the kit (1.0 for sg13_hv_nmos, 1.152 for sg13_hv_pmos).

M2 is the diode load of M1, so its noise current adds to M1's directly. M3 copies the current at M1's drain into ``v2`` with the small-signal gain g = gm3/gm2, about k = 0.2, and M5 adds its own noise at ``v2``. Both are therefore referred back to M1's drain through 1/g². M3 sits at a lower VDS than M2, so its current and gm come from its own point in the tables at M2's VSG. Until the sizer of step 3 sets them, M2 to M5 are the plan's placeholders: M2 is 10/10 µm at 16 µA, M3 is 2/10 µm with 1 V across it, and M5 is 3.2/10 µm at 0.7 V.

Mf runs in weak inversion and carries the leakage, so its channel noise is 2q·(IF + IR). With Rf = UT/IR, the small-signal resistance at that point, this is 4kT/Rf plus the shot noise of the leakage once more. The shaper term takes the amplifier as ideal, with R2 = τ/C2 and R3 = τ/(C3 + the load at ``shout``), which leaves kT/C3 + kT/(2·C2) at ``shout`` when τf is far above τ. Its own amplifier and bias network are the seventh term, which comes with the shaper.

These sources are left out, each for the reason given:

* M4, because M3's output resistance degenerates a cascode's noise.
* M6 and M7, because they sit behind the gain of the first two stages.
* The bias of M5's gate. It adds M5's term again unless csa_bias filters it, and the bias cell must do so.
* Mf's gate, driven from Mr at 50 nA. Its noise reaches ``in`` through Mf's gm of Ileak/(n·UT), which gives 2q·Ileak²/I_Mr, 0.2% of the leakage's shot noise.

For the default channel with Rf = 35 MΩ the model gives the terms below. Each column is one run of ``gotsa enc --rf 35meg --corner CORNER``, which lets the optimiser pick M1 (180/0.45 µm at 16 µA).

.. list-table::
   :header-rows: 1

   * - Term (e-)
     - tt
     - ss_hot
     - ff_cold
   * - thermal
     - 48.7
     - 58.5
     - 38.3
   * - flicker
     - 38.3
     - 44.2
     - 31.7
   * - mirror
     - 62.9
     - 78.0
     - 46.9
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
     - 208.4
     - 231.4
     - 181.1

The mirror term is larger than M1's own, against the plan's estimate of 22% on the thermal term. At tt M2 gives 16 e-, M3 35 e- and M5 50 e-, because M3 and M5 carry a fifth of M1's current and are referred back through 1/k². Together with M1 the first stage gives 80 e- at tt and 98 e- at ss_hot, over the budget of 70 and 85 e-. The sizer must take this on (a larger k, M5 further into strong inversion, or degeneration). The shot term is 32.6 e- rather than 34 e-, because τf = 7 µs.

Optimiser
~~~~~~~~~

Without ``--w``, ``--l`` and ``--id`` the command picks M1 itself. The optimiser takes the least total ENC at the worst of tt, ss_hot and ff_cold, over W from 10 µm to 2000 µm in fingers of 10 µm, L over the tables' span (0.45 µm to 10 µm) and ID from 1 µA up to the current budget (``--current``, 16 µA by default). It starts from the best point of a coarse grid and refines it with scipy's Nelder-Mead, then rounds to whole fingers, a 50 nm step in L and 0.1 µA in ID. For the default channel it takes 180/0.45 µm at 16 µA, with gm/ID of 26 /V at tt (weak inversion) and Cgg of 0.22 pF, and ss_hot is the worst corner. The plan's M1 of 200/1 µm gives 217 e- at tt and 242 e- at ss_hot against 208 e- and 231 e-.

gotsa/squarelaw.py derives the square-law optima with sympy. The thermal term is least at W = (Cdet + Cf)/(3·Cox·L) and the flicker term at W = (Cdet + Cf)/(Cox·L), three times as wide, as the paper states. This holds for equation (11) with (Cox·W·L)^(1/2) in its denominator, that is with the series noise going as Ctot²/gm. As printed, equation (11) has the power 3/2, which follows from equation (9) dividing by gm·Cg. That form does not have the units of charge squared, and its optimum is 3·(Cdet + Cf)/(Cox·L), nine times the stated width.

With Cox = 4.44 fF/µm² from the tables, the square law puts the thermal optimum at 200 µm for L = 0.45 µm. At that L and 16 µA the tables put it at 92 µm, 0.46 of the square law's width, because M1 is in weak inversion there (gm/ID of 24 /V) and gm hardly grows with W. At L = 10 µm, in strong inversion (gm/ID of 3.7 /V), the tables' optimum is 1.21 of the square law's, close to the 1.5 that Cgg of about 2/3·Cox·W·L would give. These figures come from a run of the tests' own function ``thermal_optimum``. The full optimiser takes a wider M1 than the thermal optimum, because the flicker and mirror terms fall with W.

Rf window
~~~~~~~~~

The command also prints the window of Rf. Mf must carry at least four times the leakage at ff_cold, where UT is least (design-review finding R6). Rf follows the rppd and not temperature, and the forward current of Mf is UT/Rf + Ileak, so Rf may not exceed UT(−40 °C)/(3·Ileak), 67.0 MΩ at 100 pA. Taking the forward current at VDS near zero as Isat leaves out what DIBL adds in saturation (in csa_feedback's .op, Rf is 50.6 MΩ where UT/Isat is 43.8 MΩ), so this bound errs low. The least Rf is the one at which the total ENC reaches the specification's 300 e- at the corner asked for. For the default channel that is 8.8 MΩ at tt, 12.4 MΩ at ss_hot and 5.6 MΩ at ff_cold, from the same three runs. Start-up may ask for a lower Rf than the leakage does (review case S3), and the sizer of step 3 takes that into account.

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
     - model 2.6% and 3.7% low at tt, 3.3% and 4.5% low at ss_hot

Every comparison must agree within 5%. The tests also show that a model without τf, with series and parallel noise swapped, with Cf left out of Ctot or with the leakage doubled misses that band. A diode with ngspice's default EG and XTI gives 177 nA at 85 °C, which is the fault of review finding R3. The figures in the table come from the tests' own runs.

The input stage is the tightest comparison. The tables were swept on a 10 µm finger, and at the same VGS the 2 µm M3 carries 3.5% more current and the 3.2 µm M5 4.5% less than the tables say. The model reads their noise at the 10 µm density, which leaves it a few percent low. The sizer should draw the mirror devices from fingers near 10 µm wide, or the tables should gain narrower widths.

Layout checks of our own
------------------------

``gotsa rules`` checks two things that the kit's DRC deck does not: that a closed substrate-tie ring surrounds the active area of M1 with no gap, and rule LU.b, that every part of an N+ area outside a well lies within 20 µm of a substrate tie. It prints each violation with its place and exits non-zero on any.

Rules for parts not built yet
-----------------------------

These come from a second reading of the plan (rows S1 to S3 of the Design review) and bind the parts when they are built.

* Shaper. The OTA of the first section must hold C1/C2 times the largest step at ``out`` (1 V at 200 fC) inside its rails at ss_hot. The gain therefore comes down to about 2, with the baseline near vdd and trim switches that conduct at that level, and C2 and C3 grow to keep the shaper's noise within the ENC budget. The OTA's swing and output current at 200 fC are budgeted.
* Startup bench. Settling is measured against the ``out`` level of the conducting operating point at the same corner, and the bench fails unless the final supply current matches that operating point too, so a channel whose bias never starts fails.
* Sizer. Isat is sized from the start-up charge at −40 °C, with mismatch and the passives at the opposite extreme, which asks for about 700 pA at ff_cold. startup.sp runs in ``make mc`` and in the crossings.
