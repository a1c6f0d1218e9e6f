* ----------------------------------------------------------------------------
* replica_row.spice : always-matching row that times latch enable
* ----------------------------------------------------------------------------

.subckt replica_row
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire match vdd vss

* core with masked cells
* The two core cells have their search lines at vss, so they never pull down
* and add their ml load as the margin over a word row.
xcore ml en en_b repf_b laen code_b2 code_b1 code_b0 vb fire match
+ vss vss vdd vss vss vss vdd vss vss vdd vss ml_core

* sixteen replica cells on the real search lines
xrep0  sl0  slb0  ml vdd vss replica_cell
xrep1  sl1  slb1  ml vdd vss replica_cell
xrep2  sl2  slb2  ml vdd vss replica_cell
xrep3  sl3  slb3  ml vdd vss replica_cell
xrep4  sl4  slb4  ml vdd vss replica_cell
xrep5  sl5  slb5  ml vdd vss replica_cell
xrep6  sl6  slb6  ml vdd vss replica_cell
xrep7  sl7  slb7  ml vdd vss replica_cell
xrep8  sl8  slb8  ml vdd vss replica_cell
xrep9  sl9  slb9  ml vdd vss replica_cell
xrep10 sl10 slb10 ml vdd vss replica_cell
xrep11 sl11 slb11 ml vdd vss replica_cell
xrep12 sl12 slb12 ml vdd vss replica_cell
xrep13 sl13 slb13 ml vdd vss replica_cell
xrep14 sl14 slb14 ml vdd vss replica_cell
xrep15 sl15 slb15 ml vdd vss replica_cell

* wire load of the 16 replica cells, at the drawn cam_cell's 0.674 fF a cell
cwire_ml ml vss 10.8f

.ends replica_row
