* ota_note case: cell_a, extracted
.subckt cell_a p q b
X0 p q b b sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 p b 2e-15
Cw1 p q 1e-15
Cw2 q b 4e-15
.ends cell_a
