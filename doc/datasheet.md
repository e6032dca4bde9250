# LEAN datasheet

Output-capacitor-less low-dropout regulator for SKY130, 0.8 to 1.0 V in, 0.4 to 0.7 V out

## 1 Description

LEAN is a hard block that supplies the readout domain of an energy-harvested sensor chip. It
follows a reference voltage VREF (0.4 to 0.7 V) at unity gain and delivers up to 200 uA into
50 pF from an input of 0.8 to 1.0 V, between 0 and 70 C, with 127 nA of quiescent current at
27 C. The error amplifier's input pair is bulk-driven (pfet_01v8, gates on VSS, the signal on
each device's own n-well), so the input range reaches the upper rail and the loop needs no
divider. The technique follows "0.6-V-VIN 7.0-nA-IQ 0.75-mA-IL CMOS Capacitor-Less LDO for
Low-Voltage Micro-Energy-Harvested Supplies" (IEEE TCAS-I, 2022), sections II and III.

The regulator is three blocks. The table gives each block, what it holds and its share of the
quiescent current at tt, 27 C, 0.9 V (iq_paths bench, `make statistics`, extracted core).

| Block | Holds | Share of IQ |
|---|---|---|
| lean_iref | self-cascode subthreshold reference with start-up, bias levels VBP, VCP, VBN, VCN | 12.9 nA |
| lean_ea (drawn) | lean_ota (bulk-driven pair, folded NMOS cascode, cascoded lvt mirror), lean_trim (32 unit currents from the tail, 5-bit code), lean_stage2 (adaptively biased push-pull drive of G), Cc1 5.4 pF and Cc2 0.5 pF to VOUT | 47.7 nA |
| lean_pass | pass device MP (lvt, 400/0.45), MDIS (gate on VREF), IMIN (MP's floor), leak sink (a 1/20 replica of MP at VSG = 0, mirrored 20 times) | 66.7 nA |

Figures in this datasheet name their source. "Extracted" is a run with lean_ea from its
layout (capacitance only) and lean_iref and lean_pass from their schematics. "Schematic" is a
block alone from its schematic. "Model" is the behavioural model of section 13, fitted from
block runs at the same corner. The sign-off corners are tt (0.9 V, 27 C), ss_cold (ss, 0.8 V,
0 C, passives high) and ff_hot (ff, 1.0 V, 70 C, passives low). The sign-off run is `signoff
run signoff/lean.toml` inside `.ci/run` at commit a047568.

## 2 Pins

The table gives each pin and what it needs from the chip around LEAN.

| Pin | Direction | Function | Requirement |
|---|---|---|---|
| VIN | supply | input, 0.8 to 1.0 V | decoupled at the chip level as any supply; no capacitor is needed at VOUT |
| VSS | supply | ground | |
| VREF | input | reference, the output's target | source impedance up to 1 MOhm (a picoampere reference). The pin draws 0.08 pA at tt, 0.02 pA at ss_cold and 7.2 pA at ff_hot (vref bench, `signoff sim records/dynamics.toml vref`, extracted), which is 7.2 uV of error through 1 MOhm |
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
| Quiescent current | no load, 27 C | 127 | | | 150 max | nA | iq |
| \|VOUT - VREF\| untrimmed | 10 uA, VREF 0.4 / 0.7 V | 0.07 / 0.08 | 0.02 / 0.04 | 0.41 / 0.48 | 5 (tt), 10 max | mV | reg |
| Offset sigma untrimmed | 10 uA, 30 samples | 1.33 | 1.47 | 1.23 | 9 max (tt) | mV | offset; ss_cold, ff_hot from `make statistics` |
| \|VOUT - VREF\| after trim | 10 uA, 30 samples, worst | 0.99 | 1.08 | 1.57 | 4 max | mV | trim |
| Trim step | code to code, least / greatest | 1.95 / 2.01 | 1.76 / 1.89 | 2.23 / 2.32 | 1.7 min, 2.5 max | mV | trimstep |
| Load regulation | 1 to 200 uA | 0.013 | 0.015 | 0.029 | 6 max | mV | load |
| Line regulation | VIN 0.8 to 1.0 V, 10 uA | 0.076 | 0.109 | 0.048 | 5 max | mV | line |
| Phase margin | 1 uA / 200 uA | 77.0 / 77.1 | 80.5 / 80.6 | 72.3 / 69.6 | 45 min | deg | stb |
| Phase margin | no load | 74.1 | 79.3 | 74.0 | 45 min | deg | stb |
| Gain margin | no load / 1 uA / 200 uA | 25.2 / 34.0 / 47.6 | 16.1 / 34.1 / 45.9 | 38.8 / 40.0 / 49.6 | 6 min | dB | stb |
| Loop crossover | 1 uA | 1.06 | 0.75 | 1.26 | | kHz | stb |
| Undershoot | 1 to 200 uA in 100 us | 27.2 | 27.9 | 22.6 | 80 max | mV | step |
| Undershoot | 0 to 200 uA in 100 us | 153 | 199 | 28.5 | 80 max, missed | mV | step |
| Overshoot | 200 to 1 uA in 100 us, VREF 0.4 / 0.7 V | 24.0 / 20.0 | 24.8 / 19.8 | 34.5 / 23.6 | 80 max | mV | step |
| Line step | VIN 0.8 to 1.0 V and back in 10 us, 10 uA | 4.5 | 5.7 | 6.7 | 100 max | mV | linestep |
| Start-up settling | VIN ramp 0.1 ms | 0.12 | 0.11 | 0.08 | 5 max | ms | startup |
| Reference current after start-up | | 5.1 | 3.6 | 7.6 | 0.5 min | nA | startup |
| Supply rejection | 10 uA, 100 Hz / 1 kHz / 10 kHz | 52.7 / 39.2 / 37.3 | 46.6 / 35.5 / 32.9 | 53.9 / 36.7 / 33.1 | | dB | psrr, `make dynamics` |
| Output noise | 10 Hz to 10 kHz, 10 uA | 124 | 116 | 134 | 150 max (stretch) | uVrms | noise |
| Model against transistors | VOUT - VREF, 1 to 200 uA | 0.010 | 0.027 | 0.019 | 1 max | mV | model |

At VREF 0.4 V (design notes 8.7, `signoff sim ... --at vref=0.4`, extracted) the undershoot
reads 38.7 mV, the phase margin 67.2 deg and the no-load gain margin 12.0 dB.

## 5 Offset and trim

The offset of a regulator with no mismatch is set by lean_ea's systematic offset, which the
model bench reads from lean_ea's own run: -0.07 mV at tt, +0.09 mV at ss_cold and -0.48 mV at
ff_hot (model). Mismatch adds 1.23 to 1.47 mV of sigma. The trim is read once at 27 C and
0.9 V, so away from that point the residual holds the offset's drift as well as half a step.

The table gives the offset before and after trim over 30 mismatch samples at each corner
(offset and trim benches, `make statistics`, extracted). Sample n is the same die in both
runs.

| Corner | Before: mean | Sigma | Worst | After: mean | Sigma | Worst | Codes |
|---|---|---|---|---|---|---|---|
| tt | -0.62 mV | 1.33 mV | 3.68 mV | +0.15 mV | 0.54 mV | 0.99 mV | -1 to +2 |
| ss_cold | -0.72 mV | 1.47 mV | 4.53 mV | -0.02 mV | 0.57 mV | 1.08 mV | -1 to +2 |
| ff_hot | -0.98 mV | 1.23 mV | 3.69 mV | -0.16 mV | 0.75 mV | 1.57 mV | -1 to +2 |

![Offset before and after trim](plots/offset_histogram.png)

VOUT - VREF over every trim code at every corner of the crossing record is in the model
record (`make model-records`, section 2 of that record). The model's trim step is 1.96 mV at
tt, 1.78 mV at ss_cold and 2.26 mV at ff_hot.

## 6 Regulation against load and line

The loop has near 100 dB of gain in lean_ea alone, so VOUT - VREF moves by microvolts across
the load range and by tenths of a millivolt across VIN. The plot gives the model's VOUT - VREF
against load at each corner's VIN with the transistor points of the model bench beside it, and
against VIN at 10 uA (model, `make model-records`).

![VOUT - VREF against load and VIN](plots/model_load_line.png)

The table gives the model's load and line terms with the transistor rows beside them.

| Corner | Load term, 1 to 200 uA (model) | Load regulation (extracted) | Line term, 0.8 to 1.0 V (model) | Line regulation (extracted) | Unit |
|---|---|---|---|---|---|
| tt | 0.006 | 0.013 | 0.085 | 0.076 | mV |
| ss_cold | 0.004 | 0.015 | 0.116 | 0.109 | mV |
| ff_hot | 0.020 | 0.029 | 0.058 | 0.048 | mV |

The transistor bench reads VOUT over levels of 0.8 ms each, while the model's load term is the
DC change. The model bench compares the two at eight loads, within 0.03 mV at every corner.

## 7 Stability and load capacitance

lean_ea is compensated by nested Miller capacitors (Cc1 from O1 and Cc2 from G to VOUT), with
no load as the design point, where MP carries only IMIN and the leak sink's current. The plot
gives the loop gain and phase at tt with 50 pF (stb bench, loop broken at VSNS, `make
dynamics`, extracted).

![Loop gain and phase](plots/loop_gain.png)

The table gives the least phase margin and gain margin over no load, 1 uA and 200 uA at each
load capacitance and corner (stb bench, `make dynamics`, extracted).

| Load capacitance | tt PM / GM | ss_cold PM / GM | ff_hot PM / GM |
|---|---|---|---|
| 10 pF | 75.6 deg / 28.7 dB | 79.6 deg / 20.6 dB | 69.6 deg / 38.7 dB |
| 50 pF | 74.1 deg / 25.2 dB | 79.3 deg / 16.1 dB | 69.6 deg / 38.8 dB |
| 100 pF | 72.2 deg / 22.1 dB | 78.8 deg / 12.7 dB | 69.6 deg / 38.8 dB |
| 200 pF | 68.4 deg / 17.9 dB | 77.9 deg / 8.5 dB | 69.6 deg / 39.1 dB |
| 500 pF | 59.0 deg / 13.7 dB | 74.0 deg / 5.0 dB | 69.6 deg / 39.8 dB |
| 1 nF | 45.8 deg / 11.9 dB | 66.7 deg / 3.3 dB | 69.6 deg / 40.6 dB |

The loop keeps 45 deg and 6 dB at every corner and load from 10 pF to 200 pF. Above 200 pF
the no-load gain margin at ss_cold falls under 6 dB. Below 10 pF see section 15.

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

Up to the loop's crossover near 1 kHz the rejection is 44 to 58 dB at 100 Hz. Between 0.7 and
3.8 MHz it falls through 0 dB in a narrow band in 5 of 6 cases, to -9.0 dB at ff_hot, 200 uA,
so a ripple on VIN in that band reaches VOUT amplified (design notes 11.1).

## 10 Noise

Within the loop's bandwidth the output noise is lean_ea's input noise, as the unity feedback
passes it at unity gain and divides MP's noise by lean_ea's gain (the noise expression of
section III.E of the paper). The plot gives the output noise density at tt, 10 uA (noise
bench, .noise, `make dynamics`, extracted). ngspice's devices are silent in a transient, so
every noise figure here is an estimate from .noise.

![Output noise](plots/noise.png)

The integrated noise from 10 Hz to 10 kHz is 124 uV at tt, 116 uV at ss_cold and 134 uV at
ff_hot (noise bench, extracted), inside the stretch row's 150 uV. The model gives 104, 100 and
108 uV: it fits a white floor of 2.4 to 3.0 uV/sqrt(Hz) and a 1/f corner of 1 to 2 Hz to
lean_ea's input noise and rolls it off at the crossover (section 13).

## 11 Quiescent current against temperature

Above 27 C the current is mostly MP's leakage at VSG = 0, which flows into VOUT and returns to
VSS through IMIN, MDIS and the leak sink. The kit's lvt PMOS leaks most at fs. The table gives
the current from VIN with no load at 0.9 V at every process corner (iq_paths bench, `make
statistics`, extracted, passives typical).

| Process | 0 C | 27 C | 45 C | 70 C | lean_pass's part at 70 C |
|---|---|---|---|---|---|
| tt | 86 nA | 127 nA | 227 nA | 702 nA | 78 % |
| ss | 70 nA | 80 nA | 94 nA | 156 nA | 59 % |
| ff | 160 nA | 551 nA | 1.41 uA | 4.66 uA | 87 % |
| sf | 77 nA | 86 nA | 94 nA | 119 nA | 45 % |
| fs | 417 nA | 1.88 uA | 4.60 uA | 13.3 uA | 91 % |

At 1.0 V each figure is about 3 to 6 % higher. The plot gives the same current and lean_pass's part
of it against temperature.

![Quiescent current against temperature](plots/iq_temperature.png)

## 12 Power-up

LEAN has no enable. Its reference starts on its own as VIN rises, and VOUT follows VREF once
both are up. The table gives both orders of power-up at 10 uA and 50 pF, each source ramped
in 100 us and the second one 2 ms after the first (powerup bench, `make dynamics`,
extracted). Settling is counted from the end of the second ramp to within 15 mV of VREF.

| Corner | Order | VOUT peak while VREF is 0 V | Overshoot | Settling |
|---|---|---|---|---|
| tt | VREF, then VIN | | 24.3 mV | 0.13 ms |
| ss_cold | VREF, then VIN | | 32.3 mV | 0.11 ms |
| ff_hot | VREF, then VIN | | 8.9 mV | 0.09 ms |
| tt | VIN, then VREF | 502 mV | 23.6 mV | 1.16 ms |
| ss_cold | VIN, then VREF | 483 mV | 14.5 mV | 1.04 ms |
| ff_hot | VIN, then VREF | 427 mV | 23.0 mV | 1.13 ms |

With VREF already up, VOUT settles within 0.13 ms of VIN's ramp. With VIN up first and VREF
still at 0 V, VOUT rises to about 0.5 V during VIN's ramp and falls back to within 47 mV of 0 V
before VREF arrives (design notes 11.2). The readout domain should be held in reset until
VREF is up. The start-up row holds ramps of 0.1 and 10 ms with VREF present (0.12 ms at
worst).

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
| Offset V_os, code 0, 10 uA | -0.067 | +0.089 | -0.477 | mV |
| Trim step V_step | 1.96 | 1.78 | 2.26 | mV |
| lean_ea gain A_ea, fitted over the load range | 94.2 | 96.8 | 81.4 | dB |
| DC loop gain, 1 uA / 200 uA | 113.1 / 121.4 | 109.7 / 105.7 | 78.4 / 116.5 | dB |
| g_mP at 1 uA / 200 uA | 25 / 2670 | 26 / 2640 | 101 / 2480 | uS |
| Load term, 1 to 200 uA | 0.006 | 0.004 | 0.020 | mV |
| Line term, 0.8 to 1.0 V | 0.085 | 0.116 | 0.058 | mV |
| Crossover f_u | 1.05 | 0.73 | 1.45 | kHz |
| Output noise, 10 Hz to 10 kHz | 104 | 100 | 108 | uVrms |
| Agreement with transistors, 1 to 200 uA | 0.010 | 0.027 | 0.019 | mV |

Three rows judge the model in `signoff run`: model (the agreement, 1 mV), offset_systematic
(V_os within 4 mV, so that the trim's 31 mV still covers 3 sigma at the offset_sigma row's 9
mV) and gain_term (the load term within the 0.8 mV that the trim budget gives to loop gain).
The planted fault ota_mirror (lean_ota's mirror drawn 1.1 : 1) moves V_os to -5.5 mV at tt and
fails offset_systematic. The planted stage-2 mirror slip stage2_ratio cuts A_ea by 5 to 10 dB
but fails no row, and is listed open (design notes 10.2). `make model-records` runs the model
bench at all 17 corners of the crossing record and writes VOUT - VREF over every trim code,
the load and line curves and the noise spectrum into the model record, with the plot below.
Over those corners the agreement is 0.043 mV at worst (sf, 70 C, 0.8 V), V_os 0.97 mV (fs,
70 C, 0.8 V) and the load term 0.020 mV (ff_hot).

![Trim codes and noise, model](plots/model_trim_noise.png)

## 14 Layout

lean_ea is drawn in Magic by `layout/lean_ea.tcl` from the kit's device generators: 211 by 103
um (21715 um2), DRC clean against the kit's deck and Magic's rules, LVS matched (`signoff run
signoff/lean_ea.toml`). The input devices M1B and M2B sit in separate n-wells, the 32 trim
units and their mirror in one array with dummies at its edges, and Cc1 and Cc2 are MIM arrays
with the bottom plate on VOUT. lean_iref and lean_pass are not drawn yet.

![lean_ea layout](plots/lean_ea_layout.png)

## 15 Stretch rows, open items and special cases

The table gives the two stretch rows, which gate nothing, with their gaps.

| Stretch row | Goal | Figure | Gap |
|---|---|---|---|
| Quiescent current, tt, 27 C | 80 nA | 127 nA (extracted) | 47 nA over |
| Output noise, 10 Hz to 10 kHz | 150 uV | 134 uV at ff_hot (extracted) | met |

The following items are open and stand in `signoff/pending`:

- A load step from no load to 200 uA undershoots by 153 mV at tt and 199 mV at ss_cold
  (extracted) against 80 mV, because stage 2's tail rests at a few nA with no load. From 1 uA
  it is 28 mV. A load that never falls below 1 uA, or a 1 uA bleed at VOUT, avoids it.
- At the corner crossings (`make crossings`) the cascode windows o1_window and mirror_window
  miss at fs and sf, 70 C, 0.8 V, and MP's drive at G = 0.15 V is 131 uA at sf, 0 C, 0.8 V
  against 250 uA. Regulation holds at those crossings (design notes 9).
- The planted fault stage2_ratio is not caught (section 13).

The following cases lie outside normal operation:

- Below 10 pF, at ss_cold with no load, the loop gain peaks back above 0 dB near 27 kHz and
  the stb bench reads -132 deg at the later crossings, which are 72 deg or more from -180 deg.
  VOUT stays still there (1.2 uV peak to peak, iq bench), but 10 pF is the least capacitance
  characterised.
- VIN ripple between 0.7 and 3.8 MHz reaches VOUT amplified by up to 9 dB (section 9).
- Quiescent current when hot is MP's leakage and reaches 13.3 uA at fs, 70 C (section 11).
