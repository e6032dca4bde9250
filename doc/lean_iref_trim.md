# lean_iref and lean_trim: datasheet (schematic, first cut)

All figures are schematic simulations (ngspice 45, SKY130 kit sections tt/ss/ff, `gmin`
1e-15), every output loaded by its consumer unit. Benches: `benches/blocks/`, run from the repository root with
`python3 benches/blocks/run.py DECK [corner:temp:vin ...] [param=value ...]` (at most three
ngspice runs at once, one thread each) after netlisting both cells with
`xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem xschem/CELL.sch`.

## lean_iref

Ports: VIN VSS VBP VCP VBN VCN VTR. Resistorless self-cascode (SCM) subthreshold reference.

- PTAT pair: MN3 (VBN diode, two nfet_01v8 2/4 in series at I0/2) and MN4 (four such stacks
  in parallel, source on X): V(X) = U_T ln 4 = 36 mV at 27 C.
- SCM: MS2 (ten nfet_01v8_lvt 0.42/18 in series, diode on GA, source X, I0/2) over MS1 (five
  in series, X to VSS, I0). With V(X) fixed at U_T ln 4 the SCM settles in moderate
  inversion (i_f about 2), so I0 scales with the specific current mu Cox U_T^2 W/L.
- Mirror: every branch is two pfet_01v8_lvt 4/4 units in series on VBP (I0/2); VBP is the
  gate of one 4/4 unit carrying I0. Three core branches: 1.5 I0.
- VCN leg (I0/2): nfet_01v8_lvt 4/1 (the cascode unit) over five 0.42/20 in series (triode);
  VCP leg (I0/2): pfet_01v8_lvt 8/1 under one 0.42/10. In weak inversion the cascode's
  source sits at U_T ln[(1 + S_top/S_bottom) S_c I_leg / (S_top I0)], about 6 to 7 U_T.
- VTR leg (I0/4, four VBN units in series) into a diode of 47 trim units: I_u = I0/188,
  a plain mirror (see "VTR tracking"). The diode had 31 units when the tables below were
  run (I_u = I0/112.5); 47 set the step to 2.0 mV a code against the OTA's own g_mb (see the
  design notes). The I_u column below is for 31 units; scale it by 31/47.
- Start-up: MIM cap CS (8x8 um) from VIN to Z, MSU (pfet_01v8_lvt 1/4, gate at VIN: its
  off-state leak pulls Z up), MSD (nfet_01v8 0.42/4 on VBN) holds Z at VSS once running,
  MSI (nfet_01v8 0.42/1, gate Z) pulls VBP down while Z is high.

Operating point (`iref_op.sp`, VIN ramp in 0.1 ms, read at 4 ms). Headroom nodes: VCN node
= drain of a VBN unit under the VCN cascode; VCP node = VIN minus the drain of a VBP unit
over the VCP cascode; floor = 4 U_T + 30 mV; ceiling 0.25 V.

| corner | I0 nA | I(VIN) nA | VBP | VBN | VCN | VCP | VTR | VCN node | VCP node | floor | I_u pA | start-up pA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 C 0.9 V | 4.98 | 14.3 | 0.597 | 0.417 | 0.496 | 0.475 | 0.599 | 0.191 | 0.171 | 0.134 | 44.3 | 1.6 |
| ss 0 C 0.8 V | 3.50 | 10.0 | 0.370 | 0.453 | 0.524 | 0.242 | 0.354 | 0.177 | 0.166 | 0.124 | 30.5 | 0.02 |
| ff 70 C 1.0 V | 7.42 | 21.6 | 0.851 | 0.368 | 0.467 | 0.733 | 0.874 | 0.216 | 0.179 | 0.148 | 68.6 | 193 |
| ss 70 C 0.8 V | 4.71 | 13.6 | 0.504 | 0.383 | 0.503 | 0.356 | 0.483 | 0.223 | 0.190 | 0.148 | 42.4 | 3.6 |
| ff 0 C 1.0 V | 5.45 | 15.7 | 0.720 | 0.434 | 0.485 | 0.613 | 0.738 | 0.170 | 0.163 | 0.124 | 48.5 | 2.5 |
| ff 70 C 0.8 V | 6.95 | 20.4 | 0.653 | 0.366 | 0.463 | 0.538 | 0.678 | 0.215 | 0.173 | 0.148 | 64.6 | 188 |
| ss 27 C 0.9 V | 4.17 | 11.9 | 0.521 | 0.428 | 0.518 | 0.384 | 0.502 | 0.195 | 0.178 | 0.134 | 36.7 | 0.2 |
| ff 27 C 0.9 V | 5.89 | 17.0 | 0.673 | 0.407 | 0.474 | 0.564 | 0.694 | 0.187 | 0.166 | 0.134 | 53.0 | 17 |
| tt 0 C 0.9 V | 4.42 | 12.7 | 0.545 | 0.444 | 0.504 | 0.428 | 0.546 | 0.173 | 0.164 | 0.124 | 38.9 | 0.2 |
| tt 70 C 0.9 V | 5.89 | 17.0 | 0.678 | 0.375 | 0.484 | 0.547 | 0.681 | 0.219 | 0.183 | 0.148 | 53.4 | 26 |

I0 moves 3.5 to 7.4 nA (ss cold to ff hot), +33 % from 0 to 70 C at tt. I(VIN) is the whole
block with the start-up branch; the VBN replica reads 3 % below the VBP one (drain-voltage
and series-stack effects). The lowest consumer drain margin is the VCP leg's own sink at
ss 0 C 0.8 V (VCP = 0.24 V).

Start-up (`iref_startup.sp`): starts at all ten corners for VIN ramps of 0.1 ms (I0 at 90 %
after 48 to 79 us) and 10 ms (7.4 to 8.6 ms, VIN about 0.7 V). A copy with MSI removed (made in /tmp)
reads 0.01 to 22 pA at tt 0/27 C, ss 0/27/70 C and ff 0 C for both ramps, but starts by
itself through PMOS leakage at ff 70 C (0.8 and 1.0 V), tt 70 C and, for the 10 ms ramp,
ff 27 C: the cut start-up is caught at the cold and room-temperature corners only.

![I0 and VTR tracking over corners](plots/iref_corners.png)

### VTR tracking (design-review finding F4): not met

I_u/g_mb on the bulk-driven pfet_01v8 200/0.5 (nf 20, bulk 0.7 V, gate 0 V, drain 0.2 V, fed
I0 by a VBP unit; g_mb read from the model):

| | tt 0 C | tt 27 C | tt 70 C | ss 0 C 0.8 | ss 27 C | ff 27 C | ff 70 C 1.0 | ss 70 C 0.8 | ff 0 C 1.0 |
|---|---|---|---|---|---|---|---|---|---|
| g_mb/I_D (1/V) | 8.41 | 7.77 | 6.91 | 8.51 | 7.83 | 7.71 | 6.87 | 6.96 | 8.32 |
| (n-1)/n = g_mb U_T/I_D | 0.198 | 0.201 | 0.204 | 0.200 | 0.203 | 0.199 | 0.203 | 0.206 | 0.196 |
| I_u/g_mb (mV) | 1.075 | 1.165 | 1.319 | 1.067 | 1.144 | 1.185 | 1.352 | 1.303 | 1.092 |
| vs tt 27 C | -7.7 % | 0 | +13.2 % | -8.4 % | -1.8 % | +1.7 % | +16.1 % | +11.8 % | -6.3 % |

Process alone moves the step by under 2 %; temperature moves it -8 % / +13 % to +16 %,
because the leg is a plain mirror (I_u/I0 fixed) while g_mb/I_D falls as 1/U_T; (n-1)/n of
the bulk-driven device stays at 0.20 +- 0.005, so the whole error is the missing 1/U_T.
Every voltage this block makes is built from U_T, so every current ratio it can make is
temperature-independent; a ratio that goes as 1/U_T needs a non-thermal voltage (a threshold
or threshold difference), whose process spread (tens of mV) would have to stay within about
1.7 mV to hold +-5 %. That was not attempted in this cut. The +-5 %
target is not met. Also, at the stated I_u = 45 pA the tt step is 1.17 mV, not 1.0 mV:
g_mb of this device at 5 nA is 38 nS, not 45 nS; I_u = 38 pA (37 diode units) would give
1.0 mV at tt.

## lean_trim

Ports: VIN VSS VTR VCP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FP FN.

- Unit: three pfet_01v8_lvt 0.42/20 in series (0.42/60), gate VTR. The long unit keeps its
  VSG at 45 to 70 pA above about 0.1 V at ff 70 C, where a 4/4 lvt device leaks 0.37 nA at
  VSG = 0; area 25 um2 per unit for matching.
- Bit i (0..3): 2^i units, switch pair pfet_01v8_lvt 0.42/8 with m = 2^i (equal current per
  switch finger, so every unit's drain sits at the same voltage); FP switch gate = inverted
  TRIMi, FN switch gate = TRIMi. Bit 4: 16 units, the other way round. One fixed unit to FN
  through an always-on switch of the same size.
- One inverter per bit: pfet_01v8_lvt 0.42/4 and nfet_01v8_lvt 0.42/4.
- Added after the tables below were run: a cascode per bit (pfet_01v8_lvt 0.42/4, m = the
  bit's units, gate VCP) between the units and the switches, so the units' drains sit at VCP
  plus a small VSG whatever FP, FN or the switches do. `trim_step.sp` rerun with it at tt,
  ss 0 C 0.8 V and ff 70 C 1.0 V: step / I_u 2.000, 2.000 and 1.999 (min 1.998, max 2.001).

Step (`trim_step.sp`, VTR from lean_iref, FP = FN = 0.2 V, TRIM pins from VIN-level pulse
sources through 10 kOhm, one code per 0.4 ms):

| corner | I_u pA | step pA/code | step / I_u (avg, min, max) | code-0 offset / I_u | I(FP)+I(FN) spread | steering error / I_u |
|---|---|---|---|---|---|---|
| tt 27 C 0.9 V | 44.3 | 88.6 | 2.000, 2.000, 2.000 | 0.000 | 0.001 % | 0.06 % |
| ss 0 C 0.8 V | 30.5 | 60.9 | 2.000, 2.000, 2.001 | 0.000 | 0.002 % | 0.06 % |
| ff 70 C 1.0 V | 68.7 | 137.3 | 1.999, 1.999, 1.999 | 0.000 | 0.002 % | 0.58 % |
| ss 70 C 0.8 V | 42.5 | 84.9 | 1.999 | 0.000 | 0.001 % | 0.92 % |
| ff 70 C 0.8 V | 64.7 | 129.3 | 1.999 | 0.000 | 0.002 % | 0.60 % |

The steering error (I(FP) against (v + 16) units of that code's own mean unit current) is the
leakage and drain-voltage error; it stays under 1 % of one unit at every corner. The spread of
the step over corners is the spread of I_u (30.5 to 68.7 pA), which is lean_iref's.

![Trim step](plots/trim_step.png)
