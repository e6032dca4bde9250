source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
