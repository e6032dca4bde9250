LEAN design review
==================

Every review of LEAN's plan and of its changes, finding by finding: the failing case, its
severity, the fix or the reason for none, and the test or run that covers it with its
result. Reviewers were given only the requirements and the plan or change under review.
Results are schematic runs of ``signoff sim signoff/lean.toml ... --schematic`` at the
corners tt (0.9 V, 27 C), ss_cold (0.8 V, 0 C) and ff_hot (1.0 V, 70 C) on commit d87ab4c
and its trimstep fix unless a row says extracted, in sections 1 to 4; the extracted results are
in the README's results table. Sections 5 and 6 give the results of ``signoff run
signoff/lean.toml`` on the circuit of commit 91f086a (lean_ea extracted, lean_iref and
lean_pass schematic) unless a row says schematic.

1 Review of the plan
--------------------

Three reviewers read the first plan, each hunting one kind of fault.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - F1
     - No load, every corner: MP carries only leakage, its output pole falls under the
       crossover and the NMC pole pair loses its damping.
     - Blocks rows
     - IMIN (VBN sink on VOUT) as MP's floor; no load is the compensation design point.
     - Rows pm_noload, gm_loop, noload_still. Met: phase margin 75 deg or more with no
       load, gain margin 15.8 dB or more (ss_cold), VOUT still to 1 uV.
   * - F2
     - 1 to 200 uA in 100 us: at 1 uA MP is in weak inversion and G must fall about
       70 mV/us; a 10 to 20 nA pull-down gives 90 to 120 mV of undershoot.
     - Blocks a row
     - First cut: exponential pull-down. Now: stage 2's tail grows with MP's current (see 4).
     - Row undershoot. Met: 25.4 mV at worst (ss_cold), row 80 mV.
   * - F3
     - MP sized at tt: at ss 0 C, 0.8 V it cannot carry 200 uA; at ff 70 C it leaks.
     - Blocks rows
     - MP lvt W 400, L 0.45; G's pull-up reaches VIN; MDIS and (now) the leak sink take
       MP's leak.
     - Row mp_drive: 261 uA at ss_cold (row 250). At the sf 0 C, 0.8 V crossing it reads
       131 uA (see the crossing record); the regulator still holds 200 uA there.
   * - F4
     - The trim step follows U_T: +14 % at 70 C.
     - Costs margin
     - No tracking leg (no temperature-independent voltage in the block); the untrimmed
       sigma was cut to 1.6 mV instead, so a 3 sigma code stays within +-3.
     - Rows trim (met, 1.91 mV worst of 90 samples) and trim_step (1.79 to 2.27 mV a code,
       band 1.7 to 2.3).
   * - F5
     - Offset sigma sized from vth0 alone: near 8 mV against the 9 mV row.
     - Costs margin
     - lean_ota resized from a share run of lean_ota alone (design notes 2.3).
     - Row offset_sigma. Met: 1.35 to 1.73 mV over 30 samples.
   * - F6
     - With the pair's gates on VSS its source falls under the folding nodes' floor at
       ff 70 C.
     - Blocks rows
     - Pair W/L chosen so S stays in the window at every corner (no replica).
     - Rows fold_window, pair_window. Met: 26 mV and 76 mV or more.
   * - F7
     - startup and iq would pass a regulator that never came up.
     - Blocks rows
     - startup measures settling to VREF; iq prints only while regulating and still.
     - Planted faults startup_cut and mp_gate_vin, caught by ``signoff run``.
   * - F8
     - The noise floor alone is about 142 uVrms against the 150 uVrms stretch row.
     - Stretch
     - A larger Cc1 lowers the band.
     - Stretch row noise: 116 to 134 uVrms, met. Each device group's contribution in the
       design notes (2.7).

2 Second review of the plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - Case 1
     - No load: a three-node model gives three unity crossings, the last at -40 deg, so
       the loop rings although the first margin looks fine.
     - Blocks rows
     - The stb bench judges every unity crossing and gives the gain margin above the first.
     - Rows pm_noload, gm_loop, noload_still at every corner. Met (see F1).
   * - Case 2
     - Overshoot on the 200 to 1 uA release: 141 mV at tt in the first design deck.
     - Blocks a project row
     - Stage 2's pull-up grows with its tail (see 4).
     - Row overshoot, VREF 0.4 and 0.7 V. Met: 33.8 mV at worst (ff_hot, VREF 0.4 V).

3 Review of the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - Trim row 7.1 mV at ss_cold sample 25: I_u and g_mb came through different mirrors,
       one with m = 47.
     - Blocks a row
     - I_u from a leg of the tail's own device into a diode of 19 units, unit sinks as
       separate instances.
     - Row trim at three corners, 30 samples: 1.91 mV at worst (row 4 mV).
   * - R2
     - G's drive too weak both ways: undershoot 79.8 mV, overshoot 109 mV, MDIS does not
       clamp at cold.
     - Blocks rows
     - Adaptively biased push-pull stage 2 (reviewed first, section 4).
     - Rows undershoot (25.4 mV), overshoot (33.8 mV); target 64 mV met at every corner,
       VREF 0.4 and 0.7 V.
   * - R3
     - VIN 0.8 to 1.0 V in 10 us moves VOUT 175 to 203 mV.
     - Blocks a project row
     - Stage 2's pair is referred to VSS (O1 against VBN); lean_ota's mirror cascoded.
     - Row line_step (100 mV): 4.6 to 6.9 mV.
   * - R4
     - Quiescent current at 70 C is leakage: 3.3 uA at ff, 11 uA at fs 0.8 V.
     - No row
     - No row bounds it; the crossing record and the datasheet give it.
     - ``make crossings``: 4.9 uA at ff 70 C 1.0 V, 12.5 uA at fs 70 C 0.8 V, 127 nA at tt
       (design notes 9.1).
   * - R5
     - Crossings close to rows (line regulation 4.5 mV at sf 0 C, 0.8 V).
     - Costs margin
     - Every crossing run once outside CI; misses listed in the pending list.
     - ``make crossings``: line regulation 0.11 mV at worst (ss_cold). Missed: o1_window
       -41.8 mV and mirror_window -11.7 mV at fs 70 C 0.8 V, mp_drive 131 uA at sf 0 C
       0.8 V, undershoot from no load 206 mV (design notes 9.2 to 9.4).
   * - R6
     - The project's own runner and table parser repeated the sign-off; two document
       folders.
     - Process
     - Block benches are benches of signoff/lean.toml; ``make`` prints signoff's table;
       one doc/ folder.
     - ``make`` on a fresh clone.
   * - R7
     - A G drive resting at tens of nA each way makes g_m2 exceed g_mP with no load.
     - Blocks rows
     - Stage 2's tail rests at a few nA with no load and grows with MP's current.
     - Rows gm_loop (15.8 dB at worst), pm_noload (75 deg).
   * - R8
     - The line step's path is stage 2's PMOS input with its source on VIN.
     - Blocks a project row
     - NMOS pair on O1 against VBN.
     - Row line_step (see R3).
   * - R9
     - The trim residual left out the step's temperature error: 6.0 mV at ff 70 C for a
       3 sigma sample.
     - Blocks a row
     - Untrimmed sigma 1.6 mV (the sigma route, design notes 3.7).
     - Row trim (see R1); the three worst samples split in the design notes.
   * - R10
     - The VIN term of the trim residual: half of 2.65 mV at ss 0 C.
     - Costs margin
     - Line regulation under 1 mV.
     - Row line_reg: 0.12 mV at worst.
   * - R11
     - The block shares of the current budget added to 130 nA against 125 measured.
     - Process
     - Each share measured once (design notes 7.1).
     - Row iq: 127 nA at tt (row 150, target 140).

4 Review of the stage-2 change
------------------------------

The proposed stage 2 (an NMOS pair on O1 against VBN with an adaptive tail sensing MP, 3:1
push-pull mirrors on G), lean_ota's cascode mirror and the new Cc1 and Cc2 were given with
the requirements to one fresh reviewer, who ran its own ngspice decks (schematic, nominal
corners, no mismatch). Its faults and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - S1
     - A 0 to 200 uA step from no load: 170 mV of undershoot at tt, 258 mV at ss 0 C with
       VREF 0.4 V; the tail is only a few nA with no load.
     - Costs margin
     - Not fixed: three boosts tried (design notes 4.9), each costs its standing current in
       iq. The case is kept as a row and listed.
     - Row undershoot_noload (80 mV): 180 mV at ss_cold, listed in signoff/pending.
   * - S2
     - At 70 C, VREF 0.4 V, MP's leak holds G at VIN and O1 winds up 77 to 470 mV; from no
       load VOUT falls to -78 mV at ff.
     - Costs margin
     - Leak sink in lean_pass (replica of MP at VSG = 0, mirrored 20 times), MDIS halved.
     - Row undershoot at ff_hot, VREF 0.4 V: 37.7 mV (design copy); from no load 56 mV.
   * - S3
     - No-load gain margin 3.1 to 4.4 dB at VREF 0.4 V (ss and sf 0 C).
     - Costs margin
     - Three floor units in the tail; with the resized lean_ota.
     - stb at VREF 0.4 V: 11 dB at ss_cold and sf 0 C (design copy); row gm_loop 15.8 dB.
   * - S4
     - The diode-side cascode leaves saturation at 70 C; mirror VSD differs by up to 23 mV.
     - Costs margin
     - ML two 10/20 in series, MLC 32/1 (design notes 2.5).
     - New row mirror_window: 19 mV or more at every corner.
   * - S5
     - The tail mirror runs in triode from moderate load up; the sense branch carries 40 %
       more than the tail can use.
     - Cosmetic
     - Not fixed: the pair's source bounds the tail at high load, as the clamp was meant to;
       ground current at 200 uA is 1.1 to 2.7 uA.
     - None.
   * - S6
     - An ideal current-sink load gives a false DC solution at 200 uA with VREF 0.4 V.
     - Bench
     - The stb and noise benches' loads collapse below about 0.1 V; transients start from a
       VIN ramp.
     - Rows pm, gm_loop: every run found the regulating operating point.
   * - S7
     - The proposed netlists were hand-edited after export; stage 2 had no schematic.
     - Process
     - lean_ota.sch edited, lean_stage2.sch drawn in xschem.
     - ``make netlist``.

5 Review of the built design (revision 4 of the plan)
-----------------------------------------------------

The review of the design that met the specification found R12 to R23, and a fresh reviewer of
revision 4 found T1 to T3. This change builds those that concern the circuit as it stands. R16
and T1 belong to the enable (issue 12), and R17 to R19, R21, R22 and T3 to the regulator drawn
whole (issue 13); their rows stand in neither configuration yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R12
     - lean_stage2.sch and lean_trim.sch were typed out by scripts: devices on a grid
       joined only by labels.
     - Process
     - Both drawn in xschem with wires, the reasons beside the devices; the three scripts
       deleted.
     - ``make netlist``; the sorted netlists equal the typed-out ones device for device
       (design notes 12.1). ``signoff run signoff/lean_ea.toml``: LVS matched.
   * - R13
     - VIN ripple amplified near 1 MHz: -6.3 dB at 794 kHz (tt, 10 uA), near -9 dB at
       3.5 MHz (ff_hot, 200 uA).
     - Project row
     - Cause split (design notes 13.3): the loop that Cc1 closes through stage 2, G and MP,
       and MP as a source follower above the crossover. Three attempts with a cascoded
       pull-down and a feed-forward capacitor, none adopted.
     - Rows psrr_peak -9.24 dB (ff_hot, 200 uA) and psrr_10khz 29.3 dB (ss_cold, 200 uA),
       missed and listed in signoff/pending.
   * - R14
     - iq 127 nA at tt, the thinnest margin of every binding row.
     - Costs margin
     - lean_ota at half current and width, the trim leg and sense scaled, MDIS 60 um, a
       cascoded leak replica (design notes 7.3); the floors IMIN and the sink kept.
     - Row iq: 95.5 nA at tt (target 100 nA). Stretch row 80 nA missed, listed, with its
       attempts (design notes 7.5).
   * - R15
     - 4.9 uA at ff_hot, most of it not MP's own leak (MDIS, stage 2's tail copying MPS).
     - Project row
     - MDIS 60 um, sense 1/33, the replica's VSD following MP's (design notes 7.3, 7.4).
     - Row iq_hot: 2.53 uA against 2.5 uA, missed and listed with four attempts and the
       longer MP's run (design notes 7.4, 7.6). Row leak_balance 240 nA at ff_hot;
       232 nA or more at ff and fs 70 C, both supplies and VREF (crossing record).
   * - R16
     - No off state.
     - Feature
     - Enable issue (issue 12).
     - Not built.
   * - R17
     - The power-up figure holds for its bench load only.
     - Datasheet
     - Hard-block issue (issue 13).
     - Not built.
   * - R18
     - The clamp (MDIS) has no datasheet figure.
     - Datasheet
     - Hard-block issue (issue 13).
     - Not built.
   * - R19
     - lean_pass, lean_iref and the top are not drawn.
     - Process
     - Hard-block issue (issue 13).
     - Not built.
   * - R20
     - No load, ss_cold: noise 276 uV at 50 pF, ripple amplified near 10 kHz, loop gain
       back above 0 dB at 10 pF.
     - Project rows
     - Rows over 10 to 200 pF at VREF 0.4 and 0.7 V added before the cut; lean_ota at half
       current halves the crossover (design notes 13.1, 13.2).
     - Rows pm_cload 67.2 deg, gm_cload 11.4 dB, crossings_cload 1: met.
       psrr_peak_noload -7.39 dB (ss_cold, 10 pF, VREF 0.4 V) missed and listed; stretch
       row noise_noload 334 uV missed and listed.
   * - R21
     - The trim step shrinks at VREF 0.4 V.
     - Costs margin
     - Hard-block issue (issue 13).
     - Not built.
   * - R22
     - Transients are stated at one load and 50 pF.
     - Datasheet
     - Hard-block issue (issue 13).
     - Not built.
   * - R23
     - ``make`` failed on a fresh clone when a listed row missed at tt.
     - Process
     - ``make`` succeeds with the table and its misses marked, and fails when a row gives
       no value or signoff sim errs.
     - ``make`` in the fresh clone of the CI run (README section 4). Both paths were run
       when the target was written: a bench made to print no value makes ``make`` fail.
   * - T1
     - EN rising with VIN up does not restart the reference.
     - Blocks a row
     - Enable issue (issue 12).
     - Not built.
   * - T2
     - The only route to 100 nA cut the floors below their design conditions; the built
       design missed at 10 and 200 pF with no load.
     - Blocks rows
     - Cut taken from lean_ota, stage 2 and lean_pass's non-floors; rows at the range's
       ends; a leak-balance bench.
     - gm_cload 11.4 dB, crossings_cload 1 (see R20). leak_balance met (see R15).
   * - T3
     - The drawn pass device would take CI past 20 minutes.
     - Process
     - Hard-block issue (issue 13).
     - Not built; this change's CI time is in the README.

6 Review of the current-budget change
-------------------------------------

The change of design notes 7.3 (lean_ota at half current and width, the trim leg and diode,
the sense at 1/33, MDIS at 60 um, the cascoded leak replica) was given with the
requirements to one fresh reviewer after it was built; the reviewer did not read the design
notes. It ran single benches of the sign-off on the extracted core and its own scratch decks
on the schematics (tt, ss_cold, ff_hot and the fs and sf crossings), but not the whole of
``signoff run``, the model or noise benches, or mismatch of the leak replica. Its faults and
what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - C1
     - iq at ff_hot, VREF 0.7 V: 2785 nA against iq_hot's 2500 nA; the sink took 1.26
       times MP's leak there.
     - Project row
     - The replica's cascode repaired (C3), 21 copies for 24 (design notes 7.6).
     - Row iq_hot: 2.53 uA, missed and listed with four recorded attempts.
   * - C2
     - psrr_peak -9.2 dB (ff_hot, 200 uA), psrr_peak_noload -7.4 dB, psrr_10khz 29.3 dB,
       none of them listed; G peaks 7.8 dB over VIN at 800 kHz.
     - Project rows
     - Listed with three recorded attempts (design notes 13.3). A capacitor from G to VIN,
       the reviewer's proposal, moves the inner loop as one to VSS does and leaves the
       peak below 0 dB (13.3).
     - Rows psrr_peak, psrr_peak_noload, psrr_10khz in signoff/pending.
   * - C3
     - fs 70 C, 0.8 V, VREF 0.4 V, no load: VOUT 7.5 mV high with G at VIN; the replica's
       cascode MPC in triode, the leak bench's surplus 17 nA.
     - Blocks a row
     - MNL and MLK on nfet_01v8_lvt 8/4, 21 copies (design notes 7.6); the leak bench at
       fs 70 C, 0.8 and 1.0 V joins the crossing record.
     - Leak surplus 232 nA or more at ff and fs 70 C, both supplies, VREF 0.4 and 0.7 V;
       VOUT 1.2 mV under VREF at fs 70 C, VREF 0.4 V (schematic, design notes 7.6).
   * - C4
     - 20 diode units: least trim step 1.751 mV at ss_cold against 1.7; the code range at
       tt is -31.4 to +29.5 mV.
     - Costs margin
     - Not changed: 19 units would put ff_hot's greatest step near 2.44 mV (the reviewer's
       estimate) against 2.5, so either count leaves about 3 % on one side. The datasheet
       gives the range per corner.
     - Rows trim_step_min 1.75 mV, trim_step_max 2.32 mV, trim_step 1.77 to 2.28 mV: met.
   * - C5
     - The trim, reg and offset benches read at 2.5 to 3 ms while the loop settles with
       about 0.43 ms at ss_cold: at code +15 the reading is 1.1 mV short and not still.
     - Bench
     - The reg, offset and trim benches read VOUT from 4.5 to 5 ms (was 2.5 to 3 ms). The
       offset record at ss_cold met the same fault: two of 30 samples were not still at
       3 ms (``make statistics``).
     - ``make statistics``: every sample of the offset and trim runs measured at tt,
       ss_cold and ff_hot; rows trim and offset_sigma in the CI run.
   * - C6
     - undershoot_noload reads 213.6 mV (VREF 0.7 V) and 247.1 mV (VREF 0.4 V), worse than
       the pending list said.
     - Listing
     - Pending figures brought up to date.
     - signoff/pending.
   * - C7
     - The release from 200 uA to no load overshoots 68.3 mV (ff_hot, VREF 0.4 V); no row
       covered it.
     - Costs margin
     - The overshoot row runs from no load as well as from 1 uA.
     - Row overshoot: 73.8 mV at worst (ff_hot, from no load, VREF 0.4 V), met.
   * - C8
     - sf 0 C, 0.8 V: lean_ota's tail has 124 mV of VSD, at its 4 U_T + 30 mV floor, and
       the cascode MC2 120 mV, 4 mV under; no row reads either.
     - Costs margin
     - The op bench reads both, under the rows tail_window and casc_window.
     - Rows tail_window 26.5 mV and casc_window 47.9 mV at worst (ss_cold), met. At sf 0 C,
       0.8 V they read -0.5 and -4.9 mV, listed (design notes 9.5).

7 Review of the change of G's drive
-----------------------------------

The review of the cut (R24 to R28) and the fresh review of plan revision 5 (V1 to V5) named
what this change had to do: a wake path on G, the supply-ripple fix designed with it, the
circuit fault caught again by a model figure, and stability shown for every loop through
VOUT. The proposed change (a slope-fired fall path with a threshold of 1.5 times its rest,
a return path of the same form, the cascode MDC with CFF, Cc2 1.6 pF and Cc1 9.1 pF) was
given with the requirements to one fresh reviewer before it was built; the reviewer ran its
own decks on scratch copies of the schematic netlists at tt, ss_cold, ff_hot and four
crossings, with offsets planted on the mirrors, but not psrr, linestep, stb, the extracted
core or VIN ripple. The results are those of ``signoff run signoff/lean.toml`` in ``.ci/run`` in a
fresh clone at commit 42572a4 (lean_ea extracted, lean_iref and lean_pass schematic) unless
a row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R24
     - No load to 200 uA with a 1 us edge, 50 pF: VOUT falls 531 mV at tt; with 100 us
       edges 214 mV at ss_cold.
     - Blocks use
     - Fall path in lean_stage2 (CWD, MWD, MWT, MWA, MWO), sized by the sweep of design
       notes 14.4; return path (CWU, MWU, MWC, MWV, MWH).
     - Row wake_fast: 221.7 mV, met. Row undershoot_noload: 99.5 mV, listed with the
       sweep as its attempts.
   * - R25
     - ota_mirror moves offset_systematic to about -2.1 mV, under its 4 mV.
     - Blocks a fault
     - Row offset_design (lean_ea's offset with no mismatch, 1.5 mV) beside
       offset_systematic; the same patch planted again as ota_mirror_design.
     - Row offset_design 0.642 mV, met; fault ota_mirror_design caught (offset_design
       reads 2.03 to 2.55 mV on the patched copy); ota_mirror and stage2_ratio listed as
       misses.
   * - R26
     - MDIS at 60 um: 1 uA pushed into VOUT lifts it 265 mV at tt; the overshoot row read
       73.8 of 80 mV.
     - Costs margin
     - Recorded: the wake path acts on slopes only, so the clamp is MDIS alone, as before.
     - Clamp bench (``signoff sim records/dynamics.toml clamp --at ipush=1u,5u``,
       schematic): 265 / 341 mV at tt, 353 / 405 mV at ss_cold, 76 / 178 mV at ff_hot.
       Row overshoot 77.3 mV, met.
   * - R27
     - The README said 24 copies of the leak sink; 21 are built. stage2_ratio's pending
       reason said ota_mirror is caught.
     - Text
     - Both corrected.
     - Read.
   * - R28
     - The recorded ripple fix slows the loop that the wake needs.
     - Blocks rows
     - Designed together: the wake path, not O1, carries the large steps, so Cc1 9.1 pF is
       kept; Cc2 1.3 pF, CFF 1.1 pF (design notes 14.7).
     - Rows psrr_10khz 31.4 dB and psrr_peak_noload +0.16 dB, met; psrr_peak -0.79 dB, listed;
       gm_cload 7.5 dB, met.
   * - V1
     - 95.5 nA plus the wake path and the enable do not fit under 100 nA.
     - Budget
     - The sweep of design notes 14.4 shows the step from no load needs 12 units of rest;
       iq may then rise to 115 nA with the trade recorded.
     - Row iq: 108.5 nA at tt, met; the path's rest 14.7 nA on the schematic (design notes 14.4).
   * - V2
     - stb breaks the loop at VSNS and does not see the loops through VOUT.
     - Blocks rows
     - Bench loopgain: Middlebrook's double injection in MP's drain wire; rows pm_vout and
       gm_vout. The inner loops were found at 7.6 deg on the design before the change.
     - Row gm_vout met (no -180 deg crossing above unity). Row pm_vout 6.7 deg, listed with
       five attempts (design notes 14.6).
   * - V3
     - The path fires on start-up and on EN's discharge.
     - Blocks rows
     - No DC action (a slope detector); MWX holds DN down while O1 is high. EN's switches
       come with the enable.
     - Rows startup_noload and powerup_noload 351.8 and 360.4 mV, listed: the overshoot on a
       fast VIN ramp predates the change (236 mV at ss_cold before it, design notes 14.9).
   * - W1
     - fs 70 C, 0.8 V, VREF 0.4 V, no load: MWA's leak passes DN's bleed, MWO pulls 125 nA
       from G, VOUT stands 74.5 mV high.
     - Blocks rows
     - Threshold 3 times I0, MWA at L 2, four-unit bleed MWL, leak replica MWAR with MWKD
       and MWK sinking twice its leak from DN.
     - iq bench at fs 70 C, 0.8 V, VREF 0.4 V (scratch copy, schematic): VOUT 1.15 mV
       low, as without the path. Row regulate 0.642 mV, met.
   * - W2
     - A return path conducting at rest (offset of 2.4 sigma) holds G off and stops start-up
       at sf 0 C.
     - Blocks start-up
     - Threshold 3 times the rest current (about 5 sigma), larger mirror devices.
     - Row startup 1.52 ms, met at every corner; a mismatch run of the paths was not made.
   * - W3
     - The fall path's threshold is about 2 sigma of its mirrors.
     - Risk
     - Threshold 3 times I0.
     - As W2.
   * - W4
     - The return overshoots 105 to 141 mV (1 us edge, 50 pF).
     - Blocks a row
     - Return path at 6 units, recorded attempts (design notes 14.5).
     - Row wake_fast_return 148.6 mV, listed.
   * - W5
     - pm_vout at the crossings: 5.4 to 22 deg with no load at ss 0 C 1.0 V and sf 0 C.
     - Blocks a row
     - As V2.
     - pm_vout listed; the crossings were not run again.
   * - W6
     - undershoot_noload 88.8 mV at ff_hot.
     - Blocks a row
     - As R24.
     - As R24.
   * - W7
     - iq 112.6 nA with a sweep that did not show the need.
     - Budget
     - The sweep of design notes 14.4, charged with every unit of both paths.
     - As V1.
   * - W8
     - Cc1 9.1 pF slows settling to about 0.7 ms at cold.
     - Risk
     - The trim step bench holds each code 3 ms, the model bench each load 2.4 ms.
     - Rows trim_step_min 1.74 mV and model 0.624 mV, met.
   * - W9
     - EN's discharge at 14 V/us fires the fall path.
     - Next change
     - EN holds DN and XD down and NU up (the enable's change).
     - Not built here.
   * - G1
     - Found by the first sign-off run of the change: at ss_cold, no load, 10 pF, VREF 0.4
       V, VOUT locks 260 mV above VREF, MDIS's discharge firing the fall path over and over.
     - Blocks start-up
     - MWX (gate O1) holds DN down while the loop pulls VOUT down (design notes 14.8).
     - Rows startup_noload and powerup_noload print a figure at every corner; the 10 ms ramp
       reads 78.7 mV at worst.
   * - G2
     - Datasheet, README and pending gave the every-loop margin, start-up overshoot, wake dip
       and start-up settling under fewer conditions than they hold.
     - Text
     - Light load, loaded start-up, the 0.2 us step and the current settling stated.
     - Runs named in the datasheet.
