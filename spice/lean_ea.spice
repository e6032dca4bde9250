* lean_ea: the error amplifier core that is drawn (lean_ota + lean_trim + lean_stage2).
* Ports: VIN VSS INP INN VBP VCP VBN VCN VTR TRIM4..TRIM0 G VOUT.
* INP is VREF (M1B's well), INN is VSNS (M2B's well). The core is drawn
* (layout/lean_ea.tcl), so its wire loads come from the extracted layout.
.include ../build/xschem/lean_ota.spice
.include ../build/xschem/lean_trim.spice
.include ../build/xschem/lean_stage2.spice

.subckt lean_ea VIN VSS INP INN VBP VCP VBN VCN VTR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 G VOUT
xota VIN VSS INP INN VBP VBN VCN FP FN O1 lean_ota
* FP is the folding node on M2B's side: current injected there raises VOUT.
xtrim VIN VSS VBP VTR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FP FN lean_trim
xs2 VIN VSS VBP O1 G VOUT lean_stage2
.ends lean_ea
