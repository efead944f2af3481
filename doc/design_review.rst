farrail design review
=====================

The plan was reviewed once before any design work, from the specification and the plan
alone, with each case worked by hand from the kit's model cards (R1 to R9). Rows S1 and S2
come from a second reading of the plan, and S3 and S4 from the first simulations.
Each row gives the failing case, its severity, the fix taken or the reason for none, and
the testbench or run that covers it. Every covering bench named here runs in
``signoff run signoff/farrail.toml`` unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - ff_125_1v98 (also ss_125 at 1.98 V), 0.1 mA: the pass gate must reach about 1.23 V,
       but the first stage tops out at VREF plus the pair's threshold, 1.17 V.
       VOUT then settles at 1.35 to 1.40 V.
     - Breaks vout_high, function, undershoot and the re-enable peak at ff_125_1v98.
     - No stage is added, because the specification fixes the five blocks. The window
       table was simulated before sizing and the pair chosen from it (lvt, long L,
       n-well at VIN). Every candidate leaves window 2 negative at 125 C and 1.98 V: the
       drawn pair by 207 mV at ff_125_1v98 on the table's 5 % Vdsat, and by about 60 mV
       in the closed loop, where the gate tops out at 1.17 V. Those rows are pending with
       the table as their analysis. ss_125 at 1.98 V holds, 0.6 mV inside the limit at
       3 sigma.
     - windows bench at every corner (both supplies in one run); dc bench at both
       supply ends with 30 mismatch samples.
   * - R2
     - Wake and tran decks with an ideal 1 mA sink while EN is low drive VOUT far
       negative (a testbench fault).
     - Breaks wake_time and function.
     - Every deck that passes through power-down or wake-up loads VOUT with a kit
       nfet_01v8 mirror fed from the bench rail, which collapses near 0 V. The figures
       script refuses a record in which VOUT goes below -50 mV.
     - wake, rewake, pd, iq and tran benches at every corner; figures script tests.
   * - R3
     - Wake-up at ss_-40_1v62, 1 mA: M_z has no bias until VOUT passes window 4, so a
       floating MIL lets GATE fall fast and then kicks it back to VIN (a relaxation
       cycle). Pre-charging MIL to VIN would forward-bias M_z's drain into its VOUT
       n-well in power-down.
     - Breaks wake_time and wake_peak, or ipd.
     - A res_high_po keeper holds MIL at VOUT at all times, and MIL is never pulled to
       VIN. The inverter-released switch was not taken (see S1).
     - wake and rewake benches at every corner; pd bench.
   * - R4
     - ss_125_1v62, 2 mA: UGB falls to about 0.67 of typical while PM at 0.1 mA needs
       UGB/p2 under 0.7.
     - Breaks psrr or pm.
     - Cc = 7 pF with a 20 uA tail gives UGB 0.65 MHz at ss_125 and 0.9 to 1.1 MHz at
       typical. PSRR is at least 17.4 dB and PM at least 56.9 deg at every corner.
     - ac bench at every corner, both loads and both supplies.
   * - R5
     - Accuracy: the divider had no share of the error budget, and the systematic error
       near the ends of the gate range was under-counted.
     - Breaks vout_low and vout_high.
     - Divider strings of four 2.85 x 29 um res_high_po units, 330 um2 a string. The
       first stage gain is 83 to 115 over the gate range at typical. It falls short of 120 because the
       nfet_01v8 mirror's output conductance hardly falls with L, so the systematic
       error is carried in the budget instead (under 9 mV at every corner but
       ff_125_1v98 at 1.98 V).
     - dc bench, 30 mismatch samples at every corner and both supplies.
   * - R6
     - tt, 0.1 mA: UGB/p2 of 0.6 leaves PM under the 60 deg stretch.
     - pm_60 (stretch) missed.
     - PM at 0.1 mA is 57 to 60 deg. Lowering UGB further would cost PSRR at
       ss_125_1v62, which has 1.4 dB of margin. Left open as a stretch row.
     - ac bench, pm_60 row.
   * - R7
     - 125 C, 0.1 to 1 mA: the pass device's Vsg step times (1 + C1/Cc) is near 180 mV
       before the first stage recovers.
     - Margin on undershoot.
     - C1/Cc is 0.13, and the 20 uA tail slews GATE during the 100 ns edge.
       Undershoot is 113 to 175 mV at every corner but ff_125_1v98, where the 0.1 mA
       start is out of regulation (R1).
     - step bench at every corner.
   * - R8
     - tt, no load: the plan's current budget sums to 72 to 79 uA.
     - Margin on iq.
     - Tail 20 uA, divider 45 uA (raised to lift p2 at light load), reference leg 5 uA
       and the IBIAS input 5 uA: 74.9 uA.
     - iq bench.
   * - R9
     - CI time of the whole run.
     - CI time.
     - The whole CI run took 53 s on 8 cores. No planted fault exists yet, and the
       dc rows share their runs.
     - CI wall time, recorded in the README.
   * - S1
     - Re-enable before VOUT has decayed (0.1 mA, EN low for 0.35 us, VOUT near 1.0 V):
       an inverter on VOUT would leave MIL floating while M_z has no bias.
     - Breaks wake_peak or wake_time in that case.
     - The keeper is always fitted (no VOUT inverter). A rewake bench re-enables at
       VOUT near 1 V and is held to the wake-up limits at 0.1 and 2 mA. It meets them
       at every corner but ff_125_1v98 at 0.1 mA, where the settled output is itself
       high (R1).
     - rewake bench at every corner, rows rewake_time and rewake_peak.
   * - S2
     - A CDR burst soon after a load release: VOUT is high, GATE is driven towards
       cut-off, and the next burst's undershoot grows. A record with uniformly drawn
       gaps rarely holds such a gap, and a model whose pass device can sink current
       would hide it.
     - Could let cdr_undershoot pass while the transistors miss.
     - Not built yet: the model must keep the pass current non-negative, the CDR record
       must hold gaps of 0.2 to 1 us on purpose, and model and transistors must also be
       compared on a 1 to 0.1 to 1 mA sequence at the worst gap.
     - Model bench (pending).
   * - S3
     - Power-down with GATE pulled to VIN: the output-side pair devices conduct
       backwards into TAIL, M1 passes it to the mirror, and M4 pulls GATE down against
       the pull-up. GATE latches near 1.58 V and 40 to 190 uA flow from VIN.
     - Broke ipd by two orders of magnitude.
     - A foot switch under the NMOS mirror, in farrail_pd, opens the mirror's sources in
       power-down. The error amplifier and the power-down block gained a port (FOOT).
       ipd is 0.21 uA at ff_125_1v98.
     - pd bench at every corner.
   * - S4
     - The MIL keeper at 20 um (9 kohm) is only 12 to 23 times R_z at 0.1 mA, because
       R_z gm_p spreads from 0.8 to 2.4 over temperature.
     - The keeper would shunt the nulling resistor by up to 8 %.
     - Keeper lengthened to 40 um (16 to 23 kohm, at least 24 R_z). The tail current
       then drops up to 0.46 V across it during wake-up, more than the 0.2 V aimed
       for, and GATE is lifted once by up to 0.15 V when M_z takes over. No sustained
       cycle and no overshoot were seen.
     - wake and rewake benches at every corner.
