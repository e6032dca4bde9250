* ------------------------------------------------------------------------------------
* ota_share.sp               lean_ota offset and each device group's share
* ------------------------------------------------------------------------------------
* A servo holds O1 at VIN/2 by moving INN, so vos_mv = V(INN) - V(INP), as VOUT - VREF
* reads in the regulator. Each group's figure is the offset with only that group's
* mismatch left: the other devices' delvto is set to 0, its nominal value at tt.
* lean_iref and lean_trim (code 0) bias and load the OTA as in lean_ea; their own
* mismatch stays in every run, so it goes into sys_mv with the systematic offset.
.include ../build/xschem/lean_iref.spice
.include ../build/xschem/lean_trim.spice
.param vref=0.7

* ---- fixture ------------------------------------------------------------------------
VIN   vin   0  {vdd}
XREF  vin 0 vbp vcp vbn vcn lean_iref
XTRIM vin 0 vbp vtr 0 0 0 0 0 fp fn lean_trim
VOTA  vino  0  {vdd}
VREFS inp   0  {vref}
XDUT  vino 0 inp inn vbp vbn vcn fp fn o1 lean_ota
VO1   o1t   0  {vdd/2}
EFB   inn inp o1t o1 1
.nodeset v(o1)={vdd/2} v(inn)={vref}

* ---- measurement -------------------------------------------------------------------
* Every op opens a new plot, so the figures are kept as variables between them.
.control
op
let vos = (v(inn) - v(inp)) * 1000
set vos = $&vos
let iota = -i(vota) * 1e9
set iota = $&iota

* each device's draw
let d_m1b = @m.xdut.xm1b.msky130_fd_pr__pfet_01v8[delvto]
set d_m1b = $&d_m1b
let d_m2b = @m.xdut.xm2b.msky130_fd_pr__pfet_01v8[delvto]
set d_m2b = $&d_m2b
let d_mn1a = @m.xdut.xmn1a.msky130_fd_pr__nfet_01v8[delvto]
set d_mn1a = $&d_mn1a
let d_mn1b = @m.xdut.xmn1b.msky130_fd_pr__nfet_01v8[delvto]
set d_mn1b = $&d_mn1b
let d_mn2a = @m.xdut.xmn2a.msky130_fd_pr__nfet_01v8[delvto]
set d_mn2a = $&d_mn2a
let d_mn2b = @m.xdut.xmn2b.msky130_fd_pr__nfet_01v8[delvto]
set d_mn2b = $&d_mn2b
let d_mc1 = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[delvto]
set d_mc1 = $&d_mc1
let d_mc2 = @m.xdut.xmc2.msky130_fd_pr__nfet_01v8_lvt[delvto]
set d_mc2 = $&d_mc2
let d_ml1 = @m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[delvto]
set d_ml1 = $&d_ml1
let d_ml2 = @m.xdut.xml2.msky130_fd_pr__pfet_01v8_lvt[delvto]
set d_ml2 = $&d_ml2
let d_mt0 = @m.xdut.xmt0.msky130_fd_pr__pfet_01v8_lvt[delvto]
set d_mt0 = $&d_mt0
let d_mt1 = @m.xdut.xmt1.msky130_fd_pr__pfet_01v8_lvt[delvto]
set d_mt1 = $&d_mt1
let d_mt2 = @m.xdut.xmt2.msky130_fd_pr__pfet_01v8_lvt[delvto]
set d_mt2 = $&d_mt2
let d_mt3 = @m.xdut.xmt3.msky130_fd_pr__pfet_01v8_lvt[delvto]
set d_mt3 = $&d_mt3

* no mismatch in lean_ota: the systematic offset and the fixture's
alter @m.xdut.xm1b.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xdut.xm2b.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xdut.xmn1a.msky130_fd_pr__nfet_01v8[delvto] = 0
alter @m.xdut.xmn1b.msky130_fd_pr__nfet_01v8[delvto] = 0
alter @m.xdut.xmn2a.msky130_fd_pr__nfet_01v8[delvto] = 0
alter @m.xdut.xmn2b.msky130_fd_pr__nfet_01v8[delvto] = 0
alter @m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0
alter @m.xdut.xmc2.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0
alter @m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
alter @m.xdut.xml2.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
alter @m.xdut.xmt0.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
alter @m.xdut.xmt1.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
alter @m.xdut.xmt2.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
alter @m.xdut.xmt3.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
op
let sys = (v(inn) - v(inp)) * 1000
set sys = $&sys

* pair M1B/M2B alone
alter @m.xdut.xm1b.msky130_fd_pr__pfet_01v8[delvto] = $d_m1b
alter @m.xdut.xm2b.msky130_fd_pr__pfet_01v8[delvto] = $d_m2b
op
let pair = (v(inn) - v(inp)) * 1000
set pair = $&pair
alter @m.xdut.xm1b.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xdut.xm2b.msky130_fd_pr__pfet_01v8[delvto] = 0

* fold sinks MN1/MN2 alone
alter @m.xdut.xmn1a.msky130_fd_pr__nfet_01v8[delvto] = $d_mn1a
alter @m.xdut.xmn1b.msky130_fd_pr__nfet_01v8[delvto] = $d_mn1b
alter @m.xdut.xmn2a.msky130_fd_pr__nfet_01v8[delvto] = $d_mn2a
alter @m.xdut.xmn2b.msky130_fd_pr__nfet_01v8[delvto] = $d_mn2b
op
let sink = (v(inn) - v(inp)) * 1000
set sink = $&sink
alter @m.xdut.xmn1a.msky130_fd_pr__nfet_01v8[delvto] = 0
alter @m.xdut.xmn1b.msky130_fd_pr__nfet_01v8[delvto] = 0
alter @m.xdut.xmn2a.msky130_fd_pr__nfet_01v8[delvto] = 0
alter @m.xdut.xmn2b.msky130_fd_pr__nfet_01v8[delvto] = 0

* cascodes MC1/MC2 alone
alter @m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $d_mc1
alter @m.xdut.xmc2.msky130_fd_pr__nfet_01v8_lvt[delvto] = $d_mc2
op
let cascode = (v(inn) - v(inp)) * 1000
set cascode = $&cascode
alter @m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0
alter @m.xdut.xmc2.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0

* lvt mirror ML1/ML2 alone
alter @m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $d_ml1
alter @m.xdut.xml2.msky130_fd_pr__pfet_01v8_lvt[delvto] = $d_ml2
op
let mirror = (v(inn) - v(inp)) * 1000
set mirror = $&mirror
alter @m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
alter @m.xdut.xml2.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0

* tail MT0..MT3 alone
alter @m.xdut.xmt0.msky130_fd_pr__pfet_01v8_lvt[delvto] = $d_mt0
alter @m.xdut.xmt1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $d_mt1
alter @m.xdut.xmt2.msky130_fd_pr__pfet_01v8_lvt[delvto] = $d_mt2
alter @m.xdut.xmt3.msky130_fd_pr__pfet_01v8_lvt[delvto] = $d_mt3
op
let tail = (v(inn) - v(inp)) * 1000
set tail = $&tail
alter @m.xdut.xmt0.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
alter @m.xdut.xmt1.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
alter @m.xdut.xmt2.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
alter @m.xdut.xmt3.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0

* the figures, and the groups' sum against the whole (the offset adds up)
let vos_mv = $vos
let sys_mv = $sys
let iota_na = $iota
let pair_mv = $pair - sys_mv
let sink_mv = $sink - sys_mv
let cascode_mv = $cascode - sys_mv
let mirror_mv = $mirror - sys_mv
let tail_mv = $tail - sys_mv
let rest_mv = vos_mv - sys_mv - pair_mv - sink_mv - cascode_mv - mirror_mv - tail_mv

* a biased OTA only (tail near 10 nA, not the reference's zero-current state)
if iota_na > 5
  print vos_mv sys_mv pair_mv sink_mv cascode_mv mirror_mv tail_mv rest_mv iota_na
end
.endc
.end
