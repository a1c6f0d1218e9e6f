* energy bench: match-line energy of canmatch rows against precharge-high rows
* ----------------------------------------------------------------------------
* energy.sp : one search, every word missing by one bit
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/ml_core.spice
.include $ROOT/netlist/cam_row.spice
.include $ROOT/netlist/replica_row.spice
.include $ROOT/netlist/baseline_row.spice
.include $ROOT/netlist/cal_window.spice
.include $ROOT/build/cases/energy_data.spice

* phase 0 is a calibration trial at code, phase 1 the measured search
.param code=4 phase=0

* The clamp bias starts near its operating point and settles in its boost
* mode for t0 before the trial or the search, as it would during reset.
.param t0=10n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The supplies are on from the start and every transient starts from uic.
* An operating point with the supply at zero does not converge at -40 C,
* and the stored words come from .ic.
* The rows of each array and the drivers of the nets their sensing needs
* have supplies of their own, so each charge is read alone. Both copies of
* search_ctrl also drive their own search lines, and that share is taken out
* as the difference of vctrl and vbctrl.
vdd    vdd    0 {vdd}
vrows  vrows  0 {vdd}
vrep   vrep   0 {vdd}
vbias  vbias  0 {vdd}
vctrl  vctrl  0 {vdd}
vlaen  vlaen  0 {vdd}
vbase  vbase  0 {vdd}
vbctrl vbctrl 0 {vdd}
vbpre  vbpre  0 {vdd}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

vsrc_clk   src_clk   0 pulse(0 {vdd} {t0+0.975n} 50p 50p 0.95n 2n)
vsrc_go    src_go    0 pwl(0 0 {t0+2.3n} 0 {t0+2.35n} {vdd*(1-phase)})
vsrc_se    src_se    0 pwl(0 0 {t0+3.0n} 0 {t0+3.05n} {vdd*phase} {t0+5.5n} {vdd*phase} {t0+5.55n} 0)
vsrc_done  src_done  0 pwl(0 0 {t0} 0 {t0+0.05n} {vdd*phase})
vsrc_code2 src_code2 0 {vdd*(floor(code/4)%2)}
vsrc_code1 src_code1 0 {vdd*(floor(code/2)%2)}
vsrc_code0 src_code0 0 {vdd*(code%2)}
xdrv_clk   clk      src_clk   vdd 0 sg13g2_buf_1
xdrv_go    cal_go   src_go    vdd 0 sg13g2_buf_1
xdrv_se    se       src_se    vdd 0 sg13g2_buf_1
xdrv_done  cal_done src_done  vdd 0 sg13g2_buf_1
xdrv_code2 code2    src_code2 vdd 0 sg13g2_buf_1
xdrv_code1 code1    src_code1 vdd 0 sg13g2_buf_1
xdrv_code0 code0    src_code0 vdd 0 sg13g2_buf_1
vsrc_key0 src_key0 0 {vdd*key0_0}
xdrv_key0 key0 src_key0 vdd 0 sg13g2_buf_1
vsrc_key1 src_key1 0 {vdd*key1_0}
xdrv_key1 key1 src_key1 vdd 0 sg13g2_buf_1
vsrc_key2 src_key2 0 {vdd*key2_0}
xdrv_key2 key2 src_key2 vdd 0 sg13g2_buf_1
vsrc_key3 src_key3 0 {vdd*key3_0}
xdrv_key3 key3 src_key3 vdd 0 sg13g2_buf_1
vsrc_key4 src_key4 0 {vdd*key4_0}
xdrv_key4 key4 src_key4 vdd 0 sg13g2_buf_1
vsrc_key5 src_key5 0 {vdd*key5_0}
xdrv_key5 key5 src_key5 vdd 0 sg13g2_buf_1
vsrc_key6 src_key6 0 {vdd*key6_0}
xdrv_key6 key6 src_key6 vdd 0 sg13g2_buf_1
vsrc_key7 src_key7 0 {vdd*key7_0}
xdrv_key7 key7 src_key7 vdd 0 sg13g2_buf_1
vsrc_key8 src_key8 0 {vdd*key8_0}
xdrv_key8 key8 src_key8 vdd 0 sg13g2_buf_1
vsrc_key9 src_key9 0 {vdd*key9_0}
xdrv_key9 key9 src_key9 vdd 0 sg13g2_buf_1
vsrc_key10 src_key10 0 {vdd*key10_0}
xdrv_key10 key10 src_key10 vdd 0 sg13g2_buf_1
vsrc_key11 src_key11 0 {vdd*key11_0}
xdrv_key11 key11 src_key11 vdd 0 sg13g2_buf_1
vsrc_key12 src_key12 0 {vdd*key12_0}
xdrv_key12 key12 src_key12 vdd 0 sg13g2_buf_1
vsrc_key13 src_key13 0 {vdd*key13_0}
xdrv_key13 key13 src_key13 vdd 0 sg13g2_buf_1
vsrc_key14 src_key14 0 {vdd*key14_0}
xdrv_key14 key14 src_key14 vdd 0 sg13g2_buf_1
vsrc_key15 src_key15 0 {vdd*key15_0}
xdrv_key15 key15 src_key15 vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* canmatch array
* ----------------------------------------------------------------------------

xctrl se 0 cal_se cal_done se_i dsl dsl en en_b code2 code1 code0
+ code_b2 code_b1 code_b0 vctrl 0 search_ctrl
xlaen fire_rep se_i repf_b laen vlaen 0 laen_buffer
xwin  clk cal_go fire_rep cal_se cal_fired vdd 0 cal_window
xbias vb vbias 0 ml_bias
.ic v(vb)={vb_start} v(xbias.xcd.1)={vb_start} v(xrep.xcore.xsense_x)={vdd}
.param vb_start=0.789 t_hold=2n
* From uic the clamp gates take their charge from vb in the first step,
* which leaves vb up to 17 mV low for hundreds of nanoseconds at ss. A bench
* source therefore holds vb at its start level until t_hold, before any
* trial or search, and is then switched off (1 Tohm).
.model hold_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
vhold_vb hold_vb 0 {vb_start}
vhold_on_vb hold_on_vb 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+50p} 0)
shold_vb vb hold_vb hold_on_vb 0 hold_switch

* wire loads as in the macro
cwire_se_i     se_i     0 10f
cwire_en       en       0 1f
cwire_en_b     en_b     0 1f
cwire_laen     laen     0 1f
cwire_repf_b   repf_b   0 1f
cwire_code_b2  code_b2  0 1f
cwire_code_b1  code_b1  0 1f
cwire_code_b0  code_b0  0 1f
cwire_fire_rep fire_rep 0 2f
cwire_cal_se   cal_se   0 10f
cwire_vb       vb       0 1f
xdum0 dsl 0 0 vdd 0 replica_cell
xdum1 dsl 0 0 vdd 0 replica_cell
xdum2 dsl 0 0 vdd 0 replica_cell
xdum3 dsl 0 0 vdd 0 replica_cell
xdum4 dsl 0 0 vdd 0 replica_cell
xdum5 dsl 0 0 vdd 0 replica_cell
xdum6 dsl 0 0 vdd 0 replica_cell
xdum7 dsl 0 0 vdd 0 replica_cell
xdum8 dsl 0 0 vdd 0 replica_cell
xdum9 dsl 0 0 vdd 0 replica_cell
xdum10 dsl 0 0 vdd 0 replica_cell
xdum11 dsl 0 0 vdd 0 replica_cell
xdum12 dsl 0 0 vdd 0 replica_cell
xdum13 dsl 0 0 vdd 0 replica_cell
xdum14 dsl 0 0 vdd 0 replica_cell
xdum15 dsl 0 0 vdd 0 replica_cell
xdum16 dsl 0 0 vdd 0 replica_cell
cwire_dsl dsl 0 19f
xsl0 key0 se_i sl0 slb0 vdd 0 sl_driver
cwire_sl0 sl0 0 1f
cwire_slb0 slb0 0 1f
xsl1 key1 se_i sl1 slb1 vdd 0 sl_driver
cwire_sl1 sl1 0 1f
cwire_slb1 slb1 0 1f
xsl2 key2 se_i sl2 slb2 vdd 0 sl_driver
cwire_sl2 sl2 0 19f
cwire_slb2 slb2 0 19f
xsl3 key3 se_i sl3 slb3 vdd 0 sl_driver
cwire_sl3 sl3 0 19f
cwire_slb3 slb3 0 19f
xsl4 key4 se_i sl4 slb4 vdd 0 sl_driver
cwire_sl4 sl4 0 19f
cwire_slb4 slb4 0 19f
xsl5 key5 se_i sl5 slb5 vdd 0 sl_driver
cwire_sl5 sl5 0 19f
cwire_slb5 slb5 0 19f
xsl6 key6 se_i sl6 slb6 vdd 0 sl_driver
cwire_sl6 sl6 0 19f
cwire_slb6 slb6 0 19f
xsl7 key7 se_i sl7 slb7 vdd 0 sl_driver
cwire_sl7 sl7 0 19f
cwire_slb7 slb7 0 19f
xsl8 key8 se_i sl8 slb8 vdd 0 sl_driver
cwire_sl8 sl8 0 19f
cwire_slb8 slb8 0 19f
xsl9 key9 se_i sl9 slb9 vdd 0 sl_driver
cwire_sl9 sl9 0 19f
cwire_slb9 slb9 0 19f
xsl10 key10 se_i sl10 slb10 vdd 0 sl_driver
cwire_sl10 sl10 0 19f
cwire_slb10 slb10 0 19f
xsl11 key11 se_i sl11 slb11 vdd 0 sl_driver
cwire_sl11 sl11 0 19f
cwire_slb11 slb11 0 19f
xsl12 key12 se_i sl12 slb12 vdd 0 sl_driver
cwire_sl12 sl12 0 19f
cwire_slb12 slb12 0 19f
xsl13 key13 se_i sl13 slb13 vdd 0 sl_driver
cwire_sl13 sl13 0 19f
cwire_slb13 slb13 0 19f
xsl14 key14 se_i sl14 slb14 vdd 0 sl_driver
cwire_sl14 sl14 0 19f
cwire_slb14 slb14 0 19f
xsl15 key15 se_i sl15 slb15 vdd 0 sl_driver
cwire_sl15 sl15 0 19f
cwire_slb15 slb15 0 19f
xrow0 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire0 match0 vrows 0 cam_row
xrow1 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire1 match1 vrows 0 cam_row
xrow2 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire2 match2 vrows 0 cam_row
xrow3 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire3 match3 vrows 0 cam_row
xrow4 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire4 match4 vrows 0 cam_row
xrow5 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire5 match5 vrows 0 cam_row
xrow6 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire6 match6 vrows 0 cam_row
xrow7 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire7 match7 vrows 0 cam_row
xrow8 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire8 match8 vrows 0 cam_row
xrow9 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire9 match9 vrows 0 cam_row
xrow10 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire10 match10 vrows 0 cam_row
xrow11 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire11 match11 vrows 0 cam_row
xrow12 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire12 match12 vrows 0 cam_row
xrow13 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire13 match13 vrows 0 cam_row
xrow14 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire14 match14 vrows 0 cam_row
xrow15 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire15 match15 vrows 0 cam_row
xrep
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ en en_b repf_b laen code_b2 code_b1 code_b0 vb fire_rep match_rep vrep 0 replica_row
vbl0 bl0 0 0
vblb0 blb0 0 0
vbl1 bl1 0 0
vblb1 blb1 0 0
vbl2 bl2 0 0
vblb2 blb2 0 0
vbl3 bl3 0 0
vblb3 blb3 0 0
vbl4 bl4 0 0
vblb4 blb4 0 0
vbl5 bl5 0 0
vblb5 blb5 0 0
vbl6 bl6 0 0
vblb6 blb6 0 0
vbl7 bl7 0 0
vblb7 blb7 0 0
vbl8 bl8 0 0
vblb8 blb8 0 0
vbl9 bl9 0 0
vblb9 blb9 0 0
vbl10 bl10 0 0
vblb10 blb10 0 0
vbl11 bl11 0 0
vblb11 blb11 0 0
vbl12 bl12 0 0
vblb12 blb12 0 0
vbl13 bl13 0 0
vblb13 blb13 0 0
vbl14 bl14 0 0
vblb14 blb14 0 0
vbl15 bl15 0 0
vblb15 blb15 0 0

* ----------------------------------------------------------------------------
* Baseline array
* ----------------------------------------------------------------------------

* Same key, search-line drivers and control. The precharge is off from se_i
* rising, before the search lines rise, until the dummy line has fallen, so it
* never fights a cell stack.
* The baseline needs no en, so this copy's dsl_far is tied high and its en
* path stays idle. vbctrl then carries only the search-line and dummy-line
* share of search_ctrl, and the whole en and en_b driver counts on the
* canmatch side.
xbctrl se 0 0 vdd bse_i bdsl vdd ben ben_b code2 code1 code0
+ bcode_b2 bcode_b1 bcode_b0 vbctrl 0 search_ctrl
cwire_bse_i bse_i 0 10f
xbdum0 bdsl 0 0 vdd 0 replica_cell
xbdum1 bdsl 0 0 vdd 0 replica_cell
xbdum2 bdsl 0 0 vdd 0 replica_cell
xbdum3 bdsl 0 0 vdd 0 replica_cell
xbdum4 bdsl 0 0 vdd 0 replica_cell
xbdum5 bdsl 0 0 vdd 0 replica_cell
xbdum6 bdsl 0 0 vdd 0 replica_cell
xbdum7 bdsl 0 0 vdd 0 replica_cell
xbdum8 bdsl 0 0 vdd 0 replica_cell
xbdum9 bdsl 0 0 vdd 0 replica_cell
xbdum10 bdsl 0 0 vdd 0 replica_cell
xbdum11 bdsl 0 0 vdd 0 replica_cell
xbdum12 bdsl 0 0 vdd 0 replica_cell
xbdum13 bdsl 0 0 vdd 0 replica_cell
xbdum14 bdsl 0 0 vdd 0 replica_cell
xbdum15 bdsl 0 0 vdd 0 replica_cell
xbdum16 bdsl 0 0 vdd 0 replica_cell
cwire_bdsl bdsl 0 19f
xbpre_or  bpre_a bse_i bdsl vbpre 0 sg13g2_or2_1
xbpre_buf bpre   bpre_a     vbpre 0 sg13g2_buf_4
xbsl0 key0 bse_i bsl0 bslb0 vdd 0 sl_driver
cwire_bsl0 bsl0 0 18f
cwire_bslb0 bslb0 0 18f
xbsl1 key1 bse_i bsl1 bslb1 vdd 0 sl_driver
cwire_bsl1 bsl1 0 18f
cwire_bslb1 bslb1 0 18f
xbsl2 key2 bse_i bsl2 bslb2 vdd 0 sl_driver
cwire_bsl2 bsl2 0 18f
cwire_bslb2 bslb2 0 18f
xbsl3 key3 bse_i bsl3 bslb3 vdd 0 sl_driver
cwire_bsl3 bsl3 0 18f
cwire_bslb3 bslb3 0 18f
xbsl4 key4 bse_i bsl4 bslb4 vdd 0 sl_driver
cwire_bsl4 bsl4 0 18f
cwire_bslb4 bslb4 0 18f
xbsl5 key5 bse_i bsl5 bslb5 vdd 0 sl_driver
cwire_bsl5 bsl5 0 18f
cwire_bslb5 bslb5 0 18f
xbsl6 key6 bse_i bsl6 bslb6 vdd 0 sl_driver
cwire_bsl6 bsl6 0 18f
cwire_bslb6 bslb6 0 18f
xbsl7 key7 bse_i bsl7 bslb7 vdd 0 sl_driver
cwire_bsl7 bsl7 0 18f
cwire_bslb7 bslb7 0 18f
xbsl8 key8 bse_i bsl8 bslb8 vdd 0 sl_driver
cwire_bsl8 bsl8 0 18f
cwire_bslb8 bslb8 0 18f
xbsl9 key9 bse_i bsl9 bslb9 vdd 0 sl_driver
cwire_bsl9 bsl9 0 18f
cwire_bslb9 bslb9 0 18f
xbsl10 key10 bse_i bsl10 bslb10 vdd 0 sl_driver
cwire_bsl10 bsl10 0 18f
cwire_bslb10 bslb10 0 18f
xbsl11 key11 bse_i bsl11 bslb11 vdd 0 sl_driver
cwire_bsl11 bsl11 0 18f
cwire_bslb11 bslb11 0 18f
xbsl12 key12 bse_i bsl12 bslb12 vdd 0 sl_driver
cwire_bsl12 bsl12 0 18f
cwire_bslb12 bslb12 0 18f
xbsl13 key13 bse_i bsl13 bslb13 vdd 0 sl_driver
cwire_bsl13 bsl13 0 18f
cwire_bslb13 bslb13 0 18f
xbsl14 key14 bse_i bsl14 bslb14 vdd 0 sl_driver
cwire_bsl14 bsl14 0 18f
cwire_bslb14 bslb14 0 18f
xbsl15 key15 bse_i bsl15 bslb15 vdd 0 sl_driver
cwire_bsl15 bsl15 0 18f
cwire_bslb15 bslb15 0 18f
xbrow0 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout0 vbase 0 baseline_row
xbrow1 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout1 vbase 0 baseline_row
xbrow2 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout2 vbase 0 baseline_row
xbrow3 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout3 vbase 0 baseline_row
xbrow4 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout4 vbase 0 baseline_row
xbrow5 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout5 vbase 0 baseline_row
xbrow6 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout6 vbase 0 baseline_row
xbrow7 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout7 vbase 0 baseline_row
xbrow8 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout8 vbase 0 baseline_row
xbrow9 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout9 vbase 0 baseline_row
xbrow10 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout10 vbase 0 baseline_row
xbrow11 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout11 vbase 0 baseline_row
xbrow12 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout12 vbase 0 baseline_row
xbrow13 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout13 vbase 0 baseline_row
xbrow14 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout14 vbase 0 baseline_row
xbrow15 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ bsl0 bsl1 bsl2 bsl3 bsl4 bsl5 bsl6 bsl7 bsl8 bsl9 bsl10 bsl11 bsl12 bsl13 bsl14 bsl15
+ bslb0 bslb1 bslb2 bslb3 bslb4 bslb5 bslb6 bslb7 bslb8 bslb9 bslb10 bslb11 bslb12 bslb13 bslb14 bslb15
+ bpre bout15 vbase 0 baseline_row

* loads
cload_match0 match0 0 10f
cload_bout0 bout0 0 2f
cload_match1 match1 0 10f
cload_bout1 bout1 0 2f
cload_match2 match2 0 10f
cload_bout2 bout2 0 2f
cload_match3 match3 0 10f
cload_bout3 bout3 0 2f
cload_match4 match4 0 10f
cload_bout4 bout4 0 2f
cload_match5 match5 0 10f
cload_bout5 bout5 0 2f
cload_match6 match6 0 10f
cload_bout6 bout6 0 2f
cload_match7 match7 0 10f
cload_bout7 bout7 0 2f
cload_match8 match8 0 10f
cload_bout8 bout8 0 2f
cload_match9 match9 0 10f
cload_bout9 bout9 0 2f
cload_match10 match10 0 10f
cload_bout10 bout10 0 2f
cload_match11 match11 0 10f
cload_bout11 bout11 0 2f
cload_match12 match12 0 10f
cload_bout12 bout12 0 2f
cload_match13 match13 0 10f
cload_bout13 bout13 0 2f
cload_match14 match14 0 10f
cload_bout14 bout14 0 2f
cload_match15 match15 0 10f
cload_bout15 bout15 0 2f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* reltol is loosened from the sign-off setting to halve the time points.
.options klu reltol=1e-3

.control
* The smallest code whose replica fires in the window is found by bisection,
* which gives the same code as trying 1 to 7 in turn because a stronger code
* never fires later. The code kept is one step above it, as in calibration.
* The deck starts at code 4, the first trial, and the later trials set the
* code sources with alter, because a reset would load the circuit again.
let lo = 1
let hi = 7
let fired = 0
let supply = 0
while lo lt hi
  let mid = floor((lo + hi) / 2)
  if supply gt 0
    let bit2 = supply * floor(mid / 4)
    let bit1 = supply * (floor(mid / 2) - 2 * floor(mid / 4))
    let bit0 = supply * (mid - 2 * floor(mid / 2))
    alter vsrc_code2 dc = $&bit2
    alter vsrc_code1 dc = $&bit1
    alter vsrc_code0 dc = $&bit0
  end
  tran 20p 16.6n 0 100p uic
  let supply = v(vdd)[length(v(vdd)) - 1]
  meas tran trial_fired find v(cal_fired) at=16.5n
  if trial_fired gt 0.5 * supply
    let hi = mid
    let fired = 1
  else
    let lo = mid + 1
  end
end
if fired eq 0
  let mid = 7
  if supply gt 0
    let bit2 = supply * floor(mid / 4)
    let bit1 = supply * (floor(mid / 2) - 2 * floor(mid / 4))
    let bit0 = supply * (mid - 2 * floor(mid / 2))
    alter vsrc_code2 dc = $&bit2
    alter vsrc_code1 dc = $&bit1
    alter vsrc_code0 dc = $&bit0
  end
  tran 20p 16.6n 0 100p uic
  meas tran trial_fired find v(cal_fired) at=16.5n
  if trial_fired gt 0.5 * supply
    let fired = 1
  end
end
let code = lo + 1
if code gt 7
  let code = 7
end
echo "code = $&code"
echo "trim_fired = $&fired"

alterparam code = $&code
alterparam phase = 1
rusage traniter accept
reset
tran 20p 18n 0 100p uic
set wr_singlescale
set wr_vecnames
let gp0 = v(xrow0.xcore.xsense_gp)
wrdata energy.dat vrows i(vrows) i(vrep) i(vbias) i(vctrl) i(vlaen) i(vbase) i(vbctrl) i(vbpre) se fire_rep gp0
rusage traniter accept
shell python3 $ROOT/canmatch/cputime.py --process ngspice
.endc

.end
