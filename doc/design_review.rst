farrail design review
=====================

The plan was reviewed once before any design work, from the specification and the plan
alone, with each case worked by hand from the kit's model cards (R1 to R9). Rows S1 and S2
come from a second reading of the plan, and S3 and S4 from the first simulations. Rows V1 to V5
come from closing the corners, drawing the core and running the crossing corners, and M1 to
M6, D1 and D2 from the model, its CDR record and the datasheet's curves and figures. Rows W1
to W12 come from a review of the design after the model, and X1 to X5 from a review of
revision 2's plan (the current-mirror error amplifier). Rows Y1 to Y10 come from a review of
revision 2 and of the plan for the whole macro, and U1 to U5 from drawing the macro. Figures in
rows up to X5 are from the extracted core in the loop, and in rows Y1 to U5 from the three
extracted leaves, each from ``signoff run signoff/farrail.toml`` unless a row says otherwise;
rows R1 to M6 keep the first cut's figures where they describe what was found then. Row D2's
figures are from the datasheet's line run at tt_25_1v80 on the three extracted leaves.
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
       in the closed loop, where the gate tops out at 1.17 V. Closed as out of reach:
       the design document states the bound (section The bound on window 2), and four
       attempts are recorded on window 2, one record an attempt (pair candidates, a pair
       at W = 80 and L = 8 um, a pass device at W = 240 um, and a pass device at
       L = 0.75 um and W = 450 um). vout_high, function, undershoot and rewake_peak carry
       those records as out of reach. Revision 2 replaced the stage (W1), window 2 now
       has 444 mV at ff_125_1v98 and 1.98 V, and all four rows are met; the records stay
       as the record of the first cut's topology.
     - windows bench, run by ``make sim`` on the schematic (both supplies in one run); dc
       bench at both supply ends with 30 mismatch samples.
   * - R2
     - Wake and tran decks with an ideal 1 mA sink while EN is low drive VOUT far
       negative (a testbench fault).
     - Breaks wake_time and function.
     - Every deck that passes through power-down or wake-up loads VOUT with a kit
       nfet_01v8 mirror fed from the bench rail, which collapses near 0 V. The figures
       script refuses a record in which VOUT goes below -50 mV.
     - wake, rewake, pd, iq and tran benches at every corner; figures script tests.
   * - R3
     - Wake-up at ``ss_-40_1v62``, 1 mA: M_z has no bias until VOUT passes window 4, so a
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
     - Cc = 7 pF sets the UGB; in revision 2 gm1 is held near the first cut's by B I_t
       (X1), and the UGB is 0.76 MHz at ss_125_1v62 and 0.97 to 1.04 MHz at typical.
       PSRR is at least 17.1 dB and PM at least 55.5 deg at every corner.
     - ac bench at every corner, both loads and both supplies.
   * - R5
     - Accuracy: the divider had no share of the error budget, and the systematic error
       near the ends of the gate range was under-counted.
     - Breaks vout_low and vout_high.
     - Divider strings of four 2.85 x 29 um res_high_po units, 330 um2 a string. In
       revision 2 the stage's gain between the gate ends is 178 to 215 and the systematic
       error at the output at most 4.1 mV (X4); the output spans 1.1816 to 1.2221 V at
       3 sigma over every corner and both supplies.
     - dc bench, 30 mismatch samples at every corner and both supplies.
   * - R6
     - tt, 0.1 mA: UGB/p2 of 0.6 leaves PM under the 60 deg stretch.
     - pm_60 (stretch) missed.
     - PM at 0.1 mA is 55.5 to 60.7 deg in revision 2. Lowering UGB would cost PSRR at
       ss_125_1v62, which has 1.1 dB of margin (a 3 uA tail gives 60.6 deg there and
       15.3 dB). Left open as a stretch row.
     - ac bench, pm_60 row.
   * - R7
     - 125 C, 0.1 to 1 mA: the pass device's Vsg step times (1 + C1/Cc) is near 180 mV
       before the first stage recovers.
     - Margin on undershoot.
     - C1/Cc is 0.13. In revision 2 the pass device is W = 500, L = 0.25 um for the
       smaller Vsg step, and the undershoot is 95.6 to 152.2 mV at every corner,
       measured from the settled level before the edge (W4).
     - step bench at every corner.
   * - R8
     - tt, no load: the plan's current budget sums to 72 to 79 uA.
     - Margin on iq.
     - Revision 2: stage 14 uA, clamp sense 4 uA, divider 44 uA, reference leg 5 uA and
       the IBIAS input 5 uA: 72.9 uA.
     - iq bench.
   * - R9
     - CI time of the whole run.
     - CI time.
     - The dc rows share their runs, and each planted fault is aimed at a short check
       (LVS, or the pd bench's ipd row). The crossing corners run outside CI
       (``make crossings``). The last CI wall time is recorded in the README.
     - CI wall time, recorded in the README.
   * - S1
     - Re-enable before VOUT has decayed (0.1 mA, EN low for 0.35 us, VOUT near 1.0 V):
       an inverter on VOUT would leave MIL floating while M_z has no bias.
     - Breaks wake_peak or wake_time in that case.
     - The keeper is always fitted (no VOUT inverter). A rewake bench re-enables at
       VOUT near 1 V and is held to the wake-up limits at 0.1 and 2 mA. It meets them
       at every corner (at most 1.87 us and 1.2213 V).
     - rewake bench at every corner, rows rewake_time and rewake_peak.
   * - S2
     - A CDR burst soon after a load release: VOUT is high, GATE is driven towards
       cut-off, and the next burst's undershoot grows. A record with uniformly drawn
       gaps rarely holds such a gap, and a model whose pass device can sink current
       would hide it.
     - Could let cdr_undershoot pass while the transistors miss.
     - The model's pass current is an EKV curve, never negative. The CDR record places 60
       gaps of 0.2 to 1 us after a release. The model bench finds the worst gap on the
       model (0.3 to 0.5 us) and runs the transistors there. The case is real: at
       ss_125_1v62 the transistors drop 207 mV below their 0.1 mA output, and the model
       189 mV over the record, so cdr_undershoot is missed (M4).
     - model bench at every corner, rows cdr_undershoot and gap_agreement.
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
   * - V1
     - Extraction adds capacitance at GATE, MIL, TAIL, DIO and ZG, and about 0.3 pF of
       wiring between the Miller array's plates, against margins of 6.5 mV on
       undershoot, 1.4 dB on psrr and 0.6 mV on vout_high at ss_125_1v62.
     - Could break undershoot, psrr, pm or vout_high once the core is drawn.
     - Each row's move was estimated before drawing (design document, section Margins
       before drawing) and no size was re-centred. Extracted: GATE-MIL 328 fF, GATE
       42 fF, MIL 148 fF, TAIL 35 fF, DIO 26 fF, ZG 51 fF. Undershoot 174.4 mV, psrr
       17.02 dB, pm 57.8 deg, vout_high 1.2347 V at ss_125_1v62 run at 1.98 V, each
       within the estimate (section After extraction).
     - ``signoff run signoff/core.toml`` (DRC, LVS, extraction and pm on the extracted
       core) and ``signoff run signoff/farrail.toml``, which simulates the extracted core
       in every bench.
   * - V2
     - The ac bench read device parameters by schematic names (``@m.xcore.xea...``).
       Extraction renames the devices, so the probe would end the run with an ngspice
       error on the extracted core.
     - Would void every ac row once the core is extracted.
     - The ac bench probes only nets that the core's layout labels. The operating-point
       prints stay in the zero and windows benches, which ``make sim`` runs with
       ``--schematic`` and which judge no row. Five benches share one fixture include for
       the supplies, reference, bias and decoupling.
     - ac bench in ``signoff run signoff/farrail.toml`` and ``signoff/core.toml``;
       ``make sim``.
   * - V3
     - Crossing corners that the sign-off corners leave out: ss at -40 C and 1.98 V, ff
       at 125 C and 1.62 V, and devices of one end with resistors and capacitors of the
       other.
     - Could hide a block that stops working between the corners.
     - Each block's shortest bench ran once at six crossings with the extracted core. No
       run failed. Only ff_125_1v98_rchigh misses rows, the same window-2 rows as
       ff_125_1v98 (undershoot 207.3 mV, rewake_peak 1.362 V, function 13.5 %,
       VOUT 1.366 V at 1.98 V), listed on the pending list with R1. psrr is thinnest
       there, 16.70 dB against 16. pm_60 misses at 0.1 mA at five of the six crossings
       (58.3 to 59.6 deg), as at the sign-off corners (R6).
     - ``make crossings``, outside CI; its table is the crossing-corners record in doc/.
   * - V4
     - A Tcl error in the layout script stops Magic, which still exits 0, so the previous
       GDS would be judged.
     - Would sign off a core that no longer matches the script.
     - ``make layout`` deletes the GDS before Magic runs and fails when Magic's log holds
       an error or no GDS was written.
     - ``make layout``, run by CI before ``signoff run``.
   * - V5
     - Slips that DRC and the circuit's own topology pass: the pair's cross-connection
       swapped in the ABBA array (layout), or the pass device's n-well tied to VOUT
       (circuit).
     - A wrong core or pass device that the rows would judge as a circuit.
     - Planted faults, each a patch applied to a copy: the inner pair units' drains
       swapped in the layout script (caught by LVS), and the pass device's body on VOUT
       (caught by the ipd row).
     - ``signoff run signoff/core.toml`` and ``signoff run signoff/farrail.toml``, faults
       check.
   * - M1
     - The model's first stage without its swing and slew limits: a linear stage would
       drive GATE beyond what the pair can reach and slew Cc at any rate.
     - A model that hides window 2 and slewing, and agrees with the transistors only
       where nothing limits.
     - The stage's current is a tanh limit, apart for sourcing and sinking, measured with
       the tail fully steered. GATE is held between a floor and a ceiling by a smooth
       clamp, and the ceiling rises with the overdrive as measured at 0.1 and 0.2 V. With
       that, the model settles at 1.3627 V at ff_125_1v98 and 0.1 mA against the
       transistors' 1.3564 V. A ceiling read fully steered gave 1.261 V there.
     - model bench, row model_agreement (worst 3.7 %) at every corner.
   * - M2
     - A pass device that can sink current in the model: after a release the model would
       pull VOUT down through the pass device, which the transistors cannot.
     - Would make the model's recovery and its CDR figure optimistic.
     - The pass current is an EKV curve times an exponential in V_sd, positive for every
       gate voltage. Its gm lies within 6 % of the measured gm_p at 0.1 and 2 mA.
     - model bench; the extraction tests check the fit on known curves.
   * - M3
     - The model's figures are only as good as its parameters, and the parameters come
       from a script.
     - A factor of 2 or a swapped sign in a parameter would go unseen.
     - The extraction has its own tests: known parts give back R1, C1, Cc, C_gd, R_z,
       gm1, the EKV curve and the divider within 1 %, a swapped sign or a missing point
       fails, and the worst gap is found whichever column holds it.
     - ``make test-measure`` (tests of the model extraction), in CI.
   * - M4
     - The CDR record at ss_125_1v62: a burst 0.3 to 0.5 us after a release finds the pass
       device nearly off and VOUT still falling back from the release's overshoot.
     - cdr_undershoot missed in the first cut: 189.2 mV against 180 (206.6 mV on the
       repaired model, W5).
     - Three attempts on the first cut are recorded on the CDR record (divider current up
       by 4 and 15 uA, a pass device at L = 0.35 um). Revision 2 closes the row with the
       release clamp and the shorter, wider pass device (X3): 164.2 mV at ss_125_1v62.
     - model bench, row cdr_undershoot; the attempt records on the CDR record.
   * - M5
     - The model takes only the divider's DC ratio, so a pole at FB is invisible to it.
     - A slip at FB would pass the model's rows while the transistors ring.
     - The worst-gap comparison catches it: with FB's wire load written as 15 pF the
       transistors ring after a release and the comparison fails (19 to 32 % over the
       corners in revision 2). This is the planted fault aimed at the model bench.
     - model bench, row gap_agreement; the faults check in
       ``signoff run signoff/farrail.toml``.
   * - M6
     - A CDR record with its gaps drawn at random over 0.2 to 20 us holds few gaps of 0.2 to
       1 us after a release, which is where the model finds the worst burst.
     - cdr_undershoot would read low.
     - The record's generator places 60 of its 240 gaps after a release between 0.2 and 1 us
       on purpose, spread over the record, and draws the others evenly in log from 0.2 to
       20 us with a fixed seed. The model bench finds the worst gap at 0.3 to 0.5 us, inside
       the placed range.
     - ``make cdr`` (the record's generator) and the model bench's run of the record.
   * - D1
     - Supply rejection above the loop's unity-gain frequency: at 2 mA and tt_25_1v80 it is
       2.0 dB at 1 MHz and 3.1 dB at 10 MHz, and near 3 MHz supply ripple reaches VOUT
       amplified by about 0.8 dB.
     - No limit of the specification (supply rejection is specified at 100 kHz), but a
       user feeding the regulator from a switching supply must know it.
     - Reported in the datasheet as characterisation, with the curve from 10 Hz to 10 MHz.
       No change was made, since the row at 100 kHz holds at every corner.
     - ``make datasheet`` (the psrr testbench of the datasheet, at tt_25_1v80).
   * - D2
     - The line reading took each level 7.5 ns into the supply's edge, where VOUT had moved.
     - Datasheet line regulation -3.1 mV/V, not -0.26.
     - Levels are means over the settled window, ended half an edge early.
     - measure_test.tcl; ``make datasheet`` (line).
   * - W1
     - ff_125_1v98, 1.98 V, 0.1 mA: VOUT 1.353 V, loop gain 27.9 dB, supply rejection
       -0.4 dB; ss_125_1v62 run at 1.98 V heads the same way.
     - vout_high, function, undershoot and rewake_peak (out of reach for the first cut).
     - Revision 2: a current-mirror error amplifier whose output reaches VIN - Vdsat_p.
       At ff_125_1v98, 1.98 V and 0.1 mA the loop gain is now 65 dB and the rejection
       19.6 dB; every row is met at every corner (design document, sections The error
       amplifier and Swing windows).
     - dc, tran, ac, step and rewake benches at every corner and both supplies.
   * - W2
     - Figures taken where the loop does not regulate: pm 78.4 deg at ff_125_1v98 with the
       stage at its top, rewake_time settling to 1.353 V, iq never reading VOUT.
     - A row can pass on a broken circuit.
     - The ac, wake, rewake and iq figures are refused unless VOUT is within 3 % of
       1.20 V at the operating point that they measure, with the VOUT seen in the message.
     - ac, wake, rewake and iq benches; figures script tests hold a case on each side of
       the band and one just inside.
   * - W3
     - Power-down: the macro sank the 5.18 uA bias from an ideal bench source, and ipd
       counted VIN alone.
     - ipd read 0.21 uA where the macro drew 5.4 uA.
     - The bench bias is a kit PMOS mirror on the bench's 1.8 V rail. farrail_pd opens
       IBIAS (the bias diode and the reference leg sit on the switched FOOT) instead of
       shunting it, and ipd counts VIN and IBIAS: 0.21 uA at ff_125_1v98.
     - pd bench at every corner.
   * - W4
     - The step's undershoot was read from VOUT at 10 % of the load rise, about 2 mV below
       the settled level.
     - Undershoot margin overstated.
     - Step and release are measured from the level just before the load moves; the
       model bench takes the same procedure.
     - step bench; figures script tests with a known answer for a rise and a fall.
   * - W5
     - The model read 6 to 9 % low after a release; the CDR attempts were judged on it.
     - cdr_undershoot's margin and its attempts.
     - The pass device is fitted from 2 uA to 2.2 mA with a mobility term, with the stage's
       lag, the core's FB capacitance and a GATE capacitance that falls as the pass device
       turns off. gap_agreement is 0.1 to 1.6 % on revision 2; the signed errors are
       printed beside the step, gap, release and CDR figures.
     - model bench, rows gap_agreement and cdr_undershoot.
   * - W6
     - The slew current was read at 0.2 V of overdrive and the load fixed at 200 pF.
     - Model figures at the corners.
     - Slew read at 0.5 V of overdrive and checked at 0.4 V; the fixture's MIM array is
       measured at each corner (178 to 224 pF). The model's wake-up slew is within 4.5 %
       of the transistors'.
     - model bench and its tests.
   * - W7
     - The model's planted fault (FB's load written as 15p) moved no figure of the model.
     - Fault coverage.
     - A fourth tail unit's drain left off TAIL, in the schematic and the layout alike (so
       LVS still matches): the model's gm1 and slew currents fall, and supply rejection
       reads 15.2 dB at ss_125_1v62. The FB slip stays.
     - faults check of ``signoff run signoff/farrail.toml``, rows psrr and gap_agreement.
   * - W8
     - The equations were compared with simulation at tt only, with no tolerance, and the
       zero was inferred.
     - "Show that the simulated figures follow them."
     - The model bench compares UGB, p2, the zero with MIL shorted and with M_z in place
       (both measured) and SR at every corner and both loads against a 15 % tolerance.
       UGB, SR and the shorted zero hold everywhere, p2 everywhere but ``ss_-40_1v62`` at
       0.1 mA (16 %). The first-order zero with M_z in place misses, because R_z gm_p is
       close to 1 there; what remains lies at 30 MHz or more.
     - model bench prints; design document, section Equations against simulation.
   * - W9
     - met2 bands crossed the pair's gates unequally (9.7 against 14.4 um2), a systematic
       offset that no model sees ("Effects of metal coverage on MOSFET matching").
     - Offset.
     - The bands over the pair run across all six units, dummies included: 7.20 um2 of
       met2 over every unit's channel.
     - layout script; LVS and DRC in ``signoff run signoff/core.toml``.
   * - W10
     - Extraction counted met4 over the MIM plate as 0.29 pF of extra Miller capacitance,
       and pm was quoted with it.
     - pm margin.
     - The top plates are contacted through 3 um strips; the extra capacitance is now
       55.9 fF, and pm is quoted on that extraction (55.5 deg worst; 56.4 deg with full
       plates).
     - ``signoff run signoff/core.toml`` (pm on the extracted core).
   * - W11
     - The datasheet offers no characteristics table, absolute maximum ratings, dropout,
       EN thresholds or IBIAS compliance, and hides supply-rejection peaking.
     - An integrator cannot design with it.
     - Not built in this revision; the datasheet keeps its present form, regenerated from
       the last run. The item stands on the pending list (datasheet_form).
     - ``make datasheet``; pending list.
   * - W12
     - ``make sim`` printed signoff's "on the schematic" for every row; without PDK_ROOT,
       ``make layout`` deleted the GDS and failed with an opaque Magic error.
     - Figures' sources; a lost build.
     - ``make sim`` labels every figure with its netlist (extracted core, schematic or
       model), and ``make layout`` checks PDK_ROOT, the magicrc and Magic before it
       touches build/.
     - ``make sim`` and ``make layout`` by hand.
   * - X1
     - Revision 2 as first written scaled gm1 by the weak-inversion rule; with B I_t of
       20 uA, gm1 would rise 1.4 to 1.7 times and pm fall to 48 to 53 deg.
     - pm.
     - B I_t read from the drawn pair's gm/Id curve: 12 uA (B = 3, I_t = 4 uA) gives
       gm1 of 74 to 110 uS over the corners; wake, re-wake and the release were run again
       (wake at most 1.79 us).
     - windows bench (gm/Id table); ac, wake and rewake benches.
   * - X2
     - Every path of the stage runs through mirror nodes.
     - pm.
     - The phase budget was written first: the sum of UGB/p over DIP, DIN and PMIR is
       0.17 to 0.23 against the 0.14 budgeted, not met, because shorter mirror units spread
       the output and raise the noise past their own budgets (design notes). pm is 55.5 deg
       or more on the extracted core. The doublet's pole and zero nearly coincide (10.3 and
       10.4 MHz at ss_125_1v62) and the loop gain at ss_125_1v62 and ``ff_-40_1v98`` shows no
       step.
     - windows bench (mirror poles); ac bench at every corner.
   * - X3
     - Revision 2 did not touch the burst after a release at ss_125_1v62; the shorter pass
       device alone gave 183.8 mV on transistors.
     - cdr_undershoot.
     - Levers judged on transistors at the worst gap: the pass device at W = 500,
       L = 0.25 um, and the release clamp (farrail_clamp), idle in regulation and off in
       power-down, with its own loop at 52 deg or more. A gate ceiling was tried as an
       ideal element and gave little once the clamp was in. Worst gap on transistors
       161.1 mV, CDR record on the model 164.2 mV.
     - model bench (gap rows, record); clamp bench (row clamp_pm); iq, vout_low and
       vout_high unchanged in regulation.
   * - X4
     - The turnaround copy's drain sits at 0.4 to 1.0 V against its diode's 0.6 to 0.7 V.
     - Accuracy budget.
     - No cascode (it has no headroom at ``ss_-40_1v62``, 1.62 V): the PMOS diode is a
       pfet_01v8, so the stage balances at VIN - Vsg(PMIR), which follows the pass gate's
       range. The offset at the gate ends is 0.24 to 2.04 mV at FB, at most 4.1 mV at the
       output.
     - windows bench (offset at each gate end, both supplies); dc bench.
   * - X5
     - The plan claimed better supply rejection from the PMOS copy; at 100 kHz it is worth
       about 0.1 dB.
     - None (a claim).
     - Claim dropped; the design document gives the rejection as ``|1 + T|``.
     - ac bench, row psrr.
   * - Y1
     - VIN ramped from 0 with EN tied high and VREF already at 0.60 V, 0.1 mA: VOUT peaked
       at 1.340 V (10 us ramp) and 1.481 V (1 us) at ff_125_1v98, because the loop holds
       GATE low until VOUT reaches 1.2 V and then has to slew it through Cc.
     - Breaks wake_peak's limit in a common use (EN tied high).
     - Undervoltage lock-out (farrail_uvlo, in the core): a VIN divider against VREF holds
       ENI low until VIN reaches V_on (1.458 to 1.562 V at 3 sigma of 30 samples over the
       corners), with 73.5 mV of hysteresis or more. It is biased only while EN is high,
       draws about 1.4 uA at tt_25_1v80, and a missing VREF keeps the regulator off (VOUT
       under 16 mV with VREF at 0 V, schematic). The regulator then wakes as from an EN
       edge; the power-up peak is 1.291 V at worst (ff_125_1v98, 0.1 mA, 10 us ramp), under
       the limit but above the 1.26 V target, because VIN still rises during the wake-up.
     - powerup bench (row powerup_peak: 1, 10 and 100 us ramps, 0.1 and 2 mA, both supply
       ends, every corner); uvlo bench (rows uvlo_on_low and uvlo_on_high at 3 sigma of 30
       samples, uvlo_hysteresis).
   * - Y2
     - In power-down FOOT floated and DIP and DIN rose to 1.4 to 1.7 V from IBIAS, so at the
       enable edge every NMOS copy conducted at once: the clamp sank 131 to 421 uA with
       VOUT near 0 V, GATE was slammed and MIL swung to -0.99 V.
     - A glitch at every wake-up.
     - DIP and DIN are parked at VSS by two minimum switches on the inverted internal enable
       (ENIB). The current that the core sinks from VOUT at the enable edge is now 17 uA or
       less (schematic), and MIL's lowest is -0.223 V or higher.
     - wake and rewake benches (rows mil_min and rewake_mil_min, at least -0.3 V; figure
       core_sink_peak_ua printed).
   * - Y3
     - The clamp's onset at ff_-40_1v98 over 30 samples was 46.6 +- 11.0 mV above the settled
       output, 13.5 mV at mean - 3 sigma, and one seed fired 62 uA on a 1 us line step.
     - The clamp entered the regulation band.
     - A sixth, narrow threshold unit (XKT6, w = 1 um) raises the onset to 83 to 111 mV
       nominal (schematic; a full sixth unit doubled it), and to 53.0 mV or more at
       mean - 3 sigma. The sense copies' drains are not matched to their diode, because the
       extra threshold alone gives the margin.
     - onset bench (row clamp_onset, mean - 3 sigma of 30 samples at 1.98 V, every corner);
       clamp bench (row clamp_pm); model bench (gap_agreement).
   * - Y4
     - EN's threshold ran from 0.76 to 0.99 V with no hysteresis, the first inverter drew
       6.4 uA from VIN with EN at 1.62 V and VIN at 1.98 V, and 0.225 um2 of gate on EN breaks
       the antenna rule past about 125 um of chip-level met2.
     - Integration.
     - The EN inverter is l = 1 um on both sides (0.36 nA with EN 0.36 V below VIN at
       ff_125_1v98), and a diode_pw2nd_05v5 antenna diode sits on EN inside the
       core. VIL and VIH run from 0.60 V (ss_-40_1v62, 1.62 V) to 0.78 V (ss_125_1v62,
       1.98 V). The input has no hysteresis, so EN must be driven with clean edges.
     - en bench (row en_current at both supply ends; vil_v and vih_v printed); DRC and LVS
       of the core.
   * - Y5
     - Line steps of 0.36 V with 100 ns edges at ff_-40 move VOUT by +243 / -187 mV at
       0.1 mA; the datasheet shows tt at 1 mA only.
     - None in the specification's rows; the datasheet hides the worst case.
     - Taken with the product datasheet, which gives line transients at every corner; until
       then the datasheet keeps its present form.
     - Pending list (datasheet_form).
   * - Y6
     - Noise 166.8 uV at tt, with the NMOS mirrors carrying 84 %.
     - Stretch margin (budget 150 uV, now 170 uV).
     - The mirrors are not lengthened, because the mirror nodes already use more of the
       phase budget than planned (X2). The figure, 166.8 uV, stays under the 170 uV
       budget.
     - noise bench (row noise, stretch).
   * - Y7
     - The NMOS diodes XM3 and XM4 sat one slot off their copies' centroid; XM83, XMT4, XMPR5
       and XKT5 had less met2 over their gates than their partners; risers crossed XM51 and
       XKS2.
     - Tens of uV of offset each.
     - The load row is DN0 XM51 XKS1 XKS2 XM3 XM52 XM53 XM61 XM4 XM62 DN1, so XM3 sits at
       the centroid of its copies (slots 1, 5, 6) and XM4 of its own (7, 9). The met2 bands of
       the PBIAS row, the PMOS mirror and the loads run from dummy to dummy, and every met3
       riser runs in a gap between two units.
     - LVS of the core (signoff run signoff/core.toml); layout script.
   * - Y8
     - About 31 fF of the 56 fF extracted between GATE and MIL is metal 4 over the MIM top
       plate, which Magic stacks below the MIM layer.
     - pm quoted about 0.1 deg low.
     - Stated in the design document, section The drawn core; the figures are left as
       extracted.
     - ``signoff run signoff/core.toml`` (pm).
   * - Y9
     - The replica M11 was one isolated w = 5 finger while the pass device was 50 fingers of
       w = 10 in one diffusion.
     - R_z tracking of 1/gm_p unverifiable after layout.
     - The pass device is 100 fingers of w = 5 in two rows, and M11 is finger 26 of the upper
       row (farrail_pass, drain on its own port RN), with an off finger (XMD) sharing its
       drain strip. Both are in the schematic and LVS holds them.
     - ``signoff run signoff/pass.toml`` (DRC, LVS, undershoot); every row of
       signoff/farrail.toml with the extracted pass device.
   * - Y10
     - Only the core was drawn and its ports were interior labels; a LEF from the GDS alone
       has no pins.
     - Nothing for an integrator to place.
     - The pass device, the divider and the top cell are drawn (layout/pass.tcl, div.tcl,
       farrail.tcl), every pin on the cell's edge, VIN and VOUT strapped on met3 and met4
       for 3.5 mA at 125 C, and the LEF written from the top's own Magic session and
       committed under views/.
     - ``signoff run`` on signoff/pass.toml, div.toml and macro.toml (DRC, LVS, LEF,
       undershoot on the fully extracted macro, [[rebuilt]] on the LEF).
   * - U1
     - The divider's estimated FB load (CWF), which a planted fault wrote as 15p, is gone
       once the divider is drawn, since LVS refuses an ideal capacitor in a drawn cell.
     - Fault coverage.
     - That fault is replaced by a slip in the drawn divider, in its schematic and layout
       alike: the foot of the lower string tied to the wrong end of its last unit, which
       leaves three units below FB and VOUT near 1.4 V.
     - [[fault]] divider_foot_on_wrong_end (caught by function_tt).
   * - U2
     - The pass device's p-tap ring had no metal path to VSS (the cell has no ground port),
       so it reached VSS only through the substrate.
     - Latch-up guard weakened.
     - The top cell ties the ring's bottom side to its VSS column.
     - DRC and LVS of the macro (``signoff run signoff/macro.toml``).
   * - U3
     - With one of the pass device's two VIN sheets strapped, the far row's current runs
       round a 2.2 um bar inside the cell and the drop there reaches about 1.3 mV.
     - Exceeds the 1 mV drop budget.
     - The top cell carries both sheets to a 3 um met3 bar on the right edge, which is the
       VIN pin.
     - DRC, LVS and LEF of the macro.
   * - U4
     - signoff/farrail.toml joins the extracted leaves with the schematic's top cell, so the
       top-level wiring (GATE, FB and RN across the channel, the VIN and VOUT straps) is in no
       row there.
     - A row could pass without the top's wiring.
     - The load-step row is judged on the fully extracted macro in signoff/macro.toml, and
       its figure is compared with farrail.toml's in the README.
     - ``signoff run signoff/macro.toml`` (undershoot).
   * - U5
     - The lock-out's tail devices (pfet_01v8, w = 0.42, l = 20 um) fall in a bin whose Pclm
       is negative at ss; ngspice's model check refuses it, and signoff's runs, which skip
       the check, simulated it anyway.
     - The lock-out's bias at the slow corners rested on an invalid model.
     - The tail is w = 0.5 um, a bin that passes the check at every corner; the operating
       point of the whole macro at ss_-40_1v62 and ss_125_1v62 was run once with the check
       on, with no error.
     - uvlo and powerup benches; a stand-alone operating point with the model check on (by
       hand, outside CI).
