* ota, written by ticas netlist ota from design/ota.toml
.subckt ota inp inn outp outn vcm ibias vdd vss
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=7.02 l=1 nf=2
XMbias_p vbp1 ibias vss vss sky130_fd_pr__nfet_01v8 w=7.02 l=1 nf=2
XMbias_pc vbp2 ibias vss vss sky130_fd_pr__nfet_01v8 w=7.02 l=1 nf=2
XMref_p vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.36 l=0.5 nf=2
XMfeed_nc vbn2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.36 l=0.5 nf=2
XMdiode_pc vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.58 l=1 nf=3
XMdiode_nc vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=1 nf=1
XMtail tail vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=748.5 l=0.5 nf=150
XMpair_p foldn inp tail vdd sky130_fd_pr__pfet_01v8 w=331.65 l=0.18 nf=67
XMpair_n foldp inn tail vdd sky130_fd_pr__pfet_01v8 w=331.65 l=0.18 nf=67
XMsink_n foldn ibias vss vss sky130_fd_pr__nfet_01v8 w=449.1 l=1 nf=90
XMsink_p foldp ibias vss vss sky130_fd_pr__nfet_01v8 w=449.1 l=1 nf=90
XMncas_n outn vbn2 foldn vss sky130_fd_pr__nfet_01v8 w=78.08 l=0.5 nf=16
XMncas_p outp vbn2 foldp vss sky130_fd_pr__nfet_01v8 w=78.08 l=0.5 nf=16
XMpcas_n outn vbp2 highn vdd sky130_fd_pr__pfet_01v8_lvt w=502.98 l=0.35 nf=101
XMpcas_p outp vbp2 highp vdd sky130_fd_pr__pfet_01v8_lvt w=502.98 l=0.35 nf=101
XMsource_n highn vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=56.16 l=0.5 nf=12
XMsource_p highp vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=56.16 l=0.5 nf=12
XMtrim_n highn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=168.3 l=0.5 nf=34
XMtrim_p highp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=168.3 l=0.5 nf=34
XMcm_tail1 cmt1 ibias vss vss sky130_fd_pr__nfet_01v8 w=31.57 l=1 nf=7
XMcm_tail2 cmt2 ibias vss vss sky130_fd_pr__nfet_01v8 w=31.57 l=1 nf=7
XMcm_outp cmsense outp cmt1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=12
XMcm_ref1 cmfb vcm cmt1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=12
XMcm_ref2 cmfb vcm cmt2 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=12
XMcm_outn cmsense outn cmt2 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=12
XMcm_sense cmsense cmsense vdd vdd sky130_fd_pr__pfet_01v8 w=42.12 l=0.5 nf=9
XMcm_diode cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=42.12 l=0.5 nf=9
.ends ota
