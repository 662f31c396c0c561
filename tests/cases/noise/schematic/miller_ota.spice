* miller_ota with a pair and a load of two devices each, written by hand
.subckt miller_ota vdd vss inp inn out
XPAIR diode first inn inp tail pair_case
XLOAD diode first vss vss load_case
XSECOND out first vss vss second_case
XRZ first plate vss rz_case
.ends miller_ota
