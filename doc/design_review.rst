LEAN: cases of the second review of the plan
=============================================

The cases that held for the plan, each in brief, with what the design does about it. Figures
are schematic, from ``signoff run signoff/lean.toml`` unless a design deck is named.

1. No-load oscillation hidden behind a good first crossing
----------------------------------------------------------

Held. With the plan's no-load values (g_mP 0.6 uS, g_m2 0.2 uS, g_mb 45 nS, Cc1 8 pF,
Cc2 2.5 pF, 2 pF more on G, 50 pF load) a three-node small-signal model of the loop gives
three unity crossings: the first at 0.97 kHz with 85 degrees, the last at 3.8 kHz with
-40 degrees, so the loop oscillates although the first margin looks fine.

What the design does: the stb bench now counts every unity crossing and prints the smallest
phase margin over all of them, and the gain margin at each -180 degree crossing above the
first one. The project's rows pm_noload (45 deg, no load), gm_loop (6 dB, no load, 1 uA and
200 uA) and noload_still (VOUT still with no load, from the iq bench) run at every corner.
They are met: one crossing everywhere, gain margin 7.2 dB at ss 0 C with no load. The same
rows caught a later stage-2 change that rang with no load at ss 0 C (design notes).

2. Overshoot on load release
----------------------------

Held. The first cut overshot by 141 mV at tt on the 200 uA to 1 uA release (design deck);
only stage 2's fixed pull-up raises G, and MDIS at its VSG carries far too little to clamp.

What the design does: the step bench prints overshoot_mv, held by the project's row
overshoot (80 mV, every corner, VREF 0.4 and 0.7 V). A stronger pull-up (30 nA) brings it to
92 mV at tt and 109 mV at ss 0 C, VREF 0.4 V: the row misses and stands in signoff/pending.
Two further circuits cut it under 60 mV but made the unloaded loop ring at ss 0 C; both are
recorded in the design notes.
