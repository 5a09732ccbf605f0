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

* level shifters
xshaz avdd avss dvdd az az_h az_hb bramp_comp_shift
xshpre avdd avss dvdd preset preset_h preset_hb bramp_comp_shift
xshsel avdd avss dvdd cal_sel sel_h sel_hb bramp_comp_shift
xshvcal avdd avss dvdd vcal_en vcal_h vcal_hb bramp_comp_shift
xshgnd avdd avss dvdd gnd_en gnd_h gnd_hb bramp_comp_shift

* pixel-side plate select
xpixn pix sel_hb plate avss sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ transmission gate, pix runs up to about 2.5 v
xpixp pix sel_h plate avdd sg13_hv_pmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u $ twice the nmos, for an even on-resistance near 2 v
xvcaln vcal vcal_h plate avss sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ same gate as pix, so the plate settles alike in both modes
xvcalp vcal vcal_hb plate avdd sg13_hv_pmos w=4u l=0.45u as=1.52p ad=1.52p ps=8.76u pd=8.76u
xgnd plate gnd_h avss avss sg13_hv_nmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ pulls the plate 1 v down within a clock

* input capacitors
xcinramp gate_ramp ramp cap_cmim w=11.55u l=11.55u $ 200 ff, 2% of the ramp node and far above the bootstrapped pair gate
xcinpix gate_pix plate cap_cmim w=11.55u l=11.55u

* local low-overdrive bias
* the pair's tail needs under 0.3 v at ss_cold, and a plain copy of ibias needs 0.55 v
xcopy sink ibias avdd avdd sg13_hv_pmos w=2u l=8u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ a quarter of the reference, 2.5 ua
xsink sink sink avss avss sg13_hv_nmos w=2u l=4u as=0.76p ad=0.76p ps=4.76u pd=4.76u $ long, for a mirror that ignores drain voltage
xmirror bias sink avss avss sg13_hv_nmos w=2u l=4u as=0.76p ad=0.76p ps=4.76u pd=4.76u
xbias bias bias avdd avdd sg13_hv_pmos w=4u l=2u as=1.52p ad=1.52p ps=8.76u pd=8.76u $ w/l of 2 at 2.5 ua, about 0.15 v overdrive

* input pair
xtail tail bias avdd avdd sg13_hv_pmos w=16u l=2u as=6.08p ad=6.08p ps=32.76u pd=32.76u $ four times the bias diode, 10 ua
xinramp drain_ramp gate_ramp tail tail sg13_hv_pmos w=10u l=1u as=3.8p ad=3.8p ps=20.76u pd=20.76u $ well on the tail, so body effect takes no headroom
xinpix out gate_pix tail tail sg13_hv_pmos w=10u l=1u as=3.8p ad=3.8p ps=20.76u pd=20.76u
xloadramp drain_ramp drain_ramp avss avss sg13_hv_nmos w=8u l=1u as=3.04p ad=3.04p ps=16.76u pd=16.76u $ wide, for a low reset level
xloadpix out drain_ramp avss avss sg13_hv_nmos w=8u l=1u as=3.04p ad=3.04p ps=16.76u pd=16.76u
xpreset out preset_hb avdd avdd sg13_hv_pmos w=0.5u l=2u as=0.19p ad=0.19p ps=1.76u pd=1.76u $ lifts out onto the clamp at the start of a window
xclamp out out avss avss sg13_hv_nmos w=0.5u l=4u as=0.19p ad=0.19p ps=1.76u pd=1.76u $ 1/64 of the load, holds out within about 0.15 v above its trip level at any common mode

* compensation, during auto-zero only
xcomp out hold cap_cmim w=14.1u l=14.1u $ 300 ff keeps the auto-zero loop through the follower stable
xcompsw hold az_h avss avss sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ only switches the compensation plate

* auto-zero followers
* each gate is reset to its own drain plus one pmos vgs, so the pair never leaves saturation as the inputs fall 0.95 v
xsrcramp level_ramp bias avdd avdd sg13_hv_pmos w=4u l=2u as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 2.5 ua
xsrcpix level_pix bias avdd avdd sg13_hv_pmos w=4u l=2u as=1.52p ad=1.52p ps=8.76u pd=8.76u
xfolramp avss drain_ramp level_ramp level_ramp sg13_hv_pmos w=8u l=0.45u as=3.04p ad=3.04p ps=16.76u pd=16.76u $ own well, so the reset level stays near 1.6 v at ss_cold
xfolpix avss out level_pix level_pix sg13_hv_pmos w=8u l=0.45u as=3.04p ad=3.04p ps=16.76u pd=16.76u
xazramp gate_ramp az_h level_ramp avss sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u $ small and alike on both sides, so the injected charge cancels
xazpix gate_pix az_h level_pix avss sg13_hv_nmos w=0.5u l=0.45u as=0.19p ad=0.19p ps=1.76u pd=1.76u

* second stage
* the nmos matches the load, so it trips where the first stage was zeroed
xsecond stage out avss avss sg13_hv_nmos w=8u l=1u as=3.04p ad=3.04p ps=16.76u pd=16.76u
xsecondload stage bias avdd avdd sg13_hv_pmos w=8u l=2u as=3.04p ad=3.04p ps=16.76u pd=16.76u $ 5 ua, like one side of the pair

* shift down to dvdd
xdownn low stage avss avss sg13_hv_nmos w=1u l=0.45u as=0.38p ad=0.38p ps=2.76u pd=2.76u $ thick-oxide inverter on dvdd, takes the avdd-level stage
xdownp low stage dvdd dvdd sg13_hv_pmos w=2u l=0.45u as=0.76p ad=0.76p ps=4.76u pd=4.76u
xbuffer cmp low dvdd avss sg13g2_buf_1

* wire loads
xwgramp gate_ramp avss cparasitic c=3f
xwgpix gate_pix avss cparasitic c=3f
xwplate plate avss cparasitic c=5f
xwout out avss cparasitic c=3f
xwstage stage avss cparasitic c=3f
.ends bramp_comp
