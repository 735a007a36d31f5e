Design review
=============

This table carries on the review of the plan in "Design review of the architecture". Each row is a case that broke the first plan or a later reading of it, with what we changed and the test or run that shows the change holds. Where that test belongs to a step that is not built yet, the row names the step, and signoff/pending holds a ``gotsa:review`` row for it until the test exists.

Rows R1 to R8 and R6b are the findings of the first review. R1a to R1c came out of checking the fix of R1. S1 to S3 come from a second reading of the plan and the specification, in which nothing was simulated. We redid the arithmetic of all three, and for S1 we also ran the planned first shaper section with ideal elements. T1 to T4 and U1 to U3 are the third and fourth readings in "Design review of the architecture", section "Later readings", and the plan already carries their fixes. We have not redone their arithmetic or the scratch runs behind them. Each row names the test or run that covers it, and a row whose test or run belongs to a later step stays on the pending list until then. V1 to V6 and W1 to W3 come from "Review of the first whole schematic" in the same record, which ran the built schematic where the benches did not look. V1, V2 and W3 are repaired here. V3 to V6, W1 and W2 are not, and each stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - Loop at Cdet 0.2 pF, tt. With the third stage outside the Miller loop, its gain and its pole at ``out`` sat inside the loop, and no practical Cm gave 55°.
     - high
     - The first two stages form one transconductor into ``v2`` (M2 is M1's diode load and M3 mirrors it), and Cm with Rm runs from ``out`` to ``v2`` around M7, so the amplifier is a two-stage Miller OTA.
     - The loop bench at 0.2 and 2 pF at every corner in every signoff run, on the schematic until the channel is drawn. loop.py against the probe at the three corners and both Cdet (tests/test_channel.py, table in Design, "Amplifier"), and its three poles against hand analysis (tests/test_loop.py).
   * - R1a
     - Saturation at ss_hot. With M2 as a diode load the drain of M1 sits near 1.3 V at 3.0 V, so a device can leave saturation at the low supply.
     - medium
     - The sizer reads VDS − Vdsat of every device from the gm/ID tables in tests/cases/gmid (column ``vdsat``) at every corner, now at any source-bulk voltage up to 2.4 V and for fingers of 2 or 10 µm.
     - The tables' Vdsat equals a direct .op within 1% at each corner (tests/test_gmid.py), and between grid points in L, VDS and VSB within 1% from L = 1 µm up (tests/test_table_accuracy.py). An .op of the channel at ss_hot reads VDS − Vdsat of every transistor back from ngspice and holds 100 mV (tests/test_channel.py).
   * - R1b
     - Noise of M2 and M3. Both sit in the signal path and add about 22% to the thermal term.
     - medium
     - M2 runs at a large overdrive with k ≈ 0.2, and the ENC model carries their term together with that of M5, the load at ``v2``. The mirror's gain includes the load of M1's gds on the diode, which for the optimiser's short M1 takes g from 0.2 to 0.16. With the placeholder sizes the three give 77 e- at tt against 49 e- from M1 (Design, "ENC model"), so the first stage is over its budget until the sizer takes this on.
     - The model's input stage against ``.noise`` of the same devices within 0.3%, and a model without M1's load on the diode missing by more than 5% (tests/test_enc.py). The noise bench's mirror group (M2, M3 and M5) against the model's mirror term, held within 15% by ``gotsa agree`` at every corner in every CI run (Design, "Noise").
   * - R1c
     - cm_quarter could not be caught. With the first currents the loop kept 85° with Cm at a quarter.
     - medium
     - The sizer takes the least stage-2 and stage-3 current and the least Cm that hold 62° at the worst corner and sample. If the fault is still not caught it stays listed, and the design is not weakened.
     - signoff with the cm_quarter fault, which cuts each Cm unit to a quarter in cells/sizes.toml. The whole run of Design, "Amplifier" reports it caught.
   * - R2
     - ENC at ss_hot with a passive shaper. Its resistors put about 240 e- of noise on ``shout``.
     - high
     - An active CR with gain, then an RC. The shaper term is in the ENC model and in the budget.
     - The shaper term against kT/C3 + kT/(2·C2) by hand (tests/test_enc.py), and ``.noise`` of the shaper with an ideal amplifier against the model and against kT/C by hand (tests/test_enc_spice.py). The noise bench at every corner in every signoff run, whose shaper_resistors group ``gotsa agree`` holds against the model's shaper term (150 e- against 150 e- at ss_hot).
   * - R3
     - Detector leakage away from 27 °C. ngspice's default EG and XTI turn 100 pA into 177 nA at 85 °C and 0.2 fA at −40 °C.
     - high
     - The bench diode has EG = 0 and XTI = 0, every bench prints its current, and a goal holds it at 100 pA ±5%.
     - ``.noise`` of the diode at the input of an ideal CSA at 85 °C and −40 °C, which prints 100.0 pA at both and equals the model's shot term within 0.01% (tests/test_enc_spice.py). The noise bench prints the diode current at every corner, and a goal of signoff/csa.toml holds it within 95 to 105 pA in every signoff run (100.55 to 100.57 pA).
   * - R4
     - Rf at tt. The M1 replica also carried Mr's current, so ``vref`` sat 23 to 29 mV above ``in`` and Rf moved by a factor of 2 to 3.
     - high
     - The replica is sized for its total current, Mr runs at 50 nA, nothing else returns to ``vref``, and the sizer holds v(in) − v(vref) within 2 mV.
     - An .op of the channel at every corner holds v(in) − v(vref) within 2 mV and Rf within 15% of the sizer (tests/test_channel.py). The 30 samples wait for ``make mc``.
   * - R5
     - The rf_length_cut fault. With τf near τ the parallel noise is filtered, and a patch to a shared L would leave Rf alone.
     - high
     - The patch cuts the L of the Mf instance only and regenerates netlist and layout. The model carries τf, and the trim search lists its measures in may_fail.
     - The model carries τf, and its terms with Rf cut tenfold are in the table below. The ideal CSA at τf = τ agrees with the model within 0.01% (tests/test_enc_spice.py). The rf_length_cut fault of signoff/csa.toml cuts L of Mf alone from 10 to 0.5 µm, a tenfold fall of Rf at tt, and the faulted copy reaches 473 to 568 e-. It is not counted as caught while the clean ENC row fails at tt and ss_hot, so it stays on the pending list (Design, "Noise").
   * - R6
     - Recovery after 200 fC and large leakage. Mf returns at most Isat, about 0.5 nA, so recovery takes about 0.4 ms and leakage above Isat rails ``out``.
     - medium
     - The plan uses the constant-current return, sets Rf from Isat ≥ 4 × leakage at ff_cold and drops the pole-zero network.
     - ``gotsa enc`` prints the Rf window, whose upper end holds Isat at four times the leakage at ff_cold (tests/test_enc.py checks it just inside and just past that point). The 500 µs transient at 10 fC and 200 fC and the leakage sweep from 0.1 to 5 nA at ff_cold wait for the charge bench.
   * - R6b
     - Power-up. ``out`` starts high while Mf waits for its gate, and the PTAT core has a zero-current state.
     - medium
     - A locked row holds settling within 2 ms, and the bias gets a start-up circuit.
     - The startup bench at every corner with no initial conditions, in every signoff run. See also S2 and S3.
   * - R7
     - CI time on 2 cores. About 150 bench runs and the layout checks of every cell did not fit 60 minutes.
     - medium
     - Each bench run targets 15 s, and ``make check`` prints the time of each phase.
     - ``.ci/run`` prints the time of every phase and of the whole run, and ``gotsa bench-times`` the ngspice time of each bench. The linearity bench is not written yet.
   * - R8
     - Area. The shaper capacitors, the rppd resistors and a 0.5 µA replica alone were over 6000 µm².
     - medium
     - Mr runs at 50 nA. The budget is about 9000 µm², so the stretch area row stays unmet and listed.
     - The sizer's area per device against the extracted area. Step 3 and the assembled channel, not built. signoff already gives the drawn area of csa_input and csa_feedback.
   * - S1
     - Swing of the first shaper section. A 200 fC hit steps ``out`` by 1 V, and with C1/C2 = 4 the OTA output steps by C1/C2 times that, about 4 V, before R2 discharges C2. The section inverts, so from a baseline of 0.55 V the output clips after about 27 fC. The 1% nonlinearity row is out of reach, and only the swing of ``out`` was budgeted.
     - high
     - C1/C2 = 1.8 with the amplifier's output resting about 0.7 V below vdd, C2 = 1 pF and C3 = 2 pF, trim switches at the high ends of R2 and R3 (Design, "Shaper"). The sizer checks the swing from the tables at the three corners and the worst swing crossing.
     - The planned section with an ideal OTA (tests/cases/review/s1_shaper_swing.sp, run by tests/test_review.py) steps its output by 4.0 V for a 1 V step at ``out``. For the built shaper the charge bench prints the amplifier's least output at 200 fC, and a goal of signoff/csa.toml holds it 0.3 V above vss in every signoff run. ``make swing`` runs the worst swing crossing outside CI. tests/test_shaper.py holds a 1.1 V step against a 55 mV step within 0.5% at ss_hot.
   * - S2
     - A start-up bench that passes a dead channel. If the PTAT core stays at zero current, ``out`` rests at a wrong level and the bench, which measures settling to its own final value, reports a short time and passes. The other benches start from an operating point that can find the conducting state.
     - high
     - Not built yet. The rule for the startup bench: settling is measured against the ``out`` level of the conducting operating point at the same corner, and the bench fails unless the final supply current matches that point too.
     - The startup bench, and a deliberate-bug patch that takes the start-up device out and must fail it (tests/test_channel.py).
   * - S3
     - Start-up time under mismatch. ``out`` falls at (Isat − leakage)/Cf after power-up. At ff_cold that is 300 pA into 180 fF over about 3 V, or 1.8 ms. Lower Isat from replica offset (about 20% less for 5 mV at −40 °C) and the opposite passives push it to 2.5 to 2.9 ms, and no planned run samples start-up.
     - medium
     - Not built yet. The rule for the sizer: Isat is sized from the start-up charge at −40 °C with mismatch and the opposite passives, about 700 pA at ff_cold. startup.sp runs in ``make mc`` and in the crossings.
     - The startup bench in ``make mc`` and the crossings. csa_bias, the sizer and ``make mc``, not built.
   * - T1
     - Noise of the shaper's reference and amplifier. The amplifier's input noise reaches ``shout`` with a gain of 1 at low frequency and 2.8 in band, so a ``vbase`` from a 600 kΩ rppd adds about 200 e- at tt, and the ENC model had no such term.
     - high
     - A self-biased amplifier whose PMOS input sets the resting level, so no reference adds noise, and the ENC model's seventh term for the amplifier's white and flicker noise with this transfer.
     - tests/test_shaper.py holds ``.noise`` of the shaper cell alone against the model's resistor and amplifier terms within 30% at tt and ss_hot. The noise bench at every corner in every signoff run, whose shaper_amplifier group ``gotsa agree`` holds within 15% of the model's term. It reads 0.99 to 1.04 times the model (Design, "Noise").
   * - T2
     - Edge of ``out`` with C1 = 3.6 pF. M6 at 8 µA rises in 0.55 to 0.85 µs for 200 fC, which moves the peak at full scale to 1.3 to 1.5 µs.
     - high
     - C1 about 1.8 pF, C2 about 1 pF and C3 about 2 pF, M6 sized for a 250 ns edge at every corner with the real load at ``out``, and a class-AB output as the fallback. loop.py loads ``out`` with C1 into the amplifier's virtual ground.
     - The charge bench judges tpeak_us at 10 fC and at 200 fC and prints the rise time at every corner in every signoff run. loop.py loads ``out`` with C1 into the shaper's virtual ground, and tests/test_channel.py holds it against the probe.
   * - T3
     - Mf during a large hit. ``in`` dips by 100 to 135 mV while ``out`` slews, Mf's VGS grows with it, and at ff_cold Mf returns 3 to 7% of 200 fC before the peak.
     - high
     - A fast edge (T2), and the sizer's figure of the charge that Mf returns during the edge held below 0.8% of 200 fC at Cdet 1 pF. Where that is not met, Mf's gate follows ``in`` through a DC-coupled PMOS follower (U3).
     - The sizer's figure against a transient at ff_cold within 30%, with the follower and with the gate held (tests/test_channel.py). The linearity bench at ff_cold waits for the shaper.
   * - T4
     - Mismatch of Mf and Mr. The 0.3 by 5 µm Mf has σ(VT) near 5.8 mV, so the worst of 30 samples cuts Isat to 0.64 of nominal at −40 °C and start-up takes 2.5 ms with the passives at wcs. The startup row had no samples.
     - high
     - Mf sized for matching first (about 24 µm² at the same W/L), Mr from units of Mf's size beside it, and Isat from the start-up rule with the measured spread. The locked row startup_mismatch holds the start-up time in 30 samples at ff_cold.
     - The startup bench in 30 samples at ff_cold in every signoff run, on the schematic until the channel is drawn.
   * - U1
     - Power and edge at the crossings. Every stage mirrors a PTAT current set by an rppd, so the channel draws 164 µW at 85 °C with res_bcs, and at −40 °C with res_wcs M6 falls to 8.6 µA and the edge passes 250 ns.
     - high
     - The large branches take a bias current of nearly zero temperature coefficient, and only Mr keeps the PTAT current. The sizer checks power, edge and Mf's charge at the crossings, and holds the supply under 45 µA at every crossing.
     - The supply and charge benches at the crossings, in ``make crossings`` outside CI. ``make crossings`` runs the supply bench at the 30 power crossings, and the sizer holds them within 145 µW (row V2). The charge bench at the crossings is not built.
   * - U2
     - Noise of the class-AB shaper amplifier's bias. Its NMOS gate takes its DC through a resistance behind a coupling capacitor, which at Cc = 0.5 pF adds 133 to 178 e- at ss_hot, and a pseudo-resistor leaves the stage far off bias long after power-up.
     - high
     - A triode NMOS in weak inversion, set by a replica, as the DC path behind Cc = 3.6 pF (a two-PMOS pseudo-resistor left the operating point undefined in ngspice), a switch that ties the gate to its bias while ``por`` is high, and the path's term in the ENC model.
     - The startup bench, which fails unless the final supply current matches the operating point's, with the shaper in every signoff run. tests/test_shaper.py holds the model's amplifier term against the cell alone. The noise bench at ss_hot, as in T1.
   * - U3
     - A capacitive bootstrap of Mf's gate needs a DC path from Mr's gate. An rppd there injects 4kT/R into ``in`` (about 170 e- for 20 MΩ), and a pseudo-resistor leaves the gate up to 30 mV off, which at ff_cold stretches start-up to 5 ms.
     - high
     - A DC-coupled PMOS source follower from ``in`` drives Mf's gate, with a matched follower from ``vref`` in Mr's path. The tables now reach the source-bulk voltage of such a follower (up to 2.4 V).
     - The linearity bench at Cdet 0.2 pF in the drift variant, the startup rows, and v(in) − v(vref) and Rf printed at every corner and sample. The sizer, csa_bias, the benches and the drift variant, not built.
   * - V1
     - ENC at Cdet 1 pF and 100 pA at the charge bench's trim code. The noise bench gave 312, 370 and 251 e- at tt, ss_hot and ff_cold, against the model's 242, 263 and 214 e-. The bias cell alone gave 213 e- at tt, mostly the feeds of M5's master, which reach M5 at a current gain of about 2. The model left them out.
     - high
     - ``vbn``, ``vbc``, ``vbp`` and ``vcasc`` are each filtered below 1 kHz by a stack of long sg13_hv units at VDS = 0 and a 1 pF MIM, sized by the sizer from an .op of csa_bias (Design, "Bias"). The shaper's feed reaches the amplifier through MRS into Cc, a filter of about 0.4 kHz already. The ENC model carries each line's noise from a ``.noise`` of csa_bias alone as a term of its own, and Mf's gate line as a term too.
     - The noise bench at the four corners and in 30 samples in every signoff run (Design, "Noise"). ``gotsa agree`` holds ENC within 10% and each noise group within 15% of the model, the bias and gate groups against their terms. The vbn term against the noise bench's share of the vbn filter's own sources within 5%, and the filters' corners and a DC step through the vbn stack (tests/test_enc_bench.py, tests/test_bias.py).
   * - V2
     - Power at 3.3 V with the passives against the transistors. ss with res_bcs at 27 °C drew 157.6 µW and tt with res_bcs 149.9 µW, because the large branches follow 1/R of the rppd and the locked corners pair the spreads so that they cancel. The project's crossing at ss with res_bcs ran at 3.0 V and read 142 µW.
     - high
     - The sizer runs the supply bench at every process with both passives at bcs or at wcs, at −40, 27 and 85 °C and 3.3 V, and lowers M1's current in 0.5 µA steps until the worst of them is within 145 µW. csa.toml holds ss with the passives at bcs, 27 °C, as a corner of its own, so every row, the power row included, is judged there too.
     - The power row at the corner ss_bcs in every signoff run. ``make crossings`` (``gotsa crossings power``) at the 30 power crossings, outside CI (Design, "Power"). The sizer's step against hand arithmetic (tests/test_sizer.py).
   * - V3
     - Power-on fails on 1 ms and 10 ms supply ramps and after a 1 ms dip to 1.5 V: ``por`` does not hold the shaper's gate.
     - high
     - Not built (W1).
     - None; the startup bench ramps in 10 µs only.
   * - W3
     - Budgets. The ENC rows added to 210 and 240 e-, below the 217 and 251 e- that an ideal 1 µF on ``vbn`` gave, and the worst crossing drew 1.175 times tt, so 38 µA at tt reaches 147 µW there before the power-on circuit and the filters.
     - medium
     - ENC 220 and 255 e- at tt and the worst corner, the first stage 90 and 110 e-, 37 µA at tt with the filters included, and filter capacitors as large as the area allows. The channel reads 230 and 265 e- and its first stage (the m1 and mirror groups) 117 and 141 e-, over the budget, and 35.4 µA at tt. The 300 e- row holds with 11.6% to spare at ss_hot. Both misses of the budget stand on the pending list.
     - The noise bench's groups and the supply row at ss_bcs in every signoff run (Design, "Noise" and "Power").

The model with Rf cut tenfold
-----------------------------

This is the ENC model under the planted fault ``rf_length_cut`` (row R5), with τf carried. Each column is a run of ``gotsa enc --w 170u --l 0.55u --id 16u --corner CORNER``, with ``--rf 35meg`` for the design and ``--rf 3.5meg`` for the fault, and M1 as the optimiser picks it for the default channel. No bar is set on these figures here. With τf at 0.7 µs the peak falls, so every term grows, and the Rf term grows by about 2.4 rather than the 3.2 that a tenfold cut gives without filtering.

.. list-table::
   :header-rows: 1

   * - ENC (e-)
     - tt
     - ss_hot
     - ff_cold
   * - Rf term, 35 MΩ
     - 129.6
     - 140.8
     - 115.3
   * - Rf term, 3.5 MΩ
     - 310.0
     - 338.4
     - 273.5
   * - Total, 35 MΩ
     - 212.7
     - 237.3
     - 184.0
   * - Total, 3.5 MΩ
     - 402.4
     - 444.8
     - 350.7

The plan put the faulted ENC at 280 to 350 e-. The model gives more, because it also carries the loss of peak in the series and shaper terms. Even at ff_cold it lies well above the 300 e- row, so the noise bench should catch the fault at every corner.

Checks that run now
-------------------

The two cells drawn so far are held by signoff's DRC, LVS and extraction in every CI run. The guard ring around M1 and rule LU.b are checked by ``gotsa rules``, whose tests place a tie just inside and just outside 20 µm and open a 0.5 µm gap in a ring. The planted fault ``guard_ring_deleted`` leaves the ring out of the generator, and signoff reports it caught by ``gotsa rules``.
