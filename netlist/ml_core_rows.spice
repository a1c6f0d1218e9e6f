* ----------------------------------------------------------------------------
* ml_core_rows.spice : three match-line cores as mirrored array rows
* ----------------------------------------------------------------------------

.subckt ml_core_rows en en_b repf_b laen code_b2 code_b1 code_b0 vb
+ ml_a fire_a match_a wl_a ml_b fire_b match_b wl_b ml_c fire_c match_c wl_c
+ bl0 blb0 sl0 slb0 bl1 blb1 sl1 slb1 vdd vss

xa ml_a en en_b repf_b laen code_b2 code_b1 code_b0 vb fire_a match_a
+ wl_a bl0 blb0 sl0 slb0 bl1 blb1 sl1 slb1 vdd vss ml_core
xb ml_b en en_b repf_b laen code_b2 code_b1 code_b0 vb fire_b match_b
+ wl_b bl0 blb0 sl0 slb0 bl1 blb1 sl1 slb1 vdd vss ml_core
xc ml_c en en_b repf_b laen code_b2 code_b1 code_b0 vb fire_c match_c
+ wl_c bl0 blb0 sl0 slb0 bl1 blb1 sl1 slb1 vdd vss ml_core

.ends ml_core_rows
