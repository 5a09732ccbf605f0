.subckt bramp_pixel avdd avss col rst tx dcg sel vbn packet=2000 cgate=0.82f shunt=1e12 reset_drop=0.45
.param ktc_lg = agauss(0, 0.63m, 1)
.param ktc_hg = agauss(0, 1.1m, 1)
.param electron = 1.602e-19

* control levels, 0.3 to 0.7 v
bsel on_sel avss v = min(max((v(sel)-0.3)/0.4, 0), 1)
brst on_rst avss v = min(max((v(rst)-0.3)/0.4, 0), 1)
btx on_tx avss v = min(max((v(tx)-0.3)/0.4, 0), 1)
bdcg on_dcg avss v = min(max((v(dcg)-0.3)/0.4, 0), 1)

* sense node and floating sense gate
* dcg joins them for the low-gain read (10.3 ff) and leaves the sense node alone for the high-gain read
* (3.42 ff, of which cgate is the follower's own gate). Both hold charge through the row, so the 10 fs
* leaks that define them at the operating point are switched off once the transient starts, and the
* current that the bench's rshunt (the shunt parameter) draws from them is returned from then on. On
* the sense node that current is twice v/shunt, because the follower's own inner nodes carry a shunt
* too (measured with the follower alone, where the node then holds to the microvolt).
csense sense avss {3.42f - cgate}
cfloat gate avss 6.88f
bjoin sense gate i = (v(sense) - v(gate)) * 20u * v(on_dcg)
bleak sense avss i = time > 0 ? -2 * v(sense) / shunt : (v(sense) - v(avdd) + reset_drop) * 10f

* reset of the sense gate to reset_drop below avdd. At avdd the column sat so high that the row select,
* its gate also on avdd, took the chain's gain from 0.69 at reset to 0.85 within 0.3 V. 0.45 V below
* avdd keeps the gain within 1 % over the high-gain read up to the knee at every corner, where 0.4 V
* (2.9 V at typical) left 1.2 % at ff_hot.
breset gate avss i = (v(gate) - v(avdd) + reset_drop) * (20u * v(on_rst) + (time > 0 ? 0 : 10f))
bhold gate avss i = time > 0 ? -v(gate) / shunt : 0

* kTC offsets, each taken where its switch opens and left alone after that: that of the joined node
* (10.3 fF) when rst opens with dcg on, and that of the sense node alone (3.42 fF) when dcg opens with
* rst on, so that an auto-zero taken before either opens does not store it. A level node follows its
* node while the switch is more than half on and holds after that, and once the switch is less than
* half on the node is pulled to that level plus the offset through 20 uS that fade within about 50 ns,
* so the step is the drawn offset whatever the follower's gate adds to the node. ngspice draws agauss
* again wherever a parameter that holds it is used, so each offset is drawn once, onto a node of its
* own. At the operating point a level node also follows its node through 1 nS, so that a deck without
* a shunt can solve it with the switch open.
bktclg ktc_lg_drawn avss v = ktc_lg
bktchg ktc_hg_drawn avss v = ktc_hg
cgatelevel gate_level avss 1
bgatelevel gate_level avss i = (v(gate_level) - v(gate)) * (1e9 * max(2 * v(on_rst) - 1, 0) + (time > 0 ? 0 : 1n))
creleased released avss 1
breleased released avss i = 1e8 * (v(released) * v(on_rst) - (1 - v(released)) * (1 - v(on_rst)))
breleasing gate avss i = 20u * (v(gate) - v(gate_level) - v(ktc_lg_drawn)) * (1 - v(released)) * max(1 - 2 * v(on_rst), 0)
csenselevel sense_level avss 1
bsenselevel sense_level avss i = (v(sense_level) - v(sense)) * (1e9 * max(2 * v(on_dcg) - 1, 0) + (time > 0 ? 0 : 1n))
copened opened avss 1
bopened opened avss i = 1e8 * (v(opened) * v(on_dcg) - (1 - v(opened)) * (1 - v(on_dcg)))
bopening sense avss i = 20u * (v(sense) - v(sense_level) - v(ktc_hg_drawn)) * (1 - v(opened)) * max(1 - 2 * v(on_dcg), 0)

* charge, in units of 10k electrons on 1 f
* the photodiode fills while the row is not selected. The first transfer (tx with dcg) moves the
* packet under the sense gate, where it couples onto the joined node without being destroyed.
* The second (tx without dcg) moves the same packet on to the sense node.
cdiode diode avss 1
cheld held avss 1
bfill diode avss i = (v(diode) - packet/1e4) * 1e8 * (1 - v(on_sel))
btransfer diode held i = v(diode) * 1e8 * v(on_tx) * v(on_dcg)
bheld held avss i = v(held) * (1e8 * v(on_tx) * (1 - v(on_dcg)) + 1e-12)
bcouple gate avss i = electron * 1e4 * 1e8 * v(diode) * v(on_tx) * v(on_dcg)
bsignal sense avss i = electron * 1e4 * 1e8 * v(held) * v(on_tx) * (1 - v(on_dcg))

* follower, row select, column bias
brow row avss v = v(on_sel) * v(avdd)
xfollower avdd sense follow avss sg13_hv_nmos w=1u l=0.5u as=0.38p ad=0.38p ps=2.76u pd=2.76u
xselect follow row col avss sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
xbias col vbn avss avss sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u
.ends bramp_pixel
