* ota_note case: cell_b, both ports on one block net
.subckt cell_b d g s
Cw0 d g 5e-15
Cw1 d s 3e-15
Cw2 g s 0.5e-15
.ends cell_b
