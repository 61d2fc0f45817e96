* two cells that each hold one device on the same local nets
.subckt left d g s
X0 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends left
.subckt right d g s
X0 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends right
