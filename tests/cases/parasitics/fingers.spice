* three fingers of one device and a fourth of another

.subckt pair d1 d2 g s b
X0 d1 g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.5
X1 d1 g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.5

X2 d2 g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.5
X3 d1 g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.5
C0 d1 0 1f
.ends pair
