* two fingers on the same nets whose lengths differ
.subckt pair d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.5
X1 d g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.6
.ends pair
