# LEAN

LEAN is an output-capacitor-less low-dropout regulator, a hard block for SKY130 that feeds the
readout domain of an energy-harvested sensor chip: VIN 0.8 to 1.0 V, VOUT = VREF (0.4 to
0.7 V), 0 to 200 uA into 50 pF, 0 to 70 C, at most 150 nA of quiescent current. Its error
amplifier's input is a bulk-driven pfet_01v8 pair (each device in its own n-well), so the
input range reaches the upper rail and the loop runs at unity feedback with no divider, as in
"0.6-V-VIN 7.0-nA-IQ 0.75-mA-IL CMOS Capacitor-Less LDO for Low-Voltage
Micro-Energy-Harvested Supplies" (IEEE TCAS-I, 2022), section III. Every block is
transistors; the core lean_ea is drawn in Magic, and every row of the sign-off that holds it
runs on its extracted layout (capacitance only), with lean_iref and lean_pass from their
schematics.

## 1 Blocks

The regulator is three blocks under `spice/lean_ldo.spice`; lean_ea holds three leaves.

```
 VIN ──┬───────────────────┬─────────────────────────────────────┬───────────────┐
   lean_iref           lean_ea (drawn, layout/lean_ea.tcl)      lean_pass        │
   self-cascode        lean_ota: bulk-driven M1B/M2B, folded    MP lvt 400/0.45  │
   subthreshold          NMOS cascode, cascoded lvt mirror       gate G          │
   reference and         on VCP ─ FP/FN ─ O1                       │             │
   start-up            lean_trim: 32 units mirrored from the       │             │
   VBP VCP VBN VCN       tail, 5-bit code ─ FP/FN                  │             │
                       lean_stage2: NMOS pair O1 against VBN,      │      VOUT ──┤
                         tail from MP's sense, push-pull ─ G ──────┘  MDIS (VREF)
                         wake and return paths on VOUT's slope        IMIN (VBN)
                       Cc1 9.1 pF O1-VOUT, Cc2 1.3 pF G-VOUT
                                                                      leak sink 21:1
           VREF ─► M1B's well     VSNS (tied to VOUT at the load) ─► M2B's well  │
 VSS ────────────────────────────────────────────────────────────────────────────┘
```

Cells: `xschem/lean_iref.sch`, `lean_ota.sch`, `lean_pass.sch`, `lean_trim.sch` and
`lean_stage2.sch`, drawn in xschem; the reasons for the sizes stand beside the devices.
Above them `spice/lean_ea.spice` and `spice/lean_ldo.spice`. Benches are
plain ngspice decks in `benches/`; the trim solver is `lean/trim.py` and the behavioural
model `lean/model.py`, fitted by the model bench (`benches/model_bench.py`) from block runs at
each corner. The datasheet (`doc/datasheet.md`) gives the characteristics over the corners,
each figure marked model, schematic or extracted with its run. The design notes
(`doc/design-notes.md`) hold each design failure with its cause and fix, the review table
(`doc/design_review.rst`) every review finding with its covering run, and the crossing record
(`doc/crossings.md`) the rows of eleven benches at every corner crossing.

Where the design departs from the plan's port table: lean_iref has no VTR (the trim unit
current comes from a leg of lean_ota's tail device inside lean_trim); lean_ota takes VCP for
its cascoded mirror and lean_trim takes no VCP; stage 2 compares O1 with VBN, so O1 rests
near VBN rather than a VSG under VIN; lean_pass holds a leak sink (one of MP's 20 fingers at
VSG = 0, cascoded so that its VSD follows MP's, mirrored 21 times onto VOUT) beside MDIS and
IMIN. Design notes 2, 3, 4 and 7 give the numbers.

lean_stage2 also holds G's fast drive (design notes 14). The wake path couples VOUT through
1 pF into the source of a common gate (MWD) that rests at 12 VBN units; when VOUT falls fast
its current passes three times its rest and the path pulls G down with microamperes, and
when VOUT stops falling it carries nothing again, so it holds no DC error and adds nothing
to the loop's small signal. A return path of the same form pulls G up while VOUT rises
fast, and MWX keeps the wake path off while O1 is high. A cascode MDC on stage 2's
pull-down with 1.1 pF from VIN into its source (CFF) makes G follow VIN's ripple.

## 2 Results

Worst figure over the sign-off's corners tt (0.9 V, 27 C), ss_cold (0.8 V, 0 C) and ff_hot
(1.0 V, 70 C), VREF 0.7 V and 50 pF unless the row says otherwise. Run: `.ci/run` (`signoff
run signoff/lean.toml`) in a fresh clone at commit 42572a4. "Extracted" is lean_ea from its
layout (capacitance) with lean_iref and lean_pass from their schematics; "schematic" is a
block alone from its schematic. The table gives each row, its limit, the worst figure and
where it falls.

| Row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| Quiescent current, no load (iq) | 150 nA | 108.5 nA | tt | extracted |
| Quiescent current, stretch | 80 nA | 108.5 nA, missed | tt | extracted |
| \|VOUT - VREF\| after trim, 30 samples (trim) | 4 mV | 1.98 mV | | extracted |
| Untrimmed offset sigma, 30 samples (offset_sigma) | 9 mV | 2.11 mV | tt | extracted |
| Untrimmed \|VOUT - VREF\|, VREF 0.4/0.7 V (regulate_tt, regulate) | 5 / 10 mV | 0.079 mV (tt), 0.642 mV | ff_hot | extracted |
| Load regulation 1 to 200 uA (load_reg) | 6 mV | 0.600 mV | ss_cold | extracted |
| Line regulation 0.8 to 1.0 V (line_reg) | 5 mV | 0.705 mV | ss_cold | extracted |
| Phase margin at 1 uA and 200 uA (pm) | 45 deg | 81.8 deg | ff_hot | extracted |
| Undershoot, 1 to 200 uA in 100 us (undershoot) | 80 mV | 48.6 mV | tt | extracted |
| Start-up settling, 0.1 and 10 ms ramps (startup) | 5 ms | 1.52 ms | ss_cold, 0.1 ms | extracted |
| Reference current after start-up (startup_ref) | 0.5 nA min | 3.59 nA | ss_cold | extracted |
| Output noise 10 Hz to 10 kHz, stretch (noise) | 150 uV | 128.2 uV | ff_hot | extracted |
| Model against transistors, 1 to 200 uA (model) | 1 mV | 0.624 mV | ss_cold | extracted |
| Project: lean_ea's offset with no mismatch, model (offset_systematic, offset_design) | 4 / 1.5 mV | 0.642 mV | ff_hot | extracted |
| Project: the model's gain term, 1 to 200 uA (gain_term) | 0.8 mV | 0.052 mV | ff_hot | extracted |
| Project: phase margin with no load (pm_noload) | 45 deg | 83.4 deg | ff_hot | extracted |
| Project: gain margin, 0 / 1 uA / 200 uA (gm_loop) | 6 dB | 21.0 dB | ss_cold, no load | extracted |
| Project: phase margin, no load, 10 and 200 pF, VREF 0.4/0.7 V (pm_cload) | 45 deg | 75.6 deg | tt, 200 pF, VREF 0.4 V | extracted |
| Project: gain margin, no load, 10 and 200 pF, VREF 0.4/0.7 V (gm_cload) | 6 dB | 7.5 dB | ss_cold, 200 pF, VREF 0.4 V | extracted |
| Project: unity crossings, no load, 10 to 200 pF (crossings_cload) | 1 | 1 | every point | extracted |
| Project: phase margin of every loop through VOUT (pm_vout) | 45 deg | 6.7 deg, missed | ss_cold, no load, 200 pF, VREF 0.4 V | extracted |
| Project: gain margin of every loop through VOUT (gm_vout) | 6 dB | no -180 deg crossing above unity | every point | extracted |
| Project: VOUT still with no load (noload_still) | 1 mV | 0.083 mV | ss_cold | extracted |
| Project: overshoot on release to 1 uA and to no load, VREF 0.4/0.7 V (overshoot) | 80 mV | 77.3 mV | ss_cold, to no load, VREF 0.4 V | extracted |
| Project: undershoot from no load, 100 us edges (undershoot_noload) | 80 mV | 99.5 mV, missed | tt | extracted |
| Project: dip from no load, 1 us edge, VREF 0.4/0.7 V (wake_fast) | 250 mV | met with the bench's 0.2 us step, which misreads it (254.0 mV with a 0.01 us step, not shown met, datasheet section 4) | ss_cold, VREF 0.4 V | extracted |
| Project: overshoot on the return to no load, 1 us edge (wake_fast_return) | 100 mV | 148.6 mV, missed | ss_cold, VREF 0.4 V | extracted |
| Project: line step 0.8 to 1.0 V in 10 us (line_step) | 100 mV | 7.07 mV | ff_hot | extracted |
| Project: start-up peak, no load, 10 pF, VREF 0.4 V (startup_noload) | 80 mV | 351.8 mV, missed | ss_cold, 0.1 ms ramp | extracted |
| Project: power-up peak, no load, 10 pF, VREF 0.4 V (powerup_noload) | 80 mV | 360.4 mV, missed | ss_cold, VREF first | extracted |
| Project: folding-node window (fold_window) | 0 mV min | 27.0 mV | ss_cold | extracted |
| Project: pair-source window (pair_window) | 0 mV min | 73.1 mV | ff_hot, VREF 0.4 V | extracted |
| Project: mirror window (mirror_window) | 0 mV min | 9.81 mV | ff_hot | extracted |
| Project: O1 window (o1_window) | 0 mV min | 0.162 mV | ff_hot | extracted |
| Project: lean_ota's tail window (tail_window) | 0 mV min | 26.8 mV | ss_cold | extracted |
| Project: MC2 cascode window (casc_window) | 0 mV min | 48.3 mV | ss_cold | extracted |
| Project: MP drive at G = 0.15 V (mp_drive) | 250 uA min | 261.0 uA | ss_cold | schematic |
| Project: lean_iref start-up (iref_start) | 0.5 nA min | 3.59 nA | ss_cold | schematic |
| Project: lean_iref bias margin (bias_margin) | 0 mV min | 30.4 mV | ff_hot | schematic |
| Project: trim step, least / greatest (trim_step_min, trim_step_max) | 1.7 / 2.5 mV | 1.74 / 2.32 mV | ss_cold / ff_hot | extracted |
| Project: quiescent current at ff_hot (iq_hot) | 2.5 uA | 2.57 uA, missed | ff_hot | extracted |
| Project: the sinks' surplus over MP's leak (leak_balance) | 0 nA min | 239.8 nA | ff_hot, VREF 0.4 V | schematic |
| Project: least supply rejection, 10 and 200 uA (psrr_peak) | 0 dB min | -0.79 dB, missed | ff_hot, 200 uA | extracted |
| Project: least supply rejection, no load, 10 to 200 pF (psrr_peak_noload) | 0 dB min | +0.16 dB | ss_cold, 10 pF, VREF 0.4 V | extracted |
| Project: supply rejection at 10 kHz (psrr_10khz) | 30 dB min | 31.4 dB | ss_cold, 200 uA | extracted |
| Project: output noise with no load, stretch (noise_noload) | 150 uV | 282.3 uV, missed | ss_cold, 50 pF, VREF 0.4 V | extracted |

`signoff run signoff/lean_ea.toml` in the same run: DRC clean (the kit's deck and Magic's
full rules), LVS matched, trim step 1.77 to 2.28 mV a code (band 1.7 to 2.3) at every corner on the
extracted core, lean_ea 28226 um2 (211 by 133 um). The layout is in
`doc/plots/lean_ea_layout.png` (`make plot`). The wake record (`make wake`, doc/wake.md)
gives the dip and the return against the edge at 10 and 50 pF.

Planted faults (`tests/faults/`, each a patch that the sign-off applies to a copy): the
start-up injector on a dangling net must fail startup_ref, MP's gate on VIN must fail
startup, lean_ota's mirror drawn 1.1 : 1 (ota_mirror_design) must fail offset_design, and
M1B and M2B in one n-well must fail LVS; `signoff run` catches these four. Two are not
caught and are listed open: the same mirror slip under offset_systematic's 4 mV (ota_mirror,
about -2.1 mV since lean_ota was halved, design notes 10.4), and stage 2's pull-down mirror
slipped to 1:3 (stage2_ratio), which cuts lean_ea's gain by 5 to 8 dB and leaves the gain
term far under its row (design notes 10.2).

At the corner crossings (`make crossings`, `doc/crossings.md`, outside CI, run before the
change of G's drive) more rows miss: o1_window -46.9 mV and mirror_window -24.4 mV at fs 70 C
0.8 V, mp_drive 131 uA at sf 0 C 0.8 V, and at sf 0 C 0.8 V a second unity crossing with no
load at 10 pF, VREF 0.4 V and the tail and MC2 windows 0.5 and 4.9 mV short; quiescent
current reaches 2.53 uA at ff 70 C and 7.58 uA at fs 70 C, 1.0 V, MP's leak (design notes 9).

## 3 Sign-off

This project needs `signoff`, the machine's sign-off command (`signoff help`). It judges the
rows locked in `signoff/lean.limits.toml` and `signoff/corners.limits.toml` (copies of the
specification's lock) and the project's own rows in `signoff/lean.toml` and
`signoff/lean_ea.toml`. Only a last line SIGNOFF PASS is signed off. lean_ea's configuration
(DRC, LVS, extraction, trim step, the one-well fault) ends SIGNOFF PASS. The regulator's
configuration ends SIGNOFF OPEN: it is not signed off, because the rows undershoot_noload,
wake_fast_return, pm_vout, startup_noload, powerup_noload, psrr_peak and iq_hot and the
planted cases ota_mirror and stage2_ratio in `signoff/pending` miss.

## 4 Commands

    make            netlists and layout, then every bench at tt and signoff's table of results
    make test       pytest (the trim solver, the model and the loop gain), then signoff run
                    on each configuration in signoff/
    make layout     build/layout/lean_ea.gds from layout/lean_ea.tcl
    make plot       doc/plots/lean_ea_layout.png from the GDS (klayout)
    make wake       the step from no load against its edge at 10 and 50 pF, and the waveform
                    of VOUT and G, into doc/wake.md and two plots
    make crossings  every bench at every corner crossing, outside CI, into doc/crossings.md
    make model-records  the model bench at every corner crossing: trim codes, load, line
                    and noise curves into doc/model-records.md and two plots
    make dynamics   supply rejection, power-up, load capacitance range and the transient
                    curves into doc/dynamics.md and its plots
    make statistics offset before and after trim over 30 samples, quiescent current by
                    block against temperature, into doc/statistics.md and its plots

`.ci/run` installs what these use (Debian packages, a Python venv with numpy, scipy, pytest
and matplotlib), checks the EDA tools the machine brings (ngspice, xschem, magic, netgen,
klayout, signoff) and runs `make test`. A whole CI run (`.ci/run` in a fresh clone, empty
HOME, 8 cores) took 18 min 1 s at commit 42572a4, with the model bench and six planted faults;
`signoff run signoff/lean.toml` is 16 min 23 s (522 s of rows, 461 s of faults) of it. The bound is 20 minutes. The records
of `make dynamics`, `make statistics`, `make model-records` and `make crossings` were made
before the change of G's drive and were not run again. `make` in the same clone, with an
empty HOME, took 6 min 51 s and ended with the table and the line "Missed at tt: iq_stretch
undershoot_noload psrr_peak noise_noload wake_fast_return pm_vout startup_noload
powerup_noload".

## 5 Open items

`signoff/pending` lists every open item, and CI prints it.

- The undershoot on a load step from no load with 100 us edges, 99.5 mV against 80 mV
  (214 mV before the wake path): the wake path's exponential onset and its extracted nodes;
  the sweep of its rest current is the recorded attempt (design notes 14.4).
- The return from 200 uA to no load with a 1 us edge, 148.6 mV against 100 mV (design notes
  14.5).
- The dip on waking with a 1 us edge: the wake bench's 0.2 us step reads it met, but at
  ss_cold it reads 254.0 mV against 250 mV with a 0.01 us step and still grows with finer
  steps (datasheet section 4).
- The loops that Cc1 and Cc2 close around MP keep under 45 deg of phase margin with no
  load (6.7 deg at ss_cold), at light load (1 uA at tt and ss_cold, 10 uA at every corner,
  50 or 200 pF, 16.5 deg at worst) and at ff_hot, 200 uA, 200 pF, and small load steps
  ring there (design notes 14.6, datasheet section 7).
- Start-up and power-up at VREF 0.4 V overshoot with or without a load: 351.8 mV over VREF
  with no load at 10 pF and 247.8 mV with 200 uA at 50 pF on a 0.1 ms ramp, and 105.3 mV
  with 200 uA on a 10 ms ramp, all at ss_cold (design notes 14.9, datasheet section 12). The
  enable's hold of G is the planned fix.
- VIN ripple near 2.7 MHz at 200 uA, -0.79 dB (design notes 14.7).
- The quiescent current at ff_hot, 2.57 uA against the project's 2.5 uA: MP's own leak is
  the floor (four recorded attempts, design notes 7.4 and 7.6).
- The stretch rows: quiescent current 108.5 nA against 80 nA and the output noise with no
  load, 282.3 uV against 150 uV.
- At the corner crossings: o1_window and mirror_window at fs and sf 70 C, mp_drive at sf 0 C
  0.8 V, and at sf 0 C 0.8 V the no-load loop at 10 pF and the tail and MC2 windows (design
  notes 9.2, 9.3, 9.5), from the record made before the change of G's drive.
- The planted faults ota_mirror (under offset_systematic) and stage2_ratio are not caught
  (design notes 10.2, 10.4).
- The enable (R16, T1, W9) and the regulator drawn whole with its LEF (R17 to R19, R21, R22,
  T3) are the next two issues.
