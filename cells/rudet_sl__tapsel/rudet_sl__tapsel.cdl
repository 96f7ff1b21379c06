* rudet_sl__tapsel: tapped delay-line stage, written by hand from the circuit.
*   line inverter A -> Y; N = !(S & A); M = !(CI_B & N); CO_B = !M = CI_B & !(S & A).
*   All nmos W 0.66, pmos W 1.0, L 0.15.
.subckt rudet_sl__tapsel A S CI_B Y CO_B VPWR VGND
XLN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XLP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNSA N S M1 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNSB M1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XPSA N S VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPSB N A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNCA M CI_B M2 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNCB M2 N VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XPCA M CI_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPCB M N VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XCON CO_B M VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XCOP CO_B M VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
