* lean_ldo: the whole regulator, lean_iref + lean_ea + lean_pass.
* Ports: VIN VSS VREF VOUT VSNS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0.
* VSNS is the loop's sense input (M2B's well), tied to VOUT at the load.
.include ../build/xschem/lean_iref.spice
.include lean_ea.spice
.include ../build/xschem/lean_pass.spice

.subckt lean_ldo VIN VSS VREF VOUT VSNS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xiref VIN VSS VBP VCP VBN VCN VTR lean_iref
xea VIN VSS VREF VSNS VBP VCP VBN VCN VTR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 G VOUT lean_ea
xpass VIN VSS VREF VBN G VOUT lean_pass
.ends lean_ldo
