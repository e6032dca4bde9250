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
                       Cc1 5.4 pF O1-VOUT, Cc2 0.5 pF G-VOUT          IMIN (VBN)
                                                                      leak sink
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
(`doc/crossings.md`) the rows of ten benches at every corner crossing.

Where the design departs from the plan's port table: lean_iref has no VTR (the trim unit
current comes from a leg of lean_ota's tail device inside lean_trim); lean_ota takes VCP for
its cascoded mirror and lean_trim takes no VCP; stage 2 compares O1 with VBN, so O1 rests
near VBN rather than a VSG under VIN; lean_pass holds a leak sink (a 1/20 replica of MP at
VSG = 0 mirrored 20 times onto VOUT) beside MDIS and IMIN. Design notes 2, 3 and 4 give the
numbers.

## 2 Results

Worst figure over the sign-off's corners tt (0.9 V, 27 C), ss_cold (0.8 V, 0 C) and ff_hot
(1.0 V, 70 C), VREF 0.7 V and 50 pF unless the row says otherwise. Run: `.ci/run` (`signoff
run signoff/lean.toml`) in a fresh clone at commit a047568. "Extracted" is lean_ea from its
layout (capacitance) with lean_iref and lean_pass from their schematics; "schematic" is a
block alone from its schematic. The table gives each row, its limit, the worst figure and
where it falls.

| Row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| Quiescent current, no load (iq) | 150 nA | 127 nA | tt | extracted |
| Quiescent current, stretch | 80 nA | 127 nA, missed | tt | extracted |
| \|VOUT - VREF\| after trim, 30 samples (trim) | 4 mV | 1.57 mV | ff_hot sample 25 | extracted |
| Untrimmed offset sigma, 30 samples (offset_sigma) | 9 mV | 1.33 mV | tt | extracted |
| Untrimmed \|VOUT - VREF\|, VREF 0.4/0.7 V (regulate_tt, regulate) | 5 / 10 mV | 0.08 mV (tt), 0.48 mV | ff_hot | extracted |
| Load regulation 1 to 200 uA (load_reg) | 6 mV | 0.03 mV | ff_hot | extracted |
| Line regulation 0.8 to 1.0 V (line_reg) | 5 mV | 0.11 mV | ss_cold | extracted |
| Phase margin at 1 uA and 200 uA (pm) | 45 deg | 69.6 deg | ff_hot, 200 uA | extracted |
| Undershoot, 1 to 200 uA in 100 us (undershoot) | 80 mV | 27.9 mV | ss_cold | extracted |
| Start-up settling, 0.1 and 10 ms ramps (startup) | 5 ms | 0.12 ms | tt, 0.1 ms | extracted |
| Reference current after start-up (startup_ref) | 0.5 nA min | 3.59 nA | ss_cold | extracted |
| Output noise 10 Hz to 10 kHz, stretch (noise) | 150 uV | 134 uV | ff_hot | extracted |
| Model against transistors, 1 to 200 uA (model) | 1 mV | 0.027 mV | ss_cold | extracted |
| Project: lean_ea's offset with no mismatch, model (offset_systematic) | 4 mV | 0.48 mV | ff_hot | extracted |
| Project: the model's gain term, 1 to 200 uA (gain_term) | 0.8 mV | 0.020 mV | ff_hot | extracted |
| Project: phase margin with no load (pm_noload) | 45 deg | 74.0 deg | ff_hot | extracted |
| Project: gain margin, 0 / 1 uA / 200 uA (gm_loop) | 6 dB | 16.1 dB | ss_cold, no load | extracted |
| Project: VOUT still with no load (noload_still) | 1 mV | 1.2 uV | ss_cold | extracted |
| Project: overshoot on release, VREF 0.4/0.7 V (overshoot) | 80 mV | 34.5 mV | ff_hot, VREF 0.4 V | extracted |
| Project: undershoot from no load (undershoot_noload) | 80 mV | 199 mV, missed | ss_cold | extracted |
| Project: line step 0.8 to 1.0 V in 10 us (line_step) | 100 mV | 6.7 mV | ff_hot | extracted |
| Project: folding-node window (fold_window) | 0 mV min | 26.4 mV | ss_cold | extracted |
| Project: pair-source window (pair_window) | 0 mV min | 75.6 mV | ff_hot, VREF 0.4 V | extracted |
| Project: mirror window (mirror_window) | 0 mV min | 19.2 mV | ff_hot, VREF 0.4 V | extracted |
| Project: O1 window (o1_window) | 0 mV min | 9.2 mV | ss_cold, VREF 0.4 V | extracted |
| Project: MP drive at G = 0.15 V (mp_drive) | 250 uA min | 261 uA | ss_cold | schematic |
| Project: lean_iref start-up (iref_start) | 0.5 nA min | 3.59 nA | ss_cold | schematic |
| Project: lean_iref bias margin (bias_margin) | 0 mV min | 30.4 mV | ff_hot | schematic |
| Project: trim step, least / greatest (trim_step_min, trim_step_max) | 1.7 / 2.5 mV | 1.76 / 2.32 mV | ss_cold / ff_hot | extracted |

At VREF 0.4 V (design notes 8.7, extracted) the undershoot reads 38.7 mV, the phase margin
67.2 deg, the no-load gain margin 12.0 dB and the undershoot from no load 236 mV.

`signoff run signoff/lean_ea.toml` in the same run: DRC clean (the kit's deck and Magic's
full rules), LVS matched, trim step 1.7 to 2.3 mV a code met at every corner on the extracted
core, lean_ea 26561 um2 (about 213 by 125 um). The layout is in `doc/plots/lean_ea_layout.png`
(`make plot`).

Planted faults (`tests/faults/`, each a patch that the sign-off applies to a copy): the
start-up injector on a dangling net must fail startup_ref, MP's gate on VIN must fail
startup, lean_ota's mirror drawn 1.1 : 1 must fail offset_systematic (a model figure), and
M1B and M2B in one n-well must fail LVS; `signoff run` catches these four. A fifth, stage 2's
pull-down mirror slipped to 1:3, is aimed at gain_term and is not caught: it cuts lean_ea's
gain by 5 to 10 dB, which leaves the gain term 13 times under its row (design notes 10.2).
It is listed open.

At the corner crossings (`make crossings`, `doc/crossings.md`, outside CI) three more rows
miss: o1_window -41.8 mV and mirror_window -11.7 mV at fs 70 C 0.8 V, and mp_drive 131 uA
at sf 0 C 0.8 V; quiescent current reaches 4.9 uA at ff 70 C and 12.5 uA at fs 70 C, MP's
leak (design notes 9).

## 3 Sign-off

This project needs `signoff`, the machine's sign-off command (`signoff help`). It judges the
rows locked in `signoff/lean.limits.toml` and `signoff/corners.limits.toml` (copies of the
specification's lock) and the project's own rows in `signoff/lean.toml` and
`signoff/lean_ea.toml`. Only a last line SIGNOFF PASS is signed off. lean_ea's configuration
(DRC, LVS, extraction, trim step, the one-well fault) ends SIGNOFF PASS. The regulator's
configuration ends SIGNOFF OPEN: it is not signed off, because the row undershoot_noload and
the planted case stage2_ratio in `signoff/pending` miss.

## 4 Commands

    make            netlists and layout, then every bench at tt and signoff's table of results
    make test       pytest (the trim solver and the model), then signoff run on each configuration in signoff/
    make layout     build/layout/lean_ea.gds from layout/lean_ea.tcl
    make plot       doc/plots/lean_ea_layout.png from the GDS (klayout)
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
HOME, 8 cores) took 16 min 53 s at commit a047568, with the model bench and five planted
faults; `signoff run signoff/lean.toml` is 15 minutes of it (694 s of rows, 227 s of faults).
The bound is 20 minutes.

## 5 Open items

`signoff/pending` lists every open item, and CI prints it.

- The undershoot on a load step from no load, 199 mV against 80 mV (236 mV at VREF 0.4 V;
  three recorded attempts, design notes 4.9): with no load stage 2's tail is a few nA.
- The quiescent current's stretch goal, 127 nA against 80 nA (shares in design notes 7.1;
  three recorded attempts on IMIN and the leak sink reach 92 nA at best, 7.2).
- At the corner crossings: o1_window and mirror_window at fs and sf 70 C 0.8 V, mp_drive at
  sf 0 C 0.8 V, each with three recorded attempts (design notes 9.2, 9.3). The windows need a
  change of the drawn lean_ota and of stage 2's reference.
- The planted fault stage2_ratio is not caught; three slips are recorded (design notes 10.2).
- VIN ripple between 0.7 and 3.8 MHz reaches VOUT amplified by up to 9 dB, and with VIN up
  before VREF VOUT rises to about 0.5 V (design notes 11; no row bounds either).
