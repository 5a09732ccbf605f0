.subckt bramp_comp_shift avdd avss dvdd in out outb
* level shifter, dvdd to avdd
xinvert inb in dvdd avss sg13g2_inv_1
xpull outb in avss avss sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ only 0.3 v overdrive from a 1.08 v dvdd at ss_cold
xpullb out inb avss avss sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
xkeep outb out avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.114p ad=0.114p ps=1.36u pd=1.36u $ weak, so the pull-downs always win
xkeepb out outb avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.114p ad=0.114p ps=1.36u pd=1.36u
xwout out avss cparasitic c=2f
xwoutb outb avss cparasitic c=2f
.ends bramp_comp_shift

.subckt bramp_comp avdd avss dvdd ibias ramp pix vcal cal_sel cal_low az preset cmp
* control decode at dvdd
xlowb cal_lowb cal_low dvdd avss sg13g2_inv_1
xvcalsel vcal_en cal_sel cal_lowb dvdd avss sg13g2_and2_1
xgndsel gnd_en cal_sel cal_low dvdd avss sg13g2_and2_1
xbandsel band_en az cal_sel dvdd avss sg13g2_nor2_1

* level shifters
xshaz avdd avss dvdd az az_h az_hb bramp_comp_shift
xshpre avdd avss dvdd preset preset_h preset_hb bramp_comp_shift
xshsel avdd avss dvdd cal_sel sel_h sel_hb bramp_comp_shift
xshvcal avdd avss dvdd vcal_en vcal_h vcal_hb bramp_comp_shift
xshgnd avdd avss dvdd gnd_en gnd_h gnd_hb bramp_comp_shift
xshband avdd avss dvdd band_en band_h band_hb bramp_comp_shift

* pixel-side plate select
xpixn pix sel_hb plate avss sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ transmission gate, pix runs up to about 2.5 v
xpixp pix sel_h plate avdd sg13_hv_pmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u $ twice the nmos, for an even on-resistance near 2 v
xvcaln vcal vcal_h plate avss sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ same gate as pix, so the plate settles alike in both modes
xvcalp vcal vcal_hb plate avdd sg13_hv_pmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u
xgnd plate gnd_h avss avss sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ pulls the plate 1 v down within a clock

* input capacitors
xcinramp gate_ramp ramp cap_cmim w=18.3u l=18.3u $ 500 ff, well above the larger pair's gate
xcinpix gate_pix plate cap_cmim w=18.3u l=18.3u

* local low-overdrive bias
* the pair's tail needs under 0.3 v at ss_cold, and a plain copy of ibias needs 0.55 v
xcopy sink ibias avdd avdd sg13_hv_pmos w=2u l=8u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ a quarter of the reference, 2.5 ua
xsink sink sink avss avss sg13_hv_nmos w=2u l=4u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ long, for a mirror that ignores drain voltage
xmirror bias sink avss avss sg13_hv_nmos w=2u l=4u as=0.76p ad=0.76p ps=4.76u pd=4.76u
xbias bias bias avdd avdd sg13_hv_pmos w=4u l=2u as=1.52p ad=1.52p ps=8.76u pd=8.76u $ w/l of 2 at 2.5 ua, about 0.15 v overdrive

* input pair
xtail tail bias avdd avdd sg13_hv_pmos w=16u l=2u as=6.08p ad=6.08p ps=32.76u pd=32.76u $ four times the bias diode, 10 ua
xinramp drain_ramp gate_ramp tail tail sg13_hv_pmos w=40u l=2u as=15.2p ad=15.2p ps=80.76u pd=80.76u $ 80 um2 against flicker noise, near weak inversion for gm, well on the tail
xinpix out gate_pix tail tail sg13_hv_pmos w=40u l=2u as=15.2p ad=15.2p ps=80.76u pd=80.76u
xloadramp drain_ramp drain_ramp avss avss sg13_hv_nmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u $ long, so its gm and noise stay well under the pair's
xloadpix out drain_ramp avss avss sg13_hv_nmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u

* clamp
* the clamp's gate hangs one pmos vgs below the mirror diode, which sits at the trip level, so the clamp
* conducts about 40 na at trip and all of the tail about 0.25 v above it at every corner
xclamp avss clamp_gate out out sg13_hv_pmos w=8u l=1u as=3.04p ad=3.04p ps=16.76u pd=16.76u $ half the replica, wide enough to stay near weak inversion at 10 ua
xclampref clamp_gate clamp_gate drain_ramp drain_ramp sg13_hv_pmos w=16u l=1u as=6.08p ad=6.08p ps=32.76u pd=32.76u $ own well, like the clamp
xclampsink clamp_gate sink avss avss sg13_hv_nmos w=0.3u l=20u as=0.114p ad=0.114p ps=1.36u pd=1.36u $ 1/33 of the sink, about 75 na

* band limit
* on out in conversion only. While az is high it follows the mirror diode, which sits at the trip level,
* so it joins out with no charge from the last conversion. During the trim search it is off out and
* floats at that level, so the search keeps its timing.
xband band avss cap_cmim w=28.3u l=28.3u $ 1.2 pf, about 180 khz with the clamp conducting 40 na at trip
xbandon out band_h band avss sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ a few kohm, far below the cap's 1/gm
xbandhold drain_ramp az_h band_hold avss sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ short and small, because a long switch stored its channel charge as an offset of several mv
xbandres band_hold band avss rhigh w=0.5u l=9u $ about 25 kohm, so the mirror diode does not carry the whole cap within the loop's band

* preset
* for the first clock of a window out and the band cap are lifted onto the clamp, so that every conversion
* leaves the clamp along the same path whatever the last one left
xpresetsrc preset_source bias avdd avdd sg13_hv_pmos w=24u l=1u as=9.12p ad=9.12p ps=48.76u pd=48.76u $ about 30 ua at every corner, out from its floor onto the clamp within a clock
xpreset out preset_hb preset_source avdd sg13_hv_pmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ only switches the source, which sets the current

* compensation, during auto-zero only
* the zero's resistor is rppd like the bias cell's, so the zero moves with the bias current and the
* crossover. Its lead covers the second pole at the gates, which is slowest where a larger current lifts
* the follower levels and leaves the nmos auto-zero switches little overdrive (ss, cold, low avdd, bcs)
xcomp out zero cap_cmim w=23.1u l=23.1u $ 800 ff, for the larger pair's gm and the narrow followers
xzero zero hold avss rppd w=1u l=58u $ 15 kohm, a zero near 13 mhz, about 2.6 times the crossover
xcompsw hold az_h avss avss sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ only switches the compensation plate

* auto-zero followers
* each gate is reset to its own drain plus one pmos vgs, so the pair never leaves saturation as the inputs fall 0.95 v
xsrcramp level_ramp bias avdd avdd sg13_hv_pmos w=4u l=2u as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 2.5 ua
xsrcpix level_pix bias avdd avdd sg13_hv_pmos w=4u l=2u as=1.52p ad=1.52p ps=8.76u pd=8.76u
xfolramp avss drain_ramp level_ramp level_ramp sg13_hv_pmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ own well, narrow so that the larger pair keeps its drain-source voltage at the bottom of the range
xfolpix avss out level_pix level_pix sg13_hv_pmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
xazramp gate_ramp az_h level_ramp avss sg13_hv_nmos w=1.5u l=0.45u as=0.57p ad=0.57p ps=3.76u pd=3.76u $ alike on both sides, so the injected charge cancels, and wide enough that the loop's second pole stays high
xazpix gate_pix az_h level_pix avss sg13_hv_nmos w=1.5u l=0.45u as=0.57p ad=0.57p ps=3.76u pd=3.76u

* second stage
* a quarter of the load at a quarter of its current, so it trips where the first stage was zeroed
xsecond stage out avss avss sg13_hv_nmos w=1u l=4u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ small gate on out, for a fast trim decision
xsecondload stage bias avdd avdd sg13_hv_pmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ 1.25 ua, a quarter of one side of the pair

* shift down to dvdd
xdownn low stage avss avss sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ thick-oxide inverter on dvdd, takes the avdd-level stage
xdownp low stage dvdd dvdd sg13_hv_pmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
xbuffer cmp low dvdd avss sg13g2_buf_1

* wire loads
xwgramp gate_ramp avss cparasitic c=3f
xwgpix gate_pix avss cparasitic c=3f
xwplate plate avss cparasitic c=5f
xwout out avss cparasitic c=3f
xwband band avss cparasitic c=3f
xwstage stage avss cparasitic c=3f
.ends bramp_comp
