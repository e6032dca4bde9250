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
