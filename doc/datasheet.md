# LEAN datasheet

Output-capacitor-less low-dropout regulator for SKY130, 0.8 to 1.0 V in, 0.4 to 0.7 V out

## 1 Description

LEAN is a hard block that supplies the readout domain of an energy-harvested sensor chip. It
follows a reference voltage VREF (0.4 to 0.7 V) at unity gain and delivers up to 200 uA into
50 pF from an input of 0.8 to 1.0 V, between 0 and 70 C, with 95.5 nA of quiescent current at
27 C. The error amplifier's input pair is bulk-driven (pfet_01v8, gates on VSS, the signal on
each device's own n-well), so the input range reaches the upper rail and the loop needs no
divider. The technique follows "0.6-V-VIN 7.0-nA-IQ 0.75-mA-IL CMOS Capacitor-Less LDO for
Low-Voltage Micro-Energy-Harvested Supplies" (IEEE TCAS-I, 2022), sections II and III.

The regulator is three blocks. The table gives each block, what it holds and its share of the
quiescent current at tt, 27 C, 0.9 V with no load (device currents of the iq_devices bench,
`signoff sim records/statistics.toml iq_devices --corner tt --schematic`, schematic).

| Block | Holds | Share of IQ |
|---|---|---|
| lean_iref | self-cascode subthreshold reference with start-up, bias levels VBP, VCP, VBN, VCN | 12.9 nA |
| lean_ea (drawn) | lean_ota (bulk-driven pair, folded NMOS cascode, cascoded lvt mirror), lean_trim (32 unit currents from the tail, 5-bit code), lean_stage2 (adaptively biased push-pull drive of G), Cc1 5.4 pF and Cc2 0.5 pF to VOUT | 33.1 nA |
| lean_pass | pass device MP (lvt, 400/0.45), MDIS (gate on VREF), IMIN (MP's floor), leak sink (one of MP's 20 fingers at VSG = 0, cascoded, mirrored 21 times) | 49.5 nA |

Figures in this datasheet name their source. "Extracted" is a run with lean_ea from its
layout (capacitance only) and lean_iref and lean_pass from their schematics. "Schematic" is a
block alone from its schematic. "Model" is the behavioural model of section 13, fitted from
block runs at the same corner. The sign-off corners are tt (0.9 V, 27 C), ss_cold (ss, 0.8 V,
0 C, passives high) and ff_hot (ff, 1.0 V, 70 C, passives low). The sign-off run is `signoff
run signoff/lean.toml` inside `.ci/run` at commit ad87707.

## 2 Pins

The table gives each pin and what it needs from the chip around LEAN.

| Pin | Direction | Function | Requirement |
|---|---|---|---|
| VIN | supply | input, 0.8 to 1.0 V | decoupled at the chip level as any supply; no capacitor is needed at VOUT |
| VSS | supply | ground | |
| VREF | input | reference, the output's target | source impedance up to 1 MOhm (a picoampere reference). The pin draws 0.06 pA at tt, 0.01 pA at ss_cold and 6.2 pA at ff_hot (vref bench, `signoff sim records/dynamics.toml vref --corner tt,ss_cold,ff_hot`, extracted), which is 6.2 uV of error through 1 MOhm |
| VOUT | output | regulated output, VREF | 10 to 200 pF to VSS including the load's own capacitance (section 7) |
| VSNS | input | the loop's sense input, M2B's n-well | tie to VOUT at the load |
| TRIM4..TRIM0 | input | trim code, 5-bit two's complement, TRIM4 the sign | static CMOS levels, each driven to VIN or VSS. A pin left between the rails draws shoot-through current in its bit inverter. All zeros is untrimmed |

Code v (-16 to +15) moves VOUT by +2v mV. The production trim solver (`lean/trim.py`) picks
the code from one untrimmed reading of VOUT - VREF at 10 uA, 27 C and VIN 0.9 V as
v = round(-(VOUT - VREF) / 2 mV), saturated to the code range.

## 3 Operating conditions

The table gives the range over which the characteristics of section 4 hold.

| Parameter | Min | Max | Unit |
|---|---|---|---|
| VIN | 0.8 | 1.0 | V |
| VREF | 0.4 | 0.7 | V |
| Load current | 0 | 200 | uA |
| Load capacitance | 10 | 200 | pF |
| Temperature | 0 | 70 | C |

## 4 Electrical characteristics

The table gives each characteristic at the three sign-off corners, at VREF 0.7 V, 50 pF and
code 0 unless the condition says otherwise, with its limit. Every figure is extracted from the
sign-off run unless its source column says otherwise.

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Quiescent current | no load, 27 C | 95.5 | | | 150 max | nA | iq |
| Quiescent current | no load, 70 C | | | 2.53 | 2.5 max (project), missed | uA | iq |
| \|VOUT - VREF\| untrimmed | 10 uA, VREF 0.4 / 0.7 V | 0.06 / 0.08 | 0.07 / 0.08 | 0.55 / 0.63 | 5 (tt), 10 max | mV | reg |
| Offset sigma untrimmed | 10 uA, 30 samples | 2.31 | 2.55 | 2.12 | 9 max (tt) | mV | offset; ss_cold, ff_hot from `make statistics` |
| \|VOUT - VREF\| after trim | 10 uA, 30 samples, worst | 1.38 | 1.76 | 2.07 | 4 max | mV | trim |
| Trim step | code to code, least / greatest | 1.94 / 2.00 | 1.75 / 1.81 | 2.22 / 2.32 | 1.7 min, 2.5 max | mV | trimstep |
| Load regulation | 1 to 200 uA | 0.003 | 0.008 | 0.024 | 6 max | mV | load |
| Line regulation | VIN 0.8 to 1.0 V, 10 uA | 0.083 | 0.098 | 0.051 | 5 max | mV | line |
| Phase margin | 1 uA / 200 uA | 82.1 / 82.2 | 84.6 / 84.7 | 77.6 / 77.3 | 45 min | deg | stb |
| Phase margin | no load | 80.2 | 84.0 | 79.4 | 45 min | deg | stb |
| Gain margin | no load / 1 uA / 200 uA | 27.4 / 38.2 / 49.9 | 23.0 / 39.0 / 48.5 | 46.9 / 46.2 / 51.5 | 6 min | dB | stb |
| Loop crossover | 1 uA | 0.56 | 0.38 | 0.75 | | kHz | stb |
| Undershoot | 1 to 200 uA in 100 us | 31.9 | 31.7 | 40.3 | 80 max | mV | step |
| Undershoot | 0 to 200 uA in 100 us | 185 | 214 | 76.5 | 80 max, missed | mV | step |
| Overshoot | 200 to 1 uA in 100 us, VREF 0.4 / 0.7 V | 27.2 / 22.8 | 27.7 / 21.6 | 52.9 / 41.9 | 80 max | mV | step |
| Overshoot | 200 uA to no load in 100 us, VREF 0.4 / 0.7 V | 57.5 / 49.1 | 60.6 / 47.0 | 73.8 / 57.9 | 80 max | mV | step |
| Line step | VIN 0.8 to 1.0 V and back in 10 us, 10 uA | 5.6 | 6.7 | 8.1 | 100 max | mV | linestep |
| Start-up settling | VIN ramp 0.1 ms | 0.36 | 0.62 | 0.54 | 5 max | ms | startup |
| Reference current after start-up | | 5.1 | 3.6 | 7.6 | 0.5 min | nA | startup |
| Supply rejection | 10 uA, 100 Hz / 1 kHz / 10 kHz | 46.5 / 33.9 / 35.9 | 40.4 / 31.4 / 32.1 | 47.4 / 30.9 / 31.4 | 30 min at 10 kHz (project) | dB | psrr |
| Supply rejection, least | 10 / 200 uA, 1 Hz to 10 MHz | -5.9 / -6.1 | -4.3 / -2.9 | -0.5 / -9.3 | 0 min (project), missed | dB | psrr |
| Output noise | 10 Hz to 10 kHz, 10 uA | 132 | 124 | 143 | 150 max (stretch) | uVrms | noise |
| Model against transistors | VOUT - VREF, 1 to 200 uA | 0.004 | 0.025 | 0.032 | 1 max | mV | model |

At VREF 0.4 V the phase margin with no load is 67.2 deg or more from 10 to 200 pF and the
gain margin 11.4 dB or more (section 7); the undershoot from no load reads 247 mV at
ss_cold (fresh review of the current budget, extracted).

## 5 Offset and trim

The offset of a regulator with no mismatch is set by lean_ea's systematic offset, which the
model bench reads from lean_ea's own run: -0.07 mV at tt, +0.08 mV at ss_cold and -0.63 mV at
ff_hot (model). Mismatch adds 2.1 to 2.6 mV of sigma. The trim is read once at 27 C and
0.9 V, so away from that point the residual holds the offset's drift as well as half a step.

The table gives the offset before and after trim over 30 mismatch samples at each corner
(offset and trim benches, `make statistics`, extracted). Sample n is the same die in both
runs.

| Corner | Before: mean | Sigma | Worst | After: mean | Sigma | Worst | Codes |
|---|---|---|---|---|---|---|---|
| tt | -0.20 mV | 2.31 mV | 4.81 mV | +0.22 mV | 0.60 mV | 1.38 mV | -2 to +2 |
| ss_cold | -0.13 mV | 2.55 mV | 5.60 mV | +0.12 mV | 0.78 mV | 1.76 mV | -3 to +2 |
| ff_hot | -0.71 mV | 2.12 mV | 4.03 mV | -0.22 mV | 0.75 mV | 2.07 mV | -2 to +2 |

![Offset before and after trim](plots/offset_histogram.png)

VOUT - VREF over every trim code at every corner of the crossing record is in the model
record (`make model-records`, section 2 of that record). The model's trim step is 1.96 mV at
tt, 1.78 mV at ss_cold and 2.26 mV at ff_hot, and codes -16 to +15 span -31.4 to +29.3 mV at
tt, -28.3 to +26.7 mV at ss_cold and -36.8 to +33.3 mV at ff_hot. A 3 sigma sample (7.7 mV at
ss_cold) needs codes within +-4.

## 6 Regulation against load and line

The loop has 74 to 96 dB of gain in lean_ea alone, so VOUT - VREF moves by microvolts across
the load range and by tenths of a millivolt across VIN. The plot gives the model's VOUT - VREF
against load at each corner's VIN with the transistor points of the model bench beside it, and
against VIN at 10 uA (model, `make model-records`).

![VOUT - VREF against load and VIN](plots/model_load_line.png)

The table gives the model's load and line terms with the transistor rows beside them.

| Corner | Load term, 1 to 200 uA (model) | Load regulation (extracted) | Line term, 0.8 to 1.0 V (model) | Line regulation (extracted) | Unit |
|---|---|---|---|---|---|
| tt | 0.006 | 0.003 | 0.086 | 0.083 | mV |
| ss_cold | 0.004 | 0.008 | 0.116 | 0.098 | mV |
| ff_hot | 0.054 | 0.024 | 0.051 | 0.051 | mV |

The load bench reads VOUT over levels of 2 ms each, while the model's load term is the DC
change. The model bench compares the two at eight loads held 1.6 ms each, within 0.032 mV at
the sign-off corners and 0.053 mV over the 18 corners of the model record.

## 7 Stability and load capacitance

lean_ea is compensated by nested Miller capacitors (Cc1 from O1 and Cc2 from G to VOUT), with
no load as the design point, where MP carries only IMIN and the leak sink's current. The plot
gives the loop gain and phase at tt with 50 pF (stb bench, loop broken at VSNS, `make
dynamics`, extracted).

![Loop gain and phase](plots/loop_gain.png)

The table gives the least phase margin and gain margin over no load, 1 uA and 200 uA at each
load capacitance and corner, VREF 0.7 V (stb bench, `make dynamics`, extracted).

| Load capacitance | tt PM / GM | ss_cold PM / GM | ff_hot PM / GM |
|---|---|---|---|
| 5 pF | 81.7 deg / 32.4 dB | 84.2 deg / 25.9 dB | 77.3 deg / 46.2 dB |
| 10 pF | 81.6 deg / 32.1 dB | 84.2 deg / 26.3 dB | 77.3 deg / 46.2 dB |
| 20 pF | 81.2 deg / 30.7 dB | 84.1 deg / 25.3 dB | 77.3 deg / 46.2 dB |
| 50 pF | 80.2 deg / 27.4 dB | 84.0 deg / 23.0 dB | 77.3 deg / 46.2 dB |
| 100 pF | 78.4 deg / 24.5 dB | 83.8 deg / 18.2 dB | 77.3 deg / 46.3 dB |
| 200 pF | 74.9 deg / 20.8 dB | 83.3 deg / 14.7 dB | 77.0 deg / 38.1 dB |
| 500 pF | 64.8 deg / 17.6 dB | 82.0 deg / 10.5 dB | 73.3 deg / 26.3 dB |
| 1 nF | 53.8 deg / 16.3 dB | 79.7 deg / 8.9 dB | 66.8 deg / 21.9 dB |

With no load at VREF 0.4 V the margins are less: the rows pm_cload and gm_cload read 67.2 deg
(tt, 200 pF) and 11.4 dB (ss_cold, 200 pF) at worst over 10 and 200 pF and both VREF, and the
loop gain crosses 0 dB once at every point from 5 pF to 1 nF (`make dynamics`, extracted). At
1 nF, VREF 0.4 V the phase margin falls to 41.6 deg (tt) and the gain margin to 6.5 dB
(ss_cold). The load capacitance range is therefore 10 to 200 pF, where every stability row
holds at both VREF.

## 8 Load and line transients

The plot gives VOUT - VREF on a load step from 1 uA to 200 uA and back with 100 us edges at
each corner (step bench, `make dynamics`, extracted). The undershoot peaks at the start of
the edge, where MP is still in weak inversion.

![Load step](plots/load_step.png)

The plot gives VOUT on a VIN step from 0.8 to 1.0 V and back with 10 us edges at 10 uA
(linestep bench, `make dynamics`, extracted).

![Line step](plots/line_step.png)

## 9 Supply rejection

The plot gives the rejection of a small ripple on VIN at 10 uA and 200 uA at each corner
(psrr bench, `make dynamics`, extracted).

![Supply rejection](plots/supply_rejection.png)

Up to the loop's crossover (0.4 to 0.8 kHz) the rejection is 38 to 52 dB at 100 Hz, and at
10 kHz it is 29.3 to 38.0 dB, under the project's 30 dB at ss_cold, 200 uA. Between 0.67 and
3.8 MHz it falls through 0 dB in a narrow band in all 6 cases, to -9.3 dB at ff_hot, 200 uA,
so a ripple on VIN in that band reaches VOUT amplified. With no load the loop's lightly damped
pole pair gives a dip near 10 to 20 kHz at ss_cold, to -7.4 dB with 10 pF at VREF 0.4 V
(sign-off run, row psrr_peak_noload). Each of these misses a project row and is listed open;
design notes 13.2 and 13.3 split the cause and record three fixes.

## 10 Noise

Within the loop's bandwidth the output noise is lean_ea's input noise, as the unity feedback
passes it at unity gain and divides MP's noise by lean_ea's gain (the noise expression of
section III.E of the paper). The plot gives the output noise density at tt, 10 uA (noise
bench, .noise, `make dynamics`, extracted). ngspice's devices are silent in a transient, so
every noise figure here is an estimate from .noise.

![Output noise](plots/noise.png)

The integrated noise from 10 Hz to 10 kHz at 10 uA is 132 uV at tt, 124 uV at ss_cold and
143 uV at ff_hot (noise bench, extracted), inside the stretch row's 150 uV. The model gives
107, 101 and 112 uV: it fits a white floor and a 1/f corner to lean_ea's input noise and rolls it
off at the crossover (section 13). With no load the lightly damped pole pair raises the noise
to 334 uV at ss_cold, 50 pF, VREF 0.4 V (stretch row noise_noload, missed).

## 11 Quiescent current against temperature

Above 27 C the current is mostly MP's leakage at VSG = 0, which flows into VOUT and returns to
VSS through IMIN, MDIS and the leak sink. The kit's lvt PMOS leaks most at fs. The table gives
the current from VIN with no load at 0.9 V at every process corner (iq_paths bench, `make
statistics`, extracted, passives typical).

| Process | 0 C | 27 C | 45 C | 70 C | lean_pass's part at 70 C |
|---|---|---|---|---|---|
| tt | 75 nA | 95.5 nA | 138 nA | 342 nA | 78 % |
| ss | 62 nA | 70 nA | 78 nA | 105 nA | 57 % |
| ff | 112 nA | 286 nA | 679 nA | 2.21 uA | 89 % |
| sf | 69 nA | 77 nA | 83 nA | 97 nA | 46 % |
| fs | 228 nA | 928 nA | 2.26 uA | 6.62 uA | 93 % |

At 1.0 V each figure is 4 to 15 % higher, the most at 70 C (2.53 uA at ff, 7.58 uA at fs).
The plot gives the same current and lean_pass's part of it against temperature.

![Quiescent current against temperature](plots/iq_temperature.png)

## 12 Power-up

LEAN has no enable. Its reference starts on its own as VIN rises, and VOUT follows VREF once
both are up. The table gives both orders of power-up at 10 uA and 50 pF, each source ramped
in 100 us and the second one 2 ms after the first (powerup bench, `make dynamics`,
extracted). Settling is counted from the end of the second ramp to within 15 mV of VREF.

| Corner | Order | VOUT peak while VREF is 0 V | VOUT at VREF's edge | Overshoot | Settling |
|---|---|---|---|---|---|
| tt | VREF, then VIN | | | 6.1 mV | 0.38 ms |
| ss_cold | VREF, then VIN | | | 0.1 mV | 0.62 ms |
| ff_hot | VREF, then VIN | | | 6.4 mV | 0.58 ms |
| tt | VIN, then VREF | 535 mV | 47.5 mV | 4.8 mV | 1.71 ms |
| ss_cold | VIN, then VREF | 532 mV | 21.5 mV | 0.1 mV | 2.18 ms |
| ff_hot | VIN, then VREF | 459 mV | 177 mV | 9.0 mV | 1.37 ms |

With VREF already up, VOUT settles within 0.62 ms of VIN's ramp. With VIN up first and VREF
still at 0 V, VOUT rises to about 0.5 V during VIN's ramp and falls back toward 0 V, to 177 mV
at ff_hot by the time VREF arrives (design notes 11.2). The readout domain should be held in
reset until VREF is up. The start-up row holds ramps of 0.1 and 10 ms with VREF present
(0.62 ms at worst).

![Power-up](plots/powerup.png)

## 13 Model

The model (`lean/model.py`, numpy and scipy) gives VOUT - VREF as the sum of lean_ea's offset,
the trim, the finite-loop-gain term across load and the line term:

    VOUT - VREF = V_os + v * V_step + (G(I) - G(10 uA)) / A_ea + k_line * (VIN - VIN_0)

G(I) is the gate level at which lean_pass delivers the load I with VOUT at VREF, so G falls by
the integral of dI / g_mP from 10 uA, and A_ea is lean_ea's gain from VSNS to G. The DC loop
gain with a current load is A_ea g_mP / g_out, as in section III.C of the paper. The output
noise is lean_ea's input noise, S_w (1 + f_c / f), passed at unity up to the crossover f_u and
rolled off by one pole there, integrated from 10 Hz to 10 kHz in closed form. Every parameter
comes from block runs at the same corner (model bench): lean_pass alone with G swept at VOUT =
VREF and at VREF + 5 mV (G(I), g_mP, g_out), lean_ea open loop with lean_iref as its bias
(V_os, A_ea, V_step from codes -16 and +15, k_line from its rest input at 0.8, 0.9 and 1.0 V,
f_u as the unity crossing of O1's gain with Cc1 to an ac ground, and S_w and f_c fitted to
its input noise from 10 Hz to f_u).

The table gives the fitted parameters at the sign-off corners (model bench, `make
model-records`, extracted).

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Offset V_os, code 0, 10 uA | -0.075 | +0.083 | -0.634 | mV |
| Trim step V_step | 1.96 | 1.78 | 2.26 | mV |
| lean_ea gain A_ea, fitted over the load range | 93.3 | 96.4 | 73.5 | dB |
| DC loop gain, 1 uA / 200 uA | 113.6 / 120.8 | 109.6 / 105.5 | 85.3 / 116.0 | dB |
| g_mP at 1 uA / 200 uA | 25 / 2670 | 26 / 2640 | 64 / 2470 | uS |
| Load term, 1 to 200 uA | 0.006 | 0.004 | 0.054 | mV |
| Line term, 0.8 to 1.0 V | 0.086 | 0.116 | 0.051 | mV |
| Crossover f_u | 0.55 | 0.38 | 0.78 | kHz |
| Output noise, 10 Hz to 10 kHz | 107 | 101 | 112 | uVrms |
| Agreement with transistors, 1 to 200 uA | 0.004 | 0.025 | 0.032 | mV |

Three rows judge the model in `signoff run`: model (the agreement, 1 mV), offset_systematic
(V_os within 4 mV, so that the trim's 31 mV still covers 3 sigma at the offset_sigma row's 9
mV) and gain_term (the load term within the 0.8 mV that the trim budget gives to loop gain).
The planted fault ota_mirror (lean_ota's mirror drawn 1.1 : 1) moves V_os to about -2.1 mV,
inside offset_systematic's 4 mV since lean_ota was halved, so it is listed open (design notes
10.4). The planted stage-2 mirror slip stage2_ratio cuts A_ea by 5 to 8 dB but fails no row,
and is listed open (design notes 10.2). `make model-records` runs the model bench at all 18
corners of the crossing record and writes VOUT - VREF over every trim code, the load and line
curves and the noise spectrum into the model record, with the plot below. Over those corners
the agreement is 0.053 mV at worst (fs, 70 C, 0.8 V), V_os 1.56 mV (fs, 70 C, 1.0 V) and the
load term 0.085 mV (fs, 70 C, 0.8 V).

![Trim codes and noise, model](plots/model_trim_noise.png)

## 14 Layout

lean_ea is drawn in Magic by `layout/lean_ea.tcl` from the kit's device generators: 211 by 103
um (21715 um2), DRC clean against the kit's deck and Magic's rules, LVS matched (`signoff run
signoff/lean_ea.toml`). The input devices M1B and M2B sit in separate n-wells, the 32 trim
units and their mirror in one array with dummies at its edges, and Cc1 and Cc2 are MIM arrays
with the bottom plate on VOUT. lean_iref and lean_pass are not drawn yet.

![lean_ea layout](plots/lean_ea_layout.png)

## 15 Stretch rows, open items and special cases

The table gives the stretch rows, which gate nothing, with their gaps.

| Stretch row | Goal | Figure | Gap |
|---|---|---|---|
| Quiescent current, tt, 27 C | 80 nA | 95.5 nA (extracted) | 15.5 nA over |
| Output noise, 10 Hz to 10 kHz, 10 uA | 150 uV | 143 uV at ff_hot (extracted) | met |
| Output noise, no load, 10 to 200 pF | 150 uV | 334 uV at ss_cold, 50 pF, VREF 0.4 V (extracted) | 184 uV over |

The following items are open and stand in `signoff/pending`:

- A load step from no load to 200 uA undershoots by 185 mV at tt and 214 mV at ss_cold
  (extracted) against 80 mV, because stage 2's tail rests at a few nA with no load. From 1 uA
  it is 40 mV at worst. A load that never falls below 1 uA, or a 1 uA bleed at VOUT, avoids it.
- The quiescent current at ff_hot is 2.53 uA against the project's 2.5 uA; it is MP's own
  leak and the sink's margin over it (section 11).
- VIN ripple is amplified near 0.7 to 3.8 MHz with load and near 10 to 20 kHz with no load,
  and the 10 kHz rejection at ss_cold, 200 uA is 29.3 dB against 30 dB (section 9).
- At the corner crossings (`make crossings`) the cascode windows o1_window and mirror_window
  miss at fs and sf, 70 C, 0.8 V, the tail and MC2 windows and the no-load loop at 10 pF,
  VREF 0.4 V miss at sf, 0 C, 0.8 V, and MP's drive at G = 0.15 V is 131 uA at sf, 0 C, 0.8 V
  against 250 uA. Regulation holds at every crossing (design notes 9).
- The planted faults ota_mirror and stage2_ratio are not caught (section 13).

The following cases lie outside normal operation:

- Below 10 pF the loop keeps one unity crossing (5 pF, both VREF, `make dynamics`), but 10 pF
  is the least capacitance the rows hold.
- Quiescent current when hot is MP's leakage and reaches 7.58 uA at fs, 70 C, 1.0 V (section 11).
