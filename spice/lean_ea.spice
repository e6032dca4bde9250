* lean_ea: the error amplifier core that is drawn (lean_ota + lean_trim + lean_stage2).
* Ports: VIN VSS INP INN VBP VCP VBN VCN VTR TRIM4..TRIM0 G VOUT.
* INP is VREF (M1B's well), INN is VSNS (M2B's well). Until the core is drawn, the Cw_*
* capacitors are estimated wire loads on the high-impedance nets; they go once the layout
* is extracted.
.include ../build/xschem/lean_ota.spice
.include ../build/xschem/lean_trim.spice
.include ../build/xschem/lean_stage2.spice

.subckt lean_ea VIN VSS INP INN VBP VCP VBN VCN VTR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 G VOUT
xota VIN VSS INP INN VBP VBN VCN FP FN O1 lean_ota
* FP is the folding node on M2B's side: current injected there raises VOUT.
xtrim VIN VSS VBP VTR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FP FN lean_trim
xs2 VIN VSS VBP O1 G VOUT lean_stage2
* Estimated wire loads (schematic only).
Cw_o1 O1 VSS 20f
Cw_g G VSS 50f
Cw_fp FP VSS 15f
Cw_fn FN VSS 15f
Cw_vbp VBP VSS 30f
Cw_vbn VBN VSS 30f
Cw_vcn VCN VSS 20f
Cw_vcp VCP VSS 20f
Cw_vtr VTR VSS 20f
.ends lean_ea
