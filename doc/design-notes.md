# LEAN design notes

## lean_iref: self-cascode bias legs sized the wrong way round
First cut: the VCN and VCP legs used a narrow top (eight cascode units in series) over a wide
bottom (fifteen in parallel). The cascode consumers' nodes read 0.05 V (VCN) and 0.07 V (VCP)
at tt, under the 4 U_T + 30 mV floor. Cause: in weak inversion a self-cascode's middle node
sits at U_T ln(1 + S_top/S_bottom), so a wide bottom pulls it to millivolts. Fix: top = one
cascode unit, bottom = a long narrow triode device (nfet_01v8_lvt 5 x 0.42/20 in series;
pfet_01v8_lvt 0.42/10). Nodes now 0.163 to 0.223 V at every corner run.

## lean_iref: start-up pull-up conducted nanoamperes
First cut: Z was pulled up by a pfet_01v8 0.42/20 with its gate at VSS. Z sat at 0.24 V with
2.9 nA in the start-up branch at tt and 45 nA at ff 70 C, which also moved I0; at ss that
geometry stops ngspice (the kit's bin gives Pclm < 0, fatal). Fix: Z is pulled up by a MIM
cap from VIN during the ramp and, in DC, by the off-state leak of a pfet_01v8_lvt 1/4 with
its gate at VIN; a VBN-gated nfet holds Z at VSS once running. Start-up branch now 1.6 pA at
tt, 190 pA at ff 70 C.

## lean_iref: cut start-up copy still starts when hot
With the injector MSI removed the block stays off (pA) at 0 and 27 C and at ss 70 C, but
starts by itself at ff 70 C, tt 70 C and (10 ms ramp) ff 27 C: the lvt PMOS mirror's leakage
is enough to kick the loop. Cause: the leakage of pfet_01v8_lvt at VSG = 0 (0.37 nA for a 4/4
at ff 70 C). Not fixed: a planted start-up-cut fault is detected only at the cold and
room-temperature corners.

## lean_iref: VTR does not track g_mb (design-review F4 open)
The VTR leg is a plain mirror (I_u = I0/112.5). I_u/g_mb on the bulk-driven pfet_01v8 is
1.165 mV at tt 27 C and moves -8.4 % (ss 0 C) to +16.7 % (ff 70 C); process alone moves it
under 2 %. Cause: g_mb/I_D falls as 1/U_T ((n-1)/n stays 0.20), and every ratio made from
U_T-based voltages is temperature-independent. Not fixed; a 1/U_T ratio needs a non-thermal
voltage whose process spread would have to stay near 1.7 mV. Also, I_u = 45 pA gives 1.17 mV
at tt, not 1.0 mV (g_mb at 5 nA is 38 nS): 37 diode units instead of 31 would give 1.0 mV.

## lean_trim: bit-dependent switch drop gave a code-0 offset
First cut: one 0.42/8 switch pair per bit whatever its current. Code 0 read -0.12 I_u and the
steps ran 1.80 to 2.04 I_u. Cause: bit 4's switch carries 16 units, so its units' drains sat
higher and each delivered less current (drain-voltage effect of the unit). Fix: switch m =
number of units of the bit (and the fixed unit's switch m = 1), so every unit sees the same
drain voltage: steps 1.999 to 2.001 I_u, code-0 offset under 1e-5 I_u.

## Block benches: default gmin adds tens of picoamperes
With ngspice's default gmin (1e-12 S across every junction) the trim step read 1.94 I_u and
the steering error 0.46 I_u at tt. Cause: about a hundred junctions at 0.2 to 0.9 V each
leaking 0.2 to 0.9 pA through gmin, a current the silicon does not have. Fix: the block
benches set `.option gmin=1e-15`; the step then reads 2.000 I_u.

## lean_iref: VTR settles in milliseconds
At ss 0 C the trim bench's first codes read low when sampled 1.5 ms after the ramp. Cause: the
VTR diode (31 units of 0.42/60, about 6.6 pF of gate) is charged by the 1.2 nA leg. Fix in the
bench: codes start at 4 ms. For the regulator's start-up row the trim current takes about
2 ms at ss 0 C to reach its value.

## Loop polarity: the mirror's output on the wrong folding node
First closed loop (design deck, tt): VOUT sat at a rail. Cause: the OTA's output O1 was taken
on the folding node of M2B (the VSNS side), which makes the loop positive: VSNS down, M2B up,
that node's cascode current down, O1 up, G up, MP off. Fix: the PMOS mirror's diode sits on
M2B's side (FP) and O1 on M1B's side (FN); FP is then also the node where trim current raises
VOUT.

## cap_mim_m3_1: MF does not multiply
In the design deck Cc1 and Cc2 were written with `mf=`; the loop and step did not change with
it. Cause: the kit's subcircuit takes only w, l and mult (m); an unknown mf is dropped. Fix:
multiplicity by `m` (the xschem symbol writes both MF and m).

## False operating points with an ideal current load
`op` at 200 uA found VOUT at -0.2 V with MP off, and the 10 ms start-up ramp stayed there.
Cause: an ideal current sink keeps drawing its current at 0 V, so a state with VOUT pulled
below VSS solves the equations. Fix in the benches: transients start from a VIN ramp with the
load switched on after it; the stb and noise benches' load current collapses below about
0.1 V; the start-up load is a resistor that draws {iload} at VREF; benches print no figure
unless VOUT regulates.

## Quiescent current 184 nA at tt
First cut: iq read 184 nA against the 150 nA row (`signoff sim ... iq --corner tt`,
schematic); lean_pass alone drew 124 nA (a design deck with one supply a block). Cause: MP and
MDIS were pfet_01v8_lvt at L = 0.35 um, a short bin that leaks 38 nA (MP, W 200) and 91 nA
(MDIS, same size, 0.7 V across it) at VSG = 0 at tt. Fix: MDIS at L 0.55 um, where the leak at
ff 70 C over the leak at tt is largest (150), sized W 1400 to sink MP's ff 70 C leak at VREF
0.4 and 0.7 V; MP at L 0.45 um, W 400 (261 uA at ss 0 C with G at 0.15 V). iq then 126 nA
(run `signoff run`, schematic).

## Load step: the larger MP's gate slowed G
With MP at L 0.55, W 660 (363 um2 of gate) the undershoot rose from 72 to 105 mV at tt and
the overshoot to 132 mV (`signoff sim ... step --corner tt`, schematic). Cause: the step's first microseconds move G through Cc2 and then by
stage 2's pull-down, whose charge grows with G's capacitance. Fix: MP at L 0.45 um (half the
gate), Cc2 kept at 1 pF (a larger Cc2 made it worse: 97 mV at 3.6 pF), stage 2's pull-up and
base pull-down raised to 30 nA, and the mirror diode MS2 made small (0.5/0.5) so N2 follows.
Undershoot 79.1 mV at tt, 75.9 at ss 0 C, 47.4 at ff 70 C (`signoff sim signoff/lean.toml
step`, schematic).

## Trim step 3.05 mV a code
With 31 trim units in the VTR diode (I_u = I0/112.5, about 45 pA) the regulator moved 3.05 mV
a code at tt. Cause: the OTA's input pair (W 400, L 0.5 at 5 nA) has a g_mb near 29 nS, not
the 45 nS the unit was sized for. Fix: 47 units in the diode (I_u = I0/188); the step is now
2.05 mV at tt, 1.85 at ss 0 C 0.8 V and 2.4 at ff 70 C 1.0 V (no mismatch, design deck). The
spread is F4's: VTR is a plain mirror.

## Overshoot on load release, first attempt (second review, case 2)
The step bench reads 92 mV of overshoot at tt on the 200 uA to 1 uA release (`signoff run`,
schematic). Cause: only the
pull-up MS4 (30 nA) raises G, so MP keeps pushing current into VOUT until the rise couples
back through Cc2. Attempt 1 (not kept): a quasi-floating-gate pull-up, MS4's gate coupled
from N2 through a MIM capacitor and held at VBP by an lvt device at VSG = 0, so that MS4's
current rises exponentially when O1 rises. At tt it cut the undershoot to 39 mV and the
overshoot to 32 mV (`signoff sim` on a design copy, schematic); at ss 0 C the undershoot rose to 100 mV (MS4 at L 1 carries less there),
and with MS4 at L 4 and more coupling the loop oscillated at tt (150 mV peak to peak).

Attempt 2 (not kept): a bounded class-AB pull-up. MS4 (lvt 12/2) mirrors a PMOS diode whose
current is a VBN unit (5 nA) less a copy of MS1's current, so MS4's current grows up to
about five times when O1 rises and falls when O1 dips. Step (design copy, schematic): under-
and overshoot 69/60 mV at tt, 61/51 at ss 0 C, 43/31 at ff 70 C, VREF 0.7 V; iq 137 nA. But
with no load at ss 0 C the loop oscillated (iq bench: 17 mV peak to peak; stb: three unity
crossings, margin -159 deg), also with Cc1 doubled or tripled. Cause: the push-pull doubles
stage 2's g_m, and with no load at ss 0 C MP carries only IMIN (about 21 nA; MDIS leaks pA
there), so g_m2 is already near g_mP (the plan's rule is g_m2 <= g_mP/3): the inner loop
through Cc2 and Cc1 rings (second review, case 1). The plain stage 2 keeps a 7.2 dB gain
margin there. The case stays open in signoff/pending: the step wants a large stage-2 base
current, the unloaded loop a small one; the next attempt has to raise MP's floor at cold
(g_mP) without the iq row's 150 nA at tt, or shape stage 2's large-signal current without
its small-signal g_m.

## VCP had no consumer in lean_ota
The plan's folded cascode had a low-voltage cascode PMOS mirror on VCP. At ff 70 C an lvt
mirror device carries 5 nA at VSG 0.12 V, below the two saturation voltages (about 0.24 V)
that a low-voltage cascode mirror needs, and a pfet_01v8 mirror needs more VSG than 0.8 V
leaves at ss 0 C. Fix: lean_ota's mirror is a plain lvt mirror (W 20, L 20) and VCP now
cascodes the trim units in lean_trim, holding their drains whatever FP, FN or the switches do.
