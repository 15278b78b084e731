* Rumzo single-ended sense amplifier: sampled PMOS inputs, two-tail latch, set-reset latch
.subckt sense_amp BL VREF SA_EN DOUT VDD VSS

* enable: one stage to the first tail keeps SA_EN to DOUT under 0.5 ns at ss
xpe ENB SA_EN VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xne ENB SA_EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpen EN ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnen EN ENB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* sample = NOR(SA_EN, EN)
* The switches open straight from SA_EN, ahead of the tail, and close only once EN
* has fallen, so the tail swing never reaches the bitline.
xps1 SN SA_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.12p ps=1.88u pd=1.6u
xps2 SMP EN SN VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.12p ad=0.204p ps=1.6u pd=1.88u
xns1 SMP SA_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xns2 SMP EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input sampling: minimum width, so its injection is most of the kickback on BL
xs1 BL SMP G1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs2 VREF SMP G2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* injection cancel: a shorted twin on BL takes back the charge that xs1 leaves there
xpsb SMPB SMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnsb SMPB SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsd BL SMPB BL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* 9.4 fF per input holds the sampled level and halves the tail's common-mode kick on G1, G2
xcg1 G1 VSS cap_cmim w=2.5u l=2.5u
xcg2 G2 VSS cap_cmim w=2.5u l=2.5u

* first stage: integrates onto D1, D2 from ground
* tail: as wide as one input, so it limits the current and the inputs run at a low overdrive
xtail TAIL ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* inputs: 0.6 um2 gives 2.8 mV of threshold sigma each
xin1 D1 G1 TAIL VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin2 D2 G2 TAIL VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr1 D1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2 D2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* second stage: D1, D2 release OUTP, OUTN, which rest at VDD through the same devices
* Wide, so the input's share of the current they hand over outweighs the latch mismatch.
xm1 OUTP D1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 OUTN D2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch
* Lengths of 0.2 and 0.6 um lower both thresholds enough (0.53 and 0.45 V at ss, -20 C)
* to regenerate from mid-supply at 1.08 V, where minimum-length devices stall.
* The NMOS pair sets the offset most after the inputs, so it gets 1.2 um2 each.
xlp1 OUTP OUTN VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xlp2 OUTN OUTP VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xln1 OUTP OUTN T2 VSS sg13_lv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xln2 OUTN OUTP T2 VSS sg13_lv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt2 T2 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output buffers: identical loads on OUTP and OUTN whatever DOUT holds, to avoid hysteresis
* strong PMOS, so they trip early on the falling output
xpbp OUTPB OUTP VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnbp OUTPB OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbn OUTNB OUTN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnbn OUTNB OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* set-reset latch: set devices overpower the keeper PMOS about threefold
xz1 Z OUTNB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xz2 ZB OUTPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpk1 ZB Z VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk1 ZB Z VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpk2 Z ZB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk2 Z ZB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output: pulled up from Z and down from ZB, so a zero does not wait for the keeper
xpzi ZI ZB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnzi ZI ZB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* load twin of ZI on Z
xpzd ZD Z VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnzd ZD Z VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* DOUT drives one kit cell input and its wire
xpo DOUT Z VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xno DOUT ZI VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends sense_amp
