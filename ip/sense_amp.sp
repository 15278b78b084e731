* Rumzo single-ended sense amplifier: sampled PMOS inputs, StrongARM latch, set-reset latch
.subckt sense_amp BL VREF SA_EN DOUT VDD VSS

* enable
* One stage only: its falling edge opens the samplers at about 0.7 V, before the clock switches
* and resets act near 0.5 V, and each stage here costs about 60 ps at ss.
xpe ENB SA_EN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xne ENB SA_EN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* input sampling
xs1 BL ENB G1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs2 VREF ENB G2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* shorted twin on BL: takes back the charge that xs1 leaves there
xsd BL SA_EN BL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcg1 G1 VSS cap_cmim w=2.5u l=2.5u
xcg2 G2 VSS cap_cmim w=2.5u l=2.5u

* StrongARM latch
* The input sources stay on VDD and each drain (Y1, Y2) rests at VDD behind its own clock
* switch in place of a shared tail, so no input terminal rises when the latch fires.
* inputs: 0.3 um2 each, long enough for a low threshold at ss
xin1 Y1 G1 VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin2 Y2 G2 VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xck1 X1 ENB Y1 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xck2 X2 ENB Y2 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* Lengths of 0.2 and 0.6 um give 0.50 and 0.34 V of threshold at ss, -20 C (0.56 and 0.54 V
* at 0.13 um), which leaves about 0.2 V of the 1.08 V supply for regeneration.
* Narrow NMOS, because its gate load slows the regeneration more than its current helps.
xlp1 OUTN OUTP X1 VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xlp2 OUTP OUTN X2 VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xln1 OUTN OUTP VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xln2 OUTP OUTN VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reset to ground
xrx1 X1 ENB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xrx2 X2 ENB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xro1 OUTN ENB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xro2 OUTP ENB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* set-reset latch: set devices overpower the keeper PMOS about threefold
xsz Z OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xszb ZB OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpk1 ZB Z VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk1 ZB Z VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpk2 Z ZB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk2 Z ZB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output: pulled up from Z and down from ZB, so a zero does not wait for the keeper
xpzi ZI ZB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnzi ZI ZB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpo DOUT Z VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xno DOUT ZI VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends sense_amp
