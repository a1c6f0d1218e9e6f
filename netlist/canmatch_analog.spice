* ----------------------------------------------------------------------------
* canmatch_analog.spice : the whole transistor macro
* ----------------------------------------------------------------------------

.subckt canmatch_analog
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ we se clk cal_go code2 code1 code0 cal_done
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ hit addr0 addr1 addr2 addr3 cal_fired vdd vss

* ----------------------------------------------------------------------------
* Search control and timing
* ----------------------------------------------------------------------------

xctrl se we cal_se cal_done se_i dsl dsl en en_b code2 code1 code0
+ code_b2 code_b1 code_b0 vdd vss search_ctrl
xlaen fire_rep se_i repf_b laen vdd vss laen_buffer
xwin clk cal_go fire_rep cal_se cal_fired vdd vss cal_window
xbias vb vdd vss ml_bias

* estimated wire loads: se_i across 16 columns, cal_se as copied into the
* window's timing path, and the control nets from their drivers to the first
* row; along the rows the control nets are part of each drawn core
cwire_se_i     se_i     vss 10f
cwire_en       en       vss 1f
cwire_en_b     en_b     vss 1f
cwire_laen     laen     vss 1f
cwire_repf_b   repf_b   vss 1f
cwire_code_b2  code_b2  vss 1f
cwire_code_b1  code_b1  vss 1f
cwire_code_b0  code_b0  vss 1f
cwire_fire_rep fire_rep vss 2f
cwire_cal_se   cal_se   vss 10f
cwire_vb       vb       vss 1f

* dummy search line
* Loaded like a real search line: one compare gate in each of 17 rows.
xdum0 dsl vss vss vdd vss replica_cell
xdum1 dsl vss vss vdd vss replica_cell
xdum2 dsl vss vss vdd vss replica_cell
xdum3 dsl vss vss vdd vss replica_cell
xdum4 dsl vss vss vdd vss replica_cell
xdum5 dsl vss vss vdd vss replica_cell
xdum6 dsl vss vss vdd vss replica_cell
xdum7 dsl vss vss vdd vss replica_cell
xdum8 dsl vss vss vdd vss replica_cell
xdum9 dsl vss vss vdd vss replica_cell
xdum10 dsl vss vss vdd vss replica_cell
xdum11 dsl vss vss vdd vss replica_cell
xdum12 dsl vss vss vdd vss replica_cell
xdum13 dsl vss vss vdd vss replica_cell
xdum14 dsl vss vss vdd vss replica_cell
xdum15 dsl vss vss vdd vss replica_cell
xdum16 dsl vss vss vdd vss replica_cell
cwire_dsl dsl vss 19f

* ----------------------------------------------------------------------------
* Search-line drivers
* ----------------------------------------------------------------------------

xsl0 key0 se_i sl0 slb0 vdd vss sl_driver
xsl1 key1 se_i sl1 slb1 vdd vss sl_driver
xsl2 key2 se_i sl2 slb2 vdd vss sl_driver
xsl3 key3 se_i sl3 slb3 vdd vss sl_driver
xsl4 key4 se_i sl4 slb4 vdd vss sl_driver
xsl5 key5 se_i sl5 slb5 vdd vss sl_driver
xsl6 key6 se_i sl6 slb6 vdd vss sl_driver
xsl7 key7 se_i sl7 slb7 vdd vss sl_driver
xsl8 key8 se_i sl8 slb8 vdd vss sl_driver
xsl9 key9 se_i sl9 slb9 vdd vss sl_driver
xsl10 key10 se_i sl10 slb10 vdd vss sl_driver
xsl11 key11 se_i sl11 slb11 vdd vss sl_driver
xsl12 key12 se_i sl12 slb12 vdd vss sl_driver
xsl13 key13 se_i sl13 slb13 vdd vss sl_driver
xsl14 key14 se_i sl14 slb14 vdd vss sl_driver
xsl15 key15 se_i sl15 slb15 vdd vss sl_driver

* wire loads: in columns 0 and 1 the drawn cores carry the lines, in the
* others 17 rows of the extracted drawn cell (1.117 fF a cell)
cwire_sl0 sl0 vss 1f
cwire_slb0 slb0 vss 1f
cwire_sl1 sl1 vss 1f
cwire_slb1 slb1 vss 1f
cwire_sl2 sl2 vss 19f
cwire_slb2 slb2 vss 19f
cwire_sl3 sl3 vss 19f
cwire_slb3 slb3 vss 19f
cwire_sl4 sl4 vss 19f
cwire_slb4 slb4 vss 19f
cwire_sl5 sl5 vss 19f
cwire_slb5 slb5 vss 19f
cwire_sl6 sl6 vss 19f
cwire_slb6 slb6 vss 19f
cwire_sl7 sl7 vss 19f
cwire_slb7 slb7 vss 19f
cwire_sl8 sl8 vss 19f
cwire_slb8 slb8 vss 19f
cwire_sl9 sl9 vss 19f
cwire_slb9 slb9 vss 19f
cwire_sl10 sl10 vss 19f
cwire_slb10 slb10 vss 19f
cwire_sl11 sl11 vss 19f
cwire_slb11 slb11 vss 19f
cwire_sl12 sl12 vss 19f
cwire_slb12 slb12 vss 19f
cwire_sl13 sl13 vss 19f
cwire_slb13 slb13 vss 19f
cwire_sl14 sl14 vss 19f
cwire_slb14 slb14 vss 19f
cwire_sl15 sl15 vss 19f
cwire_slb15 slb15 vss 19f

* ----------------------------------------------------------------------------
* Write path
* ----------------------------------------------------------------------------

xdec wa3 wa2 wa1 wa0 we wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 vdd vss wl_decoder
xbl0 wd0 bl0 blb0 vdd vss bl_driver
xbl1 wd1 bl1 blb1 vdd vss bl_driver
xbl2 wd2 bl2 blb2 vdd vss bl_driver
xbl3 wd3 bl3 blb3 vdd vss bl_driver
xbl4 wd4 bl4 blb4 vdd vss bl_driver
xbl5 wd5 bl5 blb5 vdd vss bl_driver
xbl6 wd6 bl6 blb6 vdd vss bl_driver
xbl7 wd7 bl7 blb7 vdd vss bl_driver
xbl8 wd8 bl8 blb8 vdd vss bl_driver
xbl9 wd9 bl9 blb9 vdd vss bl_driver
xbl10 wd10 bl10 blb10 vdd vss bl_driver
xbl11 wd11 bl11 blb11 vdd vss bl_driver
xbl12 wd12 bl12 blb12 vdd vss bl_driver
xbl13 wd13 bl13 blb13 vdd vss bl_driver
xbl14 wd14 bl14 blb14 vdd vss bl_driver
xbl15 wd15 bl15 blb15 vdd vss bl_driver

* wire loads: in columns 0 and 1 the drawn cores carry the lines, in the
* others 16 rows of the extracted drawn cell (0.963 fF a cell)
cwire_bl0 bl0 vss 1f
cwire_blb0 blb0 vss 1f
cwire_bl1 bl1 vss 1f
cwire_blb1 blb1 vss 1f
cwire_bl2 bl2 vss 15.4f
cwire_blb2 blb2 vss 15.4f
cwire_bl3 bl3 vss 15.4f
cwire_blb3 blb3 vss 15.4f
cwire_bl4 bl4 vss 15.4f
cwire_blb4 blb4 vss 15.4f
cwire_bl5 bl5 vss 15.4f
cwire_blb5 blb5 vss 15.4f
cwire_bl6 bl6 vss 15.4f
cwire_blb6 blb6 vss 15.4f
cwire_bl7 bl7 vss 15.4f
cwire_blb7 blb7 vss 15.4f
cwire_bl8 bl8 vss 15.4f
cwire_blb8 blb8 vss 15.4f
cwire_bl9 bl9 vss 15.4f
cwire_blb9 blb9 vss 15.4f
cwire_bl10 bl10 vss 15.4f
cwire_blb10 blb10 vss 15.4f
cwire_bl11 bl11 vss 15.4f
cwire_blb11 blb11 vss 15.4f
cwire_bl12 bl12 vss 15.4f
cwire_blb12 blb12 vss 15.4f
cwire_bl13 bl13 vss 15.4f
cwire_blb13 blb13 vss 15.4f
cwire_bl14 bl14 vss 15.4f
cwire_blb14 blb14 vss 15.4f
cwire_bl15 bl15 vss 15.4f
cwire_blb15 blb15 vss 15.4f

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------

xrow0 wl0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire0 match0 vdd vss cam_row
xrow1 wl1
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire1 match1 vdd vss cam_row
xrow2 wl2
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire2 match2 vdd vss cam_row
xrow3 wl3
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire3 match3 vdd vss cam_row
xrow4 wl4
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire4 match4 vdd vss cam_row
xrow5 wl5
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire5 match5 vdd vss cam_row
xrow6 wl6
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire6 match6 vdd vss cam_row
xrow7 wl7
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire7 match7 vdd vss cam_row
xrow8 wl8
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire8 match8 vdd vss cam_row
xrow9 wl9
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire9 match9 vdd vss cam_row
xrow10 wl10
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire10 match10 vdd vss cam_row
xrow11 wl11
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire11 match11 vdd vss cam_row
xrow12 wl12
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire12 match12 vdd vss cam_row
xrow13 wl13
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire13 match13 vdd vss cam_row
xrow14 wl14
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire14 match14 vdd vss cam_row
xrow15 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire15 match15 vdd vss cam_row

xrep
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire_rep match_rep vdd vss replica_row

* ----------------------------------------------------------------------------
* Priority encoder
* ----------------------------------------------------------------------------

xenc match15 match14 match13 match12 match11 match10 match9 match8 match7 match6 match5 match4 match3 match2 match1 match0 hit addr3 addr2 addr1 addr0 vdd vss prio_enc

.ends canmatch_analog
