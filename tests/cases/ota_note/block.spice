* ota_note case: a block of two instances
.subckt block vss first out
XA first out vss cell_a
XB first first vss cell_b
.ends block
