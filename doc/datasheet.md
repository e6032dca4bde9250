# LEAN datasheet

Output-capacitor-less low-dropout regulator for SKY130, 0.8 to 1.0 V in, 0.4 to 0.7 V out

## 1 Description

LEAN is a hard block that supplies the readout domain of an energy-harvested sensor chip. It
follows a reference voltage VREF (0.4 to 0.7 V) at unity gain and delivers up to 200 uA into
50 pF from an input of 0.8 to 1.0 V, between 0 and 70 C, with 108.5 nA of quiescent current at
27 C. A load that wakes from no load into 200 uA is met by a wake path that drives MP's gate
from VOUT's slope (section 8). The error amplifier's input pair is bulk-driven (pfet_01v8, gates on VSS, the signal on
each device's own n-well), so the input range reaches the upper rail and the loop needs no
divider. The technique follows "0.6-V-VIN 7.0-nA-IQ 0.75-mA-IL CMOS Capacitor-Less LDO for
Low-Voltage Micro-Energy-Harvested Supplies" (IEEE TCAS-I, 2022), sections II and III.

The regulator is three blocks. The table gives each block, what it holds and its share of the
quiescent current at tt, 27 C, 0.9 V with no load. The shares are the device currents of the
iq_devices bench before the change of G's drive (`signoff sim records/statistics.toml
iq_devices --corner tt --schematic`, design notes 7.3, schematic); the wake and return paths add 13 nA to
lean_ea's share (design notes 14.4), not measured by device.

| Block | Holds | Share of IQ |
|---|---|---|
| lean_iref | self-cascode subthreshold reference with start-up, bias levels VBP, VCP, VBN, VCN | 12.9 nA |
| lean_ea (drawn) | lean_ota (bulk-driven pair, folded NMOS cascode, cascoded lvt mirror), lean_trim (32 unit currents from the tail, 5-bit code), lean_stage2 (adaptively biased push-pull drive of G with the rejection cascode MDC and CFF, and the wake and return paths), Cc1 9.1 pF and Cc2 1.3 pF to VOUT | 33.1 nA before the wake path, about 46 nA with it |
| lean_pass | pass device MP (lvt, 400/0.45), MDIS (gate on VREF), IMIN (MP's floor), leak sink (one of MP's 20 fingers at VSG = 0, cascoded, mirrored 21 times) | 49.5 nA |

Figures in this datasheet name their source. "Extracted" is a run with lean_ea from its
layout (capacitance only) and lean_iref and lean_pass from their schematics. "Schematic" is a
block alone from its schematic. "Model" is the behavioural model of section 13, fitted from
block runs at the same corner. The sign-off corners are tt (0.9 V, 27 C), ss_cold (ss, 0.8 V,
0 C, passives high) and ff_hot (ff, 1.0 V, 70 C, passives low). The sign-off run is `signoff
run signoff/lean.toml` inside `.ci/run` in a fresh clone at commit 42572a4. Sections whose
curves come from the records outside CI (`make dynamics`, `make statistics`, `make
model-records`, `make crossings`) name the commit of their record; the dynamic, statistical
and model records and the crossing record were made before the change of G's drive (design
notes 14) and were not run again on it, which the section says where it matters.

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
| Quiescent current | no load, 27 C | 108.5 | | | 150 max | nA | iq |
| Quiescent current | no load, 70 C | | | 2.57 | 2.5 max (project), missed | uA | iq |
| \|VOUT - VREF\| untrimmed | 10 uA, VREF 0.4 / 0.7 V | 0.066 / 0.079 | 0.051 / 0.098 | 0.556 / 0.642 | 5 (tt), 10 max | mV | reg |
| Offset sigma untrimmed | 10 uA, 30 samples | 2.11 | | | 9 max (tt) | mV | offset |
| \|VOUT - VREF\| after trim | 10 uA, 30 samples, worst | 0.995 | 1.98 | 1.84 | 4 max | mV | trim |
| Trim step | code to code, least / greatest | 1.94 / 2.00 | 1.74 / 1.81 | 2.22 / 2.32 | 1.7 min, 2.5 max | mV | trimstep |
| Load regulation | 1 to 200 uA, levels of 2 ms | 0.031 | 0.600 | 0.045 | 6 max | mV | load |
| Line regulation | VIN 0.8 to 1.0 V, 10 uA, levels of 2 ms | 0.080 | 0.705 | 0.047 | 5 max | mV | line |
| Phase margin, outer loop | 1 uA / 200 uA | 85.2 / 85.3 | 86.7 / 86.8 | 82.3 / 81.8 | 45 min | deg | stb |
| Phase margin, outer loop | no load | 83.6 | 86.0 | 83.4 | 45 min | deg | stb |
| Gain margin, outer loop | no load / 1 uA / 200 uA | 26.7 / 38.3 / 48.9 | 21.0 / 39.0 / 47.9 | 46.5 / 48.5 / 49.9 | 6 min | dB | stb |
| Phase margin, every loop through VOUT | no load / 200 uA, 10 to 200 pF, least (1 and 10 uA in section 7) | 38.6 / 46.6 | 6.7 / 70.9 | 109.1 / 30.2 | 45 min (project), missed | deg | loopgain |
| Undershoot | 1 to 200 uA in 100 us | 48.6 | 48.3 | 39.8 | 80 max | mV | step |
| Undershoot | 0 to 200 uA in 100 us | 99.5 | 98.7 | 85.7 | 80 max (project), missed | mV | step |
| Dip on waking | 0 to 200 uA in 1 us, VREF 0.4 / 0.7 V, 0.2 us time step, misread | 199.8 / 221.7 | 206.7 / 201.4 | 173.6 / 155.2 | 250 max (project) | mV | wake |
| Overshoot on the return | 200 uA to 0 in 1 us, VREF 0.4 / 0.7 V | 119.1 / 109.0 | 148.6 / 103.4 | 74.1 / 76.3 | 100 max (project), missed | mV | wake |
| Overshoot | 200 to 1 uA in 100 us, VREF 0.4 / 0.7 V | 41.8 / 34.7 | 43.0 / 31.8 | 50.2 / 40.2 | 80 max | mV | step |
| Overshoot | 200 uA to no load in 100 us, VREF 0.4 / 0.7 V | 69.1 / 61.9 | 77.3 / 62.3 | 67.6 / 51.8 | 80 max | mV | step |
| Line step | VIN 0.8 to 1.0 V and back in 10 us, 10 uA | 4.86 | 5.77 | 7.07 | 100 max | mV | linestep |
| Start-up settling | VIN ramp 0.1 ms, 10 uA | 0.853 | 1.52 | 1.19 | 5 max | ms | startup |
| Reference current after start-up | | 5.11 | 3.59 | 7.59 | 0.5 min | nA | startup |
| Supply rejection | at 10 kHz, 10 / 200 uA | 38.4 / 38.4 | 33.5 / 31.4 | 32.8 / 39.4 | 30 min (project) | dB | psrr |
| Supply rejection, least | 10 / 200 uA, 1 Hz to 10 MHz | 2.08 / -0.46 | 1.50 / -0.15 | 4.31 / -0.79 | 0 min (project), missed | dB | psrr |
| Supply rejection, least | no load, 10 to 200 pF, both VREF | 5.6 | 0.16 | 4.9 | 0 min (project) | dB | psrr |
| Output noise | 10 Hz to 10 kHz, 10 uA | 117.1 | 111.6 | 128.2 | 150 max (stretch) | uVrms | noise |
| Model against transistors | VOUT - VREF, 1 to 200 uA | 0.016 | 0.624 | 0.030 | 1 max | mV | model |

The wake bench steps time by 0.2 us, five points on the 1 us edge, and so misreads the dip
on waking, by up to 42 mV and mostly low. With a 0.05 us step the dip reads 212.8 / 212.9 mV
at tt, 245.0 / 243.7 mV at ss_cold and 190.2 / 190.7 mV at ff_hot (VREF 0.4 / 0.7 V). At
ss_cold it still grows with finer steps, to 249.8 / 249.2 mV at 0.02 us and 254.0 / 252.7 mV
at 0.01 us, over the 250 mV limit (scratch copies of the wake deck with each `tran` step,
`signoff sim signoff/lean.toml wake` at commit adcd18b, extracted). The worst dip is at
ss_cold, and the row wake_fast, met with the bench's step, is not shown met there.

The load and line benches read levels held 2 ms, so with Cc1 at 9.1 pF their figures hold
part of the loop's settling tail at ss_cold (design notes 14.10); they are bounds. At VREF 0.4
V the phase margin of the outer loop with no load is 75.6 deg or more from 10 to
200 pF and its gain margin 7.5 dB or more (section 7).

## 5 Offset and trim

The offset of a regulator with no mismatch is set by lean_ea's systematic offset, which the
model bench reads from lean_ea's own run: 0.08 mV at tt, 0.08 mV at ss_cold and 0.64 mV at
ff_hot in magnitude (model bench, CI run), under the 1.5 mV of offset_design. Mismatch adds
2.1 to 2.6 mV of sigma. The trim is read once at 27 C and
0.9 V, so away from that point the residual holds the offset's drift as well as half a step.

The table gives the offset before and after trim over 30 mismatch samples at each corner
(offset and trim benches, `make statistics` at commit d5083d5, before the change of G's
drive, extracted). Sample n is the same die in both runs. In the CI run of this change the
sigma at tt is 2.11 mV and the worst trimmed sample 1.98 mV (ss_cold).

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
against VIN at 10 uA (model, `make model-records` at commit 9a88d93, before the change of G's
drive).

![VOUT - VREF against load and VIN](plots/model_load_line.png)

The table gives the model's load and line terms with the transistor rows beside them, both
from before the change of G's drive (model record at 9a88d93 and the CI run at ad87707).

| Corner | Load term, 1 to 200 uA (model) | Load regulation (extracted) | Line term, 0.8 to 1.0 V (model) | Line regulation (extracted) | Unit |
|---|---|---|---|---|---|
| tt | 0.006 | 0.003 | 0.086 | 0.083 | mV |
| ss_cold | 0.004 | 0.008 | 0.116 | 0.098 | mV |
| ff_hot | 0.054 | 0.024 | 0.051 | 0.051 | mV |

The load bench reads VOUT over levels of 2 ms each, while the model's load term is the DC
change. Since the change of G's drive the loop settles with a time constant near 0.7 ms at
ss_cold, so the load and line benches' 2 ms levels read 0.60 and 0.71 mV there in the CI run
(section 4), most of it the settling tail. The model bench compares the two at eight loads
held 2.4 ms each, within 0.62 mV at ss_cold and 0.03 mV at tt and ff_hot (CI run).

## 7 Stability and load capacitance

lean_ea is compensated by nested Miller capacitors (Cc1 9.1 pF from O1 and Cc2 1.3 pF from G
to VOUT), with no load as the design point, where MP carries only IMIN and the leak sink's
current. The stb bench breaks the outer loop at VSNS. The loopgain bench breaks MP's drain
wire with Middlebrook's double injection, so it sees every loop through VOUT, the loops that
Cc1 and Cc2 close around MP included; those inner loops are less damped than the outer one
(design notes 14.6). The table gives the least phase margin of each at each load and
capacitance, VREF 0.4 and 0.7 V, in the CI run (stb and loopgain benches, extracted).

| Bench | Load | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|---|
| stb (outer loop) | 1 uA / 200 uA | 85.2 | 86.7 | 81.8 | pm, 45 deg, met |
| stb (outer loop) | no load, 10 and 200 pF | 75.6 | 84.8 | 80.7 | pm_cload, 45 deg, met |
| loopgain (every loop) | no load, 10 to 200 pF | 38.6 | 6.7 | 109.1 | pm_vout, 45 deg, listed |
| loopgain (every loop) | 200 uA, 10 to 200 pF | 46.6 | 70.9 | 30.2 | pm_vout, 45 deg, listed |

The inner loops keep under 45 deg at light load as well as with no load, and small load
steps ring at their crossover before they settle. With no load at ss_cold they keep 7 to 24
deg (crossover 4 to 18 kHz). The row runs no load and 200 uA only. At 1 and 10 uA the
loopgain bench misses 45 deg at 50 and 200 pF: at 1 uA at tt and ss_cold, at 10 uA at every
corner (at ss_cold only at 200 pF), with 16.5 deg at worst (tt, 1 uA, 200 pF, VREF 0.7 V) and
24.4 deg at tt, 1 uA, 50 pF, VREF 0.7 V, where the crossover is near 88 kHz. At 10 pF these
loads hold 45 deg (`signoff sim signoff/lean.toml loopgain --at iload=1e-6,1e-5` at tt,
ss_cold and ff_hot, commit adcd18b, extracted). The outer loop, the regulation and the
transients above hold. The gain margin of every loop is not limited: no phase crossing of
-180 deg lies above the first unity crossing (row gm_vout). The plot and the load
capacitance table below are from `make dynamics` at commit d684879, before the change of G's
drive (stb bench, extracted).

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

With no load at VREF 0.4 V the margins are less: in the CI run of this change the rows
pm_cload and gm_cload read 75.6 deg and 7.5 dB (ss_cold, 200 pF) at worst over 10 and 200 pF
and both VREF; before the change the loop gain crossed 0 dB once at every point from 5 pF to 1
nF (`make dynamics`, extracted). At
1 nF, VREF 0.4 V the phase margin falls to 41.6 deg (tt) and the gain margin to 6.5 dB
(ss_cold). The load capacitance range is therefore 10 to 200 pF, where every stability row
holds at both VREF.

## 8 Load and line transients

The plot gives VOUT - VREF on a load step from 1 uA to 200 uA and back with 100 us edges at
each corner (step bench, `make dynamics` at commit d684879, before the change of G's drive,
extracted). The undershoot peaks at the start of the edge, where MP is still in weak
inversion; in the CI run of this change it reads 48.6 mV at worst.

![Load step](plots/load_step.png)

The plot gives VOUT on a VIN step from 0.8 to 1.0 V and back with 10 us edges at 10 uA
(linestep bench, `make dynamics`, extracted).

![Line step](plots/line_step.png)

A load that wakes from no load is met by the wake path in stage 2: while VOUT falls fast it
pulls G down with microamperes, and while VOUT rises fast the return path pulls G up; at rest
neither carries current past its threshold. The table gives the dip of VOUT as the load steps
from none to 200 uA and its overshoot as it returns, for edges of 1, 10 and 100 us at 10 and
50 pF, VREF 0.7 V (wake bench, `make wake` at commit fe1162e, extracted; the record is
doc/wake.md). The bench steps time by 0.2 us, so the dips of the 1 us column are misread at
both capacitances (section 4).

| Corner | Load capacitance | Dip, 1 / 10 / 100 us | Return, 1 / 10 / 100 us |
|---|---|---|---|
| tt | 10 pF | 231 / 168 / 125 mV | 157 / 116 / 84 mV |
| tt | 50 pF | 222 / 150 / 113 mV | 109 / 77 / 57 mV |
| ss_cold | 10 pF | 251 / 167 / 127 mV | 125 / 116 / 91 mV |
| ss_cold | 50 pF | 201 / 152 / 115 mV | 103 / 79 / 60 mV |
| ff_hot | 10 pF | 189 / 118 / 86 mV | 104 / 65 / 44 mV |
| ff_hot | 50 pF | 155 / 121 / 89 mV | 76 / 48 / 40 mV |

The rows hold the 1 us step at 50 pF. wake_fast (250 mV) reads met at every corner and both
VREF with the bench's 0.2 us step, but at ss_cold the dip reads 254.0 mV with a 0.01 us step
and is not shown met (section 4). wake_fast_return (100 mV) and the step with 100 us edges,
undershoot_noload (80 mV), miss and are listed (section 15). At VREF 0.4 V the return
overshoots up to 148.6 mV at ss_cold. The plot gives the dip against the edge, its 1 us points
read with the same 0.2 us step, and the waveform of VOUT and G on the 1 us step at tt, 50 pF
(same run).

![Dip from no load against the edge](plots/wake_dip.png)

![Wake at tt, 1 us edges](plots/wake_waveform.png)

## 9 Supply rejection

The plot gives the rejection of a small ripple on VIN at 10 uA and 200 uA at each corner
(psrr bench, `make dynamics`, extracted).

![Supply rejection](plots/supply_rejection.png)

The plot is from `make dynamics` at commit d684879, before the change of G's drive. Since the
change the cascode MDC on stage 2's pull-down, with CFF (1.1 pF) from VIN into its source,
feeds G a current in proportion to VIN's slope, so G follows VIN's ripple (design notes 13.3,
14.7). In the CI run the rejection at 10 kHz is 31.4 dB at worst (ss_cold, 200 uA; project row
30 dB, met), the least over 1 Hz to 10 MHz with no load is +0.16 dB (row psrr_peak_noload, met),
and with 10 and 200 uA it is -0.79 dB at ff_hot, 200 uA, near 2.7 MHz (row psrr_peak, listed;
-9.3 dB before the change): at full load MP follows VIN as a source follower above the loop's
crossover, a plateau the cascode lifts to about 0 dB but not over it.

## 10 Noise

Within the loop's bandwidth the output noise is lean_ea's input noise, as the unity feedback
passes it at unity gain and divides MP's noise by lean_ea's gain (the noise expression of
section III.E of the paper). The plot gives the output noise density at tt, 10 uA (noise
bench, .noise, `make dynamics`, extracted). ngspice's devices are silent in a transient, so
every noise figure here is an estimate from .noise.

![Output noise](plots/noise.png)

The integrated noise from 10 Hz to 10 kHz at 10 uA is 117.1 uV at tt, 111.6 uV at ss_cold and
128.2 uV at ff_hot (noise bench, CI run, extracted), inside the stretch row's 150 uV; the plot
is from `make dynamics` before the change of G's drive. The model gives
107, 101 and 112 uV: it fits a white floor and a 1/f corner to lean_ea's input noise and rolls it
off at the crossover (section 13, model record before the change). With no load the lightly
damped pole pair raises the noise to 282.3 uV at ss_cold, 50 pF, VREF 0.4 V (stretch row
noise_noload, missed; 334 uV before the change).

## 11 Quiescent current against temperature

Above 27 C the current is mostly MP's leakage at VSG = 0, which flows into VOUT and returns to
VSS through IMIN, MDIS and the leak sink. The kit's lvt PMOS leaks most at fs. The table gives
the current from VIN with no load at 0.9 V at every process corner (iq_paths bench, `make
statistics` at commit d5083d5, before the change of G's drive, extracted, passives typical).
The wake and return paths add about 13 nA at 27 C (the CI run reads 108.5 nA at tt) and scale
with the reference's current when hot; the iq_hot row reads 2.57 uA at ff_hot (2.53 uA before).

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
in 100 us and the second one 2 ms after the first (powerup bench, `make dynamics` at commit
d684879, before the change of G's drive, extracted). Settling is counted from the end of
the second ramp to within 15 mV of VREF. Its settling times are shorter than this design's
(section 4 gives the start-up settling of the CI run).

| Corner | Order | VOUT peak while VREF is 0 V | VOUT at VREF's edge | Overshoot | Settling |
|---|---|---|---|---|---|
| tt | VREF, then VIN | | | 6.1 mV | 0.38 ms |
| ss_cold | VREF, then VIN | | | 0.1 mV | 0.62 ms |
| ff_hot | VREF, then VIN | | | 6.4 mV | 0.58 ms |
| tt | VIN, then VREF | 535 mV | 47.5 mV | 4.8 mV | 1.71 ms |
| ss_cold | VIN, then VREF | 532 mV | 21.5 mV | 0.1 mV | 2.18 ms |
| ff_hot | VIN, then VREF | 459 mV | 177 mV | 9.0 mV | 1.37 ms |

With VREF already up, VOUT settles in the start-up settling time of section 4, 1.52 ms at
worst (ss_cold, 10 uA, 0.1 ms ramp). With VIN up first and VREF still at 0 V, VOUT rises to
about 0.5 V during VIN's ramp and falls back toward 0 V, to 177 mV at ff_hot by the time VREF
arrives (design notes 11.2). The readout domain should be held in reset until VREF is up. The
start-up row holds ramps of 0.1 and 10 ms with VREF present (1.52 ms at worst, section 4).

![Power-up](plots/powerup.png)

At VREF 0.4 V VOUT overshoots on start-up with a load as well as without one. With no load and
10 pF it rises 351.8 mV over VREF at ss_cold on a 0.1 ms VIN ramp and 360.4 mV with VREF first
and VIN 2 ms later (rows startup_noload and powerup_noload, CI run; 236 mV at ss_cold before
the change). The rows run no load at 10 pF only. With 200 uA drawn (the bench's 2 kOhm load)
and 50 pF, VOUT rises 247.8, 131.0 and 47.3 mV over VREF at ss_cold, tt and ff_hot on the
0.1 ms ramp, and 105.3 mV at ss_cold on the 10 ms ramp (`signoff sim signoff/lean.toml startup
--at vref=0.4,0.7 --at iload=2e-4 --at cload=50e-12 --at tramp=1e-4,1e-2` at the three
corners, commit adcd18b, extracted). G lags VIN until the reference is up, so MP conducts, and
the wake path fires before its threshold's reference is up (design notes 14.9). At VREF 0.7 V
the same run reads 5.4 mV at most. The enable of the next release holds G and the wake path
until the bias is up.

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
mV) and gain_term (the load term within the 0.8 mV that the trim budget gives to loop gain),
with offset_design beside offset_systematic (V_os within 1.5 mV, under one trim step, so
that no code is spent on design error). The planted fault ota_mirror (lean_ota's mirror drawn
1.1 : 1) moves V_os to about -2.1 mV: offset_design catches it (fault ota_mirror_design),
while under offset_systematic's 4 mV it stays a listed miss (design notes 10.4). The table
above and the record are from `make model-records` before the change of G's drive; in the CI
run the agreement reads 0.624 mV at worst (ss_cold), V_os 0.642 mV (ff_hot) and the gain
term 0.052 mV. The planted stage-2 mirror slip stage2_ratio cuts A_ea by 5 to 8 dB but fails no row,
and is listed open (design notes 10.2). `make model-records` runs the model bench at all 18
corners of the crossing record and writes VOUT - VREF over every trim code, the load and line
curves and the noise spectrum into the model record, with the plot below. Over those corners
the agreement is 0.053 mV at worst (fs, 70 C, 0.8 V), V_os 1.56 mV (fs, 70 C, 1.0 V) and the
load term 0.085 mV (fs, 70 C, 0.8 V).

![Trim codes and noise, model](plots/model_trim_noise.png)

## 14 Layout

lean_ea is drawn in Magic by `layout/lean_ea.tcl` from the kit's device generators: 211 by 133
um (28226 um2), DRC clean against the kit's deck and Magic's rules, LVS matched (`signoff run
signoff/lean_ea.toml`, PASS in the same CI run). The wake path's NMOS and PMOS rows face each
other over the mirror, with the references of each threshold beside their copies and MWA's
leak replica beside it; the Miller capacitors, CWD, CWU and CFF form the top row. The input devices M1B and M2B sit in separate n-wells, the 32 trim
units and their mirror in one array with dummies at its edges, and Cc1 and Cc2 are MIM arrays
with the bottom plate on VOUT (CFF's on VIN). lean_iref and lean_pass are not drawn yet.

![lean_ea layout](plots/lean_ea_layout.png)

## 15 Stretch rows, open items and special cases

The table gives the stretch rows, which gate nothing, with their gaps.

| Stretch row | Goal | Figure | Gap |
|---|---|---|---|
| Quiescent current, tt, 27 C | 80 nA | 108.5 nA (extracted) | over |
| Output noise, 10 Hz to 10 kHz, 10 uA | 150 uV | 128.2 uV at ff_hot (extracted) | met |
| Output noise, no load, 10 to 200 pF | 150 uV | 282.3 uV at ss_cold, 50 pF, VREF 0.4 V (extracted) | over |

The following items are open and stand in `signoff/pending`:

- A load step from no load to 200 uA with 100 us edges undershoots by 99.5 mV at worst
  against 80 mV (214 mV before the wake path). The return from 200 uA to no load with a 1 us
  edge overshoots 148.6 mV at worst against 100 mV.
- The dip on waking with a 1 us edge reads met with the wake bench's 0.2 us step, but at
  ss_cold it reads 254.0 mV against 250 mV with a 0.01 us step and still grows with finer
  steps (section 4).
- The loops that Cc1 and Cc2 close around MP keep under 45 deg of phase margin with no load
  (6.7 deg at ss_cold), at light load (1 uA at tt and ss_cold, 10 uA at every corner, 50 or
  200 pF, 16.5 deg at worst) and at ff_hot, 200 uA, 200 pF. Small load steps ring there
  (section 7).
- VIN ripple near 2.7 MHz at 200 uA reaches VOUT at -0.79 dB (section 9).
- At VREF 0.4 V VOUT overshoots on start-up with or without a load: 351.8 mV with no load
  at 10 pF and 247.8 mV with 200 uA at 50 pF on the 0.1 ms ramp, and 105.3 mV with 200 uA on
  the 10 ms ramp, all at ss_cold (section 12).
- The quiescent current at ff_hot is 2.57 uA against the project's 2.5 uA; it is MP's own
  leak and the sink's margin over it (section 11).
- At the corner crossings (`make crossings`, before the change of G's drive) the cascode
  windows o1_window and mirror_window miss at fs and sf, 70 C, 0.8 V, the tail and MC2
  windows and the no-load loop at 10 pF, VREF 0.4 V miss at sf, 0 C, 0.8 V, and MP's drive
  at G = 0.15 V is 131 uA at sf, 0 C, 0.8 V against 250 uA. The crossing, model and
  statistics records were not run again on this change.
- The planted faults ota_mirror (under offset_systematic) and stage2_ratio are not caught
  (section 13).

The following cases lie outside normal operation:

- Below 10 pF the loop keeps one unity crossing (5 pF, both VREF, `make dynamics`), but 10 pF
  is the least capacitance the rows hold.
- Quiescent current when hot is MP's leakage and reaches 7.58 uA at fs, 70 C, 1.0 V (section 11).
