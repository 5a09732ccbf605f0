.subckt bramp_cell avdd vbp vcp sw swb out dump fingers=32 wsw=1u
xsource src vbp avdd avdd sg13_hv_pmos w={fingers*0.5u} l=8u ng={fingers} as={fingers*0.19p} ad={fingers*0.19p} ps={fingers*1.76u} pd={fingers*1.76u} $ 0.5 um fingers in every cell, so narrow-width effects scale with the weight
xcascode tail vcp src avdd sg13_hv_pmos w={fingers*0.5u} l=1u ng={fingers} as={fingers*0.19p} ad={fingers*0.19p} ps={fingers*1.76u} pd={fingers*1.76u} $ 0.2 v overdrive keeps the source in saturation
xon out sw tail avdd sg13_hv_pmos w={wsw} l=0.45u as={wsw*0.38u} ad={wsw*0.38u} ps={2*wsw+0.76u} pd={2*wsw+0.76u} $ small to limit charge injection
xoff dump swb tail avdd sg13_hv_pmos w={wsw} l=0.45u as={wsw*0.38u} ad={wsw*0.38u} ps={2*wsw+0.76u} pd={2*wsw+0.76u}
.ends bramp_cell

.subckt bramp_array avdd vbp vcp sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 sw32 sw33 sw34 sw35 swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14 swb15 swb16 swb17 swb18 swb19 swb20 swb21 swb22 swb23 swb24 swb25 swb26 swb27 swb28 swb29 swb30 swb31 swb32 swb33 swb34 swb35 out dump
* unary cells of 32 lsb, thermometer lines 0 to 30
xunary0 avdd vbp vcp sw0 swb0 out dump bramp_cell fingers=32 wsw=1u
xunary1 avdd vbp vcp sw1 swb1 out dump bramp_cell fingers=32 wsw=1u
xunary2 avdd vbp vcp sw2 swb2 out dump bramp_cell fingers=32 wsw=1u
xunary3 avdd vbp vcp sw3 swb3 out dump bramp_cell fingers=32 wsw=1u
xunary4 avdd vbp vcp sw4 swb4 out dump bramp_cell fingers=32 wsw=1u
xunary5 avdd vbp vcp sw5 swb5 out dump bramp_cell fingers=32 wsw=1u
xunary6 avdd vbp vcp sw6 swb6 out dump bramp_cell fingers=32 wsw=1u
xunary7 avdd vbp vcp sw7 swb7 out dump bramp_cell fingers=32 wsw=1u
xunary8 avdd vbp vcp sw8 swb8 out dump bramp_cell fingers=32 wsw=1u
xunary9 avdd vbp vcp sw9 swb9 out dump bramp_cell fingers=32 wsw=1u
xunary10 avdd vbp vcp sw10 swb10 out dump bramp_cell fingers=32 wsw=1u
xunary11 avdd vbp vcp sw11 swb11 out dump bramp_cell fingers=32 wsw=1u
xunary12 avdd vbp vcp sw12 swb12 out dump bramp_cell fingers=32 wsw=1u
xunary13 avdd vbp vcp sw13 swb13 out dump bramp_cell fingers=32 wsw=1u
xunary14 avdd vbp vcp sw14 swb14 out dump bramp_cell fingers=32 wsw=1u
xunary15 avdd vbp vcp sw15 swb15 out dump bramp_cell fingers=32 wsw=1u
xunary16 avdd vbp vcp sw16 swb16 out dump bramp_cell fingers=32 wsw=1u
xunary17 avdd vbp vcp sw17 swb17 out dump bramp_cell fingers=32 wsw=1u
xunary18 avdd vbp vcp sw18 swb18 out dump bramp_cell fingers=32 wsw=1u
xunary19 avdd vbp vcp sw19 swb19 out dump bramp_cell fingers=32 wsw=1u
xunary20 avdd vbp vcp sw20 swb20 out dump bramp_cell fingers=32 wsw=1u
xunary21 avdd vbp vcp sw21 swb21 out dump bramp_cell fingers=32 wsw=1u
xunary22 avdd vbp vcp sw22 swb22 out dump bramp_cell fingers=32 wsw=1u
xunary23 avdd vbp vcp sw23 swb23 out dump bramp_cell fingers=32 wsw=1u
xunary24 avdd vbp vcp sw24 swb24 out dump bramp_cell fingers=32 wsw=1u
xunary25 avdd vbp vcp sw25 swb25 out dump bramp_cell fingers=32 wsw=1u
xunary26 avdd vbp vcp sw26 swb26 out dump bramp_cell fingers=32 wsw=1u
xunary27 avdd vbp vcp sw27 swb27 out dump bramp_cell fingers=32 wsw=1u
xunary28 avdd vbp vcp sw28 swb28 out dump bramp_cell fingers=32 wsw=1u
xunary29 avdd vbp vcp sw29 swb29 out dump bramp_cell fingers=32 wsw=1u
xunary30 avdd vbp vcp sw30 swb30 out dump bramp_cell fingers=32 wsw=1u

* binary cells of 1 to 16 lsb, widths scaled with current
xbinary0 avdd vbp vcp sw31 swb31 out dump bramp_cell fingers=1 wsw=0.5u
xbinary1 avdd vbp vcp sw32 swb32 out dump bramp_cell fingers=2 wsw=0.5u
xbinary2 avdd vbp vcp sw33 swb33 out dump bramp_cell fingers=4 wsw=0.5u
xbinary3 avdd vbp vcp sw34 swb34 out dump bramp_cell fingers=8 wsw=0.5u
xbinary4 avdd vbp vcp sw35 swb35 out dump bramp_cell fingers=16 wsw=1u

.ends bramp_array
