* ota, written by ticas netlist ota from design/ota.toml
.subckt ota inp inn outp outn vcm ibias vdd vss
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=7.02 l=1 nf=2
XMbias_p vbp1 ibias vss vss sky130_fd_pr__nfet_01v8 w=7.02 l=1 nf=2
XMbias_pc vbp2 ibias vss vss sky130_fd_pr__nfet_01v8 w=7.02 l=1 nf=2
XMref_p vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.36 l=0.5 nf=2
XMfeed_nc vbn2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.36 l=0.5 nf=2
XMdiode_pc vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.58 l=1 nf=3
XMdiode_nc vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=1 nf=1
XMtail tail vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=723.55 l=0.5 nf=145
XMpair_p foldn inp tail vdd sky130_fd_pr__pfet_01v8 w=321.1 l=0.18 nf=65
XMpair_n foldp inn tail vdd sky130_fd_pr__pfet_01v8 w=321.1 l=0.18 nf=65
XMsink_n foldn ibias vss vss sky130_fd_pr__nfet_01v8 w=434.13 l=1 nf=87
XMsink_p foldp ibias vss vss sky130_fd_pr__nfet_01v8 w=434.13 l=1 nf=87
XMncas_n outn vbn2 foldn vss sky130_fd_pr__nfet_01v8 w=75.52 l=0.5 nf=16
XMncas_p outp vbn2 foldp vss sky130_fd_pr__nfet_01v8 w=75.52 l=0.5 nf=16
XMpcas_n outn vbp2 highn vdd sky130_fd_pr__pfet_01v8_lvt w=486.08 l=0.35 nf=98
XMpcas_p outp vbp2 highp vdd sky130_fd_pr__pfet_01v8_lvt w=486.08 l=0.35 nf=98
XMsource_n highn vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=54.23 l=0.5 nf=11
XMsource_p highp vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=54.23 l=0.5 nf=11
XMtrim_n highn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=162.69 l=0.5 nf=33
XMtrim_p highp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=162.69 l=0.5 nf=33
XMcm_tail1 cmt1 ibias vss vss sky130_fd_pr__nfet_01v8 w=30.52 l=1 nf=7
XMcm_tail2 cmt2 ibias vss vss sky130_fd_pr__nfet_01v8 w=30.52 l=1 nf=7
XMcm_outp cmsense outp cmt1 vss sky130_fd_pr__nfet_01v8_lvt w=57.96 l=0.35 nf=12
XMcm_ref1 cmfb vcm cmt1 vss sky130_fd_pr__nfet_01v8_lvt w=57.96 l=0.35 nf=12
XMcm_ref2 cmfb vcm cmt2 vss sky130_fd_pr__nfet_01v8_lvt w=57.96 l=0.35 nf=12
XMcm_outn cmsense outn cmt2 vss sky130_fd_pr__nfet_01v8_lvt w=57.96 l=0.35 nf=12
XMcm_sense cmsense cmsense vdd vdd sky130_fd_pr__pfet_01v8 w=40.68 l=0.5 nf=9
XMcm_diode cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=40.68 l=0.5 nf=9
.ends ota
