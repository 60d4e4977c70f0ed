* 32-branch IREF source with one gate line, for benches
.subckt iref32 VDD VSS B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31
+ params: iref=40u ratio=4 branch_w=16 branch_l=1 c_gate=0

* master
IMASTER GATE VSS {ratio*iref}
XMASTER GATE GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={ratio*branch_w}

* gate line decoupling to VDD
* Left at 0, because a few pF slow the line's recovery more than they lower the kick
* and so raise the error 25 ns after a step.
CGATE GATE VDD {c_gate}

* branches
XB0 B0 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB1 B1 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB2 B2 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB3 B3 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB4 B4 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB5 B5 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB6 B6 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB7 B7 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB8 B8 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB9 B9 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB10 B10 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB11 B11 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB12 B12 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB13 B13 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB14 B14 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB15 B15 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB16 B16 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB17 B17 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB18 B18 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB19 B19 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB20 B20 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB21 B21 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB22 B22 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB23 B23 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB24 B24 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB25 B25 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB26 B26 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB27 B27 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB28 B28 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB29 B29 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB30 B30 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
XB31 B31 GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={branch_l} W={branch_w}
.ends
