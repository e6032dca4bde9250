# LEAN review table

The findings F1 to F8 of "LEAN design review of the plan", each with the test or run that
shows it and that run's result. Every figure here is schematic (no layout exists yet), from
`signoff run signoff/lean.toml` at the corners tt (0.9 V, 27 C), ss_cold (0.8 V, 0 C) and
ff_hot (1.0 V, 70 C), unless another run is named. The cases of the second review of the plan
are in `doc/design_review.rst` and in the rows gm_loop, noload_still and overshoot below.

| ID | Finding | Test or run | Result |
|---|---|---|---|
| F1 | Loop unstable at no load | Row pm_noload (stb at iload = 0, every unity crossing, every corner); row gm_loop (gain margin at 0, 1 uA, 200 uA); row noload_still (iq bench: VOUT peak to peak over the last ms with no load, every corner); IMIN = 30 nA from VBN in lean_pass | Met: phase margin 81 to 90 deg with no load, one unity crossing at every corner; gain margin 7.2 dB at ss_cold with no load (the least, row 6 dB); VOUT still to under 1 uV. The margin at ss_cold is thin: there MP carries IMIN alone and stage 2's g_m is near MP's (see the design notes on the overshoot attempts) |
| F2 | Load step needs a strong, fast pull-down on G | Row undershoot (step bench, 1 to 200 uA in 100 us, every corner); the bench also prints t_catch_us, the time to VOUT's lowest point | Met: 79.8 mV at tt (row 80), 76 mV at ss_cold, 49 mV at ff_hot; VOUT turns 3 to 4 us into the ramp. Stage 2: exponential PMOS input on O1, N2 mirror diode 0.5/0.5, 30 nA base; Cc2 = 1.0 pF against about 1.5 pF of MP gate (Cc2 < 1.2 x Cg, because a larger Cc2 made the undershoot worse: 97 mV at 3.6 pF). The peak pull-down current into G is not printed: a device current is not probed in the bench |
| F3 | MP sized at tt; leaks at ff 70 C | Row mp_drive (pass bench, lean_pass alone, G at 0.15 V, VSD 0.1 V, ss_cold); op bench (g_top_mv = VIN - G) | Met: 261 uA at ss_cold (row 250). MP is lvt W 400, L 0.45 (not 525/0.35: the 0.35 um bin leaks 38 nA at tt); MDIS lvt W 1400, L 0.55, own well on VOUT, sinks MP's ff 70 C leak (1.7 to 2.5 uA) at VSG = 0. At ff_hot and 10 uA, VIN - G is 82 mV (VREF 0.4) and 106 mV (VREF 0.7) |
| F4 | Trim step is PTAT | Trim row (every corner, 30 samples); trim step of the regulator with no mismatch (design deck) | Not fixed: VTR is a plain mirror of I0. Step 2.05 mV at tt, 1.85 at ss 0 C, 2.4 at ff 70 C. The trim row misses at one sample of 90 (7.1 mV at ss_cold sample 25), mostly from mirror mismatch between the VTR leg and the tail (listed in signoff/pending) |
| F5 | Offset sigma sized from vth0 only | Row offset_sigma (30 samples at tt) | Met at 5.3 mV (row 9), missing the 3 mV target. The 30-sample run of lean_ota alone with each device group's share has not been run (listed) |
| F6 | Pair source below the folding nodes at ff 70 C | Rows fold_window and pair_window (op bench, 10 uA, VREF 0.4 and 0.7 V, every corner) | Met: FP and FN 18 mV or more above 4 U_T + 30 mV (least at ss_cold); S 64 mV or more above that floor plus the folding nodes (least at ff_hot, VREF 0.4). The gates sit on VSS, not on a VGP replica: with the pair at L 0.5 um, W 400, S stays between 0.41 V (ff_hot) and 0.62 V (ss_cold), inside the window at every corner, so the replica was not built. S - VREF: +150 mV at ss_cold and +93 mV at tt with VREF 0.4 V (forward, at 0 and 27 C), +7 mV at ff_hot; the regulate rows at VREF 0.4 V are met |
| F7 | Benches that pass a regulator that never came up | startup settles to VREF, prints no value if it never does; iq prints only with VOUT within 15 mV and still; planted faults startup_cut (start-up injector's drain on a dangling net, fails startup_ref) and mp_gate_vin (MP's gate on VIN, fails startup) | Met: both faults are caught by `signoff run` (faults 2 of 2). The cut reference self-starts at ff 70 C through lvt leakage, so startup_cut is caught at tt and ss_cold |
| F8 | Noise stretch near its floor | Stretch row noise (every corner) | Missed (stretch): 328 to 330 uVrms against 150. Each device's contribution has not been printed yet (listed) |
