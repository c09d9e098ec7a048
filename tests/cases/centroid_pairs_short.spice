* Netlist of the crossed test layout with one NB finger left out
.subckt pairs GA GB S DA DB
X1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 DB GB S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 DA GA S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 inner GA S S sky130_fd_pr__pfet_01v8 w=1 l=0.15
X6 GB GB S S sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 GB GB S S sky130_fd_pr__pfet_01v8 w=1 l=0.15
X8 S GA inner S sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
