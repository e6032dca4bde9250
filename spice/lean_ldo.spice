* ------------------------------------------------------------------------------------
* lean_ldo.spice             The whole regulator, three blocks
* ------------------------------------------------------------------------------------
.include ../build/xschem/lean_iref.spice
.include lean_ea.spice
.include ../build/xschem/lean_pass.spice

* VSNS is the loop's sense input, tied to VOUT at the load
.subckt lean_ldo VIN VSS VREF VOUT VSNS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xiref  VIN VSS VBP VCP VBN VCN lean_iref
xea    VIN VSS VREF VSNS VBP VCP VBN VCN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 G VOUT lean_ea
xpass  VIN VSS VREF VBN G VOUT lean_pass
.ends lean_ldo
