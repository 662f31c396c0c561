* ota_note case: a capacitor without a value
.subckt miller_ota vdd vss inp inn out
Cw0 first vss
.ends miller_ota
