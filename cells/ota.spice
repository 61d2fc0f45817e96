* ota, written by ticas netlist ota from design/ota.toml
.subckt ota inp inn outp outn vcm ibias vdd vss
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=7.02 l=1 nf=2 ad=0.9828 as=2.0007 pd=7.58 ps=15.18
XMbias_p vbp1 ibias vss vss sky130_fd_pr__nfet_01v8 w=7.02 l=1 nf=2 ad=0.9828 as=2.0007 pd=7.58 ps=15.18
XMbias_pc vbp2 ibias vss vss sky130_fd_pr__nfet_01v8 w=7.02 l=1 nf=2 ad=0.9828 as=2.0007 pd=7.58 ps=15.18
XMref_p vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.36 l=0.5 nf=2 ad=1.3104 as=2.6676 pd=9.92 ps=19.86
XMfeed_nc vbn2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.36 l=0.5 nf=2 ad=1.3104 as=2.6676 pd=9.92 ps=19.86
XMdiode_pc vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.58 l=1 nf=3 ad=1.6212 as=3.3003 pd=12.42 ps=24.87
XMdiode_nc vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=0.86 l=1 nf=1 ad=0.1204 as=0.2451 pd=1.14 ps=2.29
XMtail tail vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=580 l=0.5 nf=116 ad=81.2 as=165.3 pd=612.48 ps=1226.12
XMpair_p foldn inp tail vdd sky130_fd_pr__pfet_01v8 w=595.2 l=0.18 nf=120 ad=83.328 as=169.632 pd=628.8 ps=1258.8
XMpair_n foldp inn tail vdd sky130_fd_pr__pfet_01v8 w=595.2 l=0.18 nf=120 ad=83.328 as=169.632 pd=628.8 ps=1258.8
XMsink_n foldn ibias vss vss sky130_fd_pr__nfet_01v8 w=332.32 l=1 nf=67 ad=46.5248 as=94.7112 pd=351.08 ps=702.83
XMsink_p foldp ibias vss vss sky130_fd_pr__nfet_01v8 w=332.32 l=1 nf=67 ad=46.5248 as=94.7112 pd=351.08 ps=702.83
XMncas_n outn vbn2 foldn vss sky130_fd_pr__nfet_01v8 w=96.4 l=1 nf=20 ad=13.496 as=27.474 pd=102 ps=204.2
XMncas_p outp vbn2 foldp vss sky130_fd_pr__nfet_01v8 w=96.4 l=1 nf=20 ad=13.496 as=27.474 pd=102 ps=204.2
XMpcas_n outn vbp2 highn vdd sky130_fd_pr__pfet_01v8_lvt w=521.85 l=0.35 nf=105 ad=73.059 as=148.727 pd=551.25 ps=1103.55
XMpcas_p outp vbp2 highp vdd sky130_fd_pr__pfet_01v8_lvt w=521.85 l=0.35 nf=105 ad=73.059 as=148.727 pd=551.25 ps=1103.55
XMsource_n highn vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=38.32 l=0.5 nf=8 ad=5.3648 as=10.9212 pd=40.56 ps=81.2
XMsource_p highp vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=38.32 l=0.5 nf=8 ad=5.3648 as=10.9212 pd=40.56 ps=81.2
XMtrim_n highn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=115 l=0.5 nf=23 ad=16.1 as=32.775 pd=121.44 ps=243.11
XMtrim_p highp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=115 l=0.5 nf=23 ad=16.1 as=32.775 pd=121.44 ps=243.11
XMcm_tail1 cmt1 ibias vss vss sky130_fd_pr__nfet_01v8 w=21.55 l=1 nf=5 ad=3.017 as=6.14175 pd=22.95 ps=45.95
XMcm_tail2 cmt2 ibias vss vss sky130_fd_pr__nfet_01v8 w=21.55 l=1 nf=5 ad=3.017 as=6.14175 pd=22.95 ps=45.95
XMcm_outp cmsense outp cmt1 vss sky130_fd_pr__nfet_01v8_lvt w=40.95 l=0.35 nf=9 ad=5.733 as=11.6707 pd=43.47 ps=87.03
XMcm_ref1 cmfb vcm cmt1 vss sky130_fd_pr__nfet_01v8_lvt w=40.95 l=0.35 nf=9 ad=5.733 as=11.6707 pd=43.47 ps=87.03
XMcm_ref2 cmfb vcm cmt2 vss sky130_fd_pr__nfet_01v8_lvt w=40.95 l=0.35 nf=9 ad=5.733 as=11.6707 pd=43.47 ps=87.03
XMcm_outn cmsense outn cmt2 vss sky130_fd_pr__nfet_01v8_lvt w=40.95 l=0.35 nf=9 ad=5.733 as=11.6707 pd=43.47 ps=87.03
XMcm_sense cmsense cmsense vdd vdd sky130_fd_pr__pfet_01v8 w=28.74 l=0.5 nf=6 ad=4.0236 as=8.1909 pd=30.42 ps=60.9
XMcm_diode cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=28.74 l=0.5 nf=6 ad=4.0236 as=8.1909 pd=30.42 ps=60.9
.ends ota
