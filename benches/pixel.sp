.subckt bramp_pixel avdd avss col rst tx dcg sel vbn packet_lg=10000 packet_hg=10000 cgate=0.82f
.param ktc_lg = agauss(0, 0.63m, 1)
.param ktc_hg = agauss(0, 1.1m, 1)
.param electron = 1.602e-19

* control levels, 0.3 to 0.7 v
bsel on_sel avss v = min(max((v(sel)-0.3)/0.4, 0), 1)
brst on_rst avss v = min(max((v(rst)-0.3)/0.4, 0), 1)
btx on_tx avss v = min(max((v(tx)-0.3)/0.4, 0), 1)
bdcg on_dcg avss v = min(max((v(dcg)-0.3)/0.4, 0), 1)

* sense node
* cgate is the follower's own share of the 3.42 ff
* the 10 fs leaks keep both nodes defined at dc and lose under 20 uv in a 5 us read
csense sense avss {3.42f - cgate}
cextra extra avss 6.88f
bgain sense extra i = (v(sense)-v(extra)) * 20u * v(on_dcg)
breset sense avss i = (v(sense) - v(avdd) - (v(on_dcg) > 0.5 ? ktc_lg : ktc_hg)) * (20u * v(on_rst) + 10f)
bleak extra avss i = (v(extra) - v(avdd)) * 10f

* photodiode wells, in units of 10k electrons on 1 f
* they fill while the row is not selected, and each empties through tx into the sense node
* when dcg matches its read
cwelllg welllg avss 1
cwellhg wellhg avss 1
bfilllg welllg avss i = (v(welllg) - packet_lg/1e4) * 1e8 * (1 - v(on_sel))
bfillhg wellhg avss i = (v(wellhg) - packet_hg/1e4) * 1e8 * (1 - v(on_sel))
bdrainlg welllg avss i = v(welllg) * 5e7 * v(on_tx) * v(on_dcg)
bdrainhg wellhg avss i = v(wellhg) * 5e7 * v(on_tx) * (1 - v(on_dcg))
btransfer sense avss i = electron * 1e4 * 5e7 * v(on_tx) * (v(welllg) * v(on_dcg) + v(wellhg) * (1 - v(on_dcg)))

* follower, row select, column bias
brow row avss v = v(on_sel) * v(avdd)
xfollower avdd sense follow avss sg13_hv_nmos w=1u l=0.5u as=0.38p ad=0.38p ps=2.76u pd=2.76u
xselect follow row col avss sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
xbias col vbn avss avss sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u
.ends bramp_pixel
