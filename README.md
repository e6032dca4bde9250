# LEAN

LEAN is an output-capacitor-less low-dropout regulator, a hard block for SKY130 that feeds the
readout domain of an energy-harvested sensor chip: VIN 0.8 to 1.0 V, VOUT = VREF (0.4 to
0.7 V), 0 to 200 uA into 50 pF, 0 to 70 C, at most 150 nA of quiescent current. Its error
amplifier's input is a bulk-driven pfet_01v8 pair (each device in its own n-well), so the
input range reaches the upper rail and the loop runs at unity feedback with no divider,
as in "0.6-V-VIN 7.0-nA-IQ 0.75-mA-IL CMOS Capacitor-Less LDO for Low-Voltage
Micro-Energy-Harvested Supplies" (IEEE TCAS-I, 2022), section III. This is the first cut:
every block is transistors, simulated from its schematic; nothing is drawn yet.

```
 VIN ──┬──────────────────┬───────────────────────────────────┬──────────────┐
   lean_iref          lean_ea (the core to be drawn)        lean_pass        │
   self-cascode       lean_ota: bulk-driven M1B/M2B ─ FP/FN  MP lvt 400/0.45 │
   subthreshold         folded NMOS cascode, lvt mirror ─ O1   gate G        │
   reference,         lean_trim: 32 units, 5-bit code ─ FP/FN  │             │
   start-up        ─► lean_stage2: exponential pull-down ─ G ──┘ VOUT ───────┤
   VBP VCP VBN          Cc1 O1-VOUT, Cc2 G-VOUT (MIM)         MDIS (gate VREF)
   VCN VTR                                                    IMIN (VBN)     │
           VREF ─► M1B's well      VSNS (tied to VOUT at the load) ─► M2B's well
 VSS ────────────────────────────────────────────────────────────────────────┘
```

Cells: `xschem/lean_iref.sch`, `lean_ota.sch`, `lean_trim.sch`, `lean_stage2.sch`,
`lean_pass.sch` (one block a file, reasons for sizes beside the devices); above them
`spice/lean_ea.spice` (with estimated wire loads) and `spice/lean_ldo.spice`. Benches are
plain ngspice decks in `benches/` (block benches in `benches/blocks/`); the trim solver is
`lean/trim.py`. Design failures and their fixes are in `docs/design-notes.md`, the design
review's findings in `docs/review.md`, open items in `signoff/pending`.

Where the first cut departs from the plan's port table: lean_ota has no VCP (its PMOS mirror
is a plain lvt mirror, as a low-voltage cascode mirror does not fit at ff 70 C) and lean_trim
takes VCP to cascode its units; lean_stage2 has no VBN (its pull-down is an exponential
mirror with no standing sink); the input pair's gates sit on VSS, not on a VGP replica (the
source window holds at every corner with the pair at L 0.5 um). The design notes give the
numbers.

## Results (first cut, schematic)

Worst figure over the corners tt (0.9 V, 27 C), ss_cold (0.8 V, 0 C) and ff_hot (1.0 V,
70 C), VREF 0.7 V and 50 pF unless the row says otherwise. Run: `signoff run
signoff/lean.toml` (`make test`) on the commit that carries this table; every figure is
schematic (SPICE netlists of the xschem cells, junction areas and estimated wire loads, no
layout extracted).

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Quiescent current, no load (iq) | 150 nA | 125 nA | tt |
| Quiescent current, stretch | 80 nA | 125 nA, missed | tt |
| \|VOUT - VREF\| after trim, 30 samples (trim) | 4 mV | 7.1 mV, missed (89 of 90 within) | ss_cold sample 25 |
| Untrimmed offset sigma, 30 samples (offset_sigma) | 9 mV | 5.3 mV | tt |
| Untrimmed \|VOUT - VREF\| at 10 uA, VREF 0.4/0.7 V (regulate_tt, regulate) | 5 / 10 mV | 1.7 mV (tt), 2.9 mV | ff_hot |
| Load regulation 1 to 200 uA (load_reg) | 6 mV | 0.71 mV | ff_hot |
| Line regulation 0.8 to 1.0 V (line_reg) | 5 mV | 2.7 mV | ss_cold |
| Phase margin at 1 uA and 200 uA (pm) | 45 deg | 83 deg | ff_hot, 200 uA |
| Undershoot, 1 to 200 uA in 100 us (undershoot) | 80 mV | 79.8 mV | tt |
| Start-up settling, 0.1 and 10 ms ramps (startup) | 5 ms | 0.17 ms | ss_cold |
| Reference current after start-up (startup_ref) | 0.5 nA min | 3.6 nA | ss_cold |
| Output noise 10 Hz to 10 kHz, stretch | 150 uV | 330 uV, missed | ss_cold |
| Model against transistors (model) | 1 mV | not built | |
| Project: phase margin with no load (pm_noload) | 45 deg | 81 deg | tt |
| Project: gain margin, 0 / 1 uA / 200 uA (gm_loop) | 6 dB | 7.2 dB | ss_cold, no load |
| Project: VOUT still with no load (noload_still) | 1 mV | under 1 uV | |
| Project: overshoot on release, VREF 0.4/0.7 V (overshoot) | 80 mV | 109 mV, missed | ss_cold, VREF 0.4 V |
| Project: folding-node window (fold_window) | 0 mV min | 18 mV | ss_cold |
| Project: pair-source window (pair_window) | 0 mV min | 64 mV | ff_hot, VREF 0.4 V |
| Project: MP drive at G = 0.15 V (mp_drive) | 250 uA min | 261 uA | ss_cold |

Planted faults (`tests/faults/`): the start-up injector on a dangling net must fail
startup_ref, and MP's gate on VIN must fail startup; `signoff run` catches both.

## Commands

    make          netlists (xschem into build/), then every bench at tt and a table of results
    make test     pytest (the trim solver), then signoff run on each configuration in signoff/

`.ci/run` installs what these use (Debian packages, a Python venv with numpy, scipy, pytest
and matplotlib), checks the EDA tools the machine brings (ngspice, xschem, magic, netgen,
signoff) and runs `make test`. A whole CI run (`.ci/run` in a fresh clone, empty HOME) took 4 min 30 s to 5 min 31 s on 8
cores over four runs (the aim is 30 minutes); `signoff run` is about 4 min of it.

## Sign-off

This project needs `signoff`, the machine's sign-off command (`signoff help`). It judges the
rows locked in `signoff/lean.limits.toml` and `signoff/corners.limits.toml` (copies of the
specification's lock) and the project's own rows in `signoff/lean.toml`. Only a last line
SIGNOFF PASS is signed off. This first cut ends SIGNOFF FAIL: the trim, model and overshoot
rows miss, and `signoff/pending` lists them with every part not built yet (the model, the
layout of lean_ea and its analog configuration, the datasheet, two planted faults).
