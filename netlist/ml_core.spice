* ----------------------------------------------------------------------------
* ml_core.spice : sense amplifier with two CAM cells on its match line
* ----------------------------------------------------------------------------

.subckt ml_core ml en en_b repf_b laen code_b2 code_b1 code_b0 vb fire match
+ wl bl0 blb0 sl0 slb0 bl1 blb1 sl1 slb1 vdd vss

* sense amplifier
xsense ml en en_b repf_b laen code_b2 code_b1 code_b0 vb fire match vdd vss ml_sense

* two cells
xcell0 bl0 blb0 wl sl0 slb0 ml vdd vss cam_cell
xcell1 bl1 blb1 wl sl1 slb1 ml vdd vss cam_cell

.ends ml_core
