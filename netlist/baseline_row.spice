* ----------------------------------------------------------------------------
* baseline_row.spice : precharge-high NOR row, energy reference only
* ----------------------------------------------------------------------------

.subckt baseline_row wl
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ pre out vdd vss

xsense ml pre out vdd vss baseline_sense

* sixteen cells
xcell0  bl0  blb0  wl sl0  slb0  ml vdd vss cam_cell
xcell1  bl1  blb1  wl sl1  slb1  ml vdd vss cam_cell
xcell2  bl2  blb2  wl sl2  slb2  ml vdd vss cam_cell
xcell3  bl3  blb3  wl sl3  slb3  ml vdd vss cam_cell
xcell4  bl4  blb4  wl sl4  slb4  ml vdd vss cam_cell
xcell5  bl5  blb5  wl sl5  slb5  ml vdd vss cam_cell
xcell6  bl6  blb6  wl sl6  slb6  ml vdd vss cam_cell
xcell7  bl7  blb7  wl sl7  slb7  ml vdd vss cam_cell
xcell8  bl8  blb8  wl sl8  slb8  ml vdd vss cam_cell
xcell9  bl9  blb9  wl sl9  slb9  ml vdd vss cam_cell
xcell10 bl10 blb10 wl sl10 slb10 ml vdd vss cam_cell
xcell11 bl11 blb11 wl sl11 slb11 ml vdd vss cam_cell
xcell12 bl12 blb12 wl sl12 slb12 ml vdd vss cam_cell
xcell13 bl13 blb13 wl sl13 slb13 ml vdd vss cam_cell
xcell14 bl14 blb14 wl sl14 slb14 ml vdd vss cam_cell
xcell15 bl15 blb15 wl sl15 slb15 ml vdd vss cam_cell

* wire loads of 16 cells, at the drawn cam_cell's 0.674 fF of ml and
* 1.089 fF of wl a cell
cwire_ml ml vss 10.8f
cwire_wl wl vss 17.4f

.ends baseline_row
