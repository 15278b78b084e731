* Rumzo idle buffer

* Unity-gain buffer from VSEL to VIDLE, on while KEEP is high. VFB is the
* feedback input, tied to VIDLE by the ladder and opened by the loop bench.
.subckt idle_buffer KEEP VSEL VFB VIDLE VDD VSS
xkp keepb KEEP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkn keepb KEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* The output stage is enabled through an RC delay (keepd, 4 to 7 ns) once
* o has settled on d3, so the PMOS and the sink start at their quiescent
* currents. Enabling both stages together let o run away before d3 settled.
xrd keepb kdb VSS rhigh w=0.5u l=130u b=0
xdp keepd kdb VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn keepd kdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PMOS pair on an rhigh tail, bulks on the common source
xpt ts keepb VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrt ts s VSS rhigh w=0.5u l=133u b=0
xm1 a1 VSEL s s sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 a2 VFB s s sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirrors to o, which rests one PMOS gate-source voltage below VDD
xn1 a1 a1 VSS VSS sg13_lv_nmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn2 a2 a2 VSS VSS sg13_lv_nmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn3 d3 a1 n34 VSS sg13_lv_nmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn4 o a2 n34 VSS sg13_lv_nmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn34 n34 KEEP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 d3 d3 VDD VDD sg13_lv_pmos w=0.66u l=0.15u ng=1 as=0.224p ad=0.224p ps=2.0u pd=2.0u
xp4 o d3 VDD VDD sg13_lv_pmos w=0.66u l=0.15u ng=1 as=0.224p ad=0.224p ps=2.0u pd=2.0u

* off state, and o held on d3 until keepd rises
xsoff s keepb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa1off a1 keepb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa2off a2 keepb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3off d3 KEEP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xooff o KEEP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhold o keepd d3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sink bias from rhigh, about 1 uA
xrb VDD rb VSS rhigh w=0.5u l=268u b=0
xnben rb KEEP nb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb nb nb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnboff nb keepb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Class-AB output. The PMOS sources whatever o asks for (over 20 uA for a
* sag of some 20 mV), and the NMOS sinks a fixed 3.5 uA.
xpen po kdb VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo VIDLE o po VDD sg13_lv_pmos w=1.8u l=0.15u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xms VIDLE nb ns VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnen ns keepd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* standby path, the ladder holds VIDLE while KEEP is low
xst VSEL keepb VIDLE VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* decoupling, 20 pF on VIDLE and 1 pF on the tap
* The drawn array's word-lines carry 28 fF of wire each, so an access returns about 100 fC
* to VIDLE. 20 pF keeps that step near 5 mV; it sits in MIM over the array.
xcs VSEL VSS cap_cmim w=26u l=26u
xc0 VIDLE VSS cap_cmim w=41u l=41u
xc1 VIDLE VSS cap_cmim w=41u l=41u
xc2 VIDLE VSS cap_cmim w=41u l=41u
xc3 VIDLE VSS cap_cmim w=41u l=41u
xc4 VIDLE VSS cap_cmim w=41u l=41u
xc5 VIDLE VSS cap_cmim w=41u l=41u
xc6 VIDLE VSS cap_cmim w=41u l=41u
xc7 VIDLE VSS cap_cmim w=41u l=41u
.ends idle_buffer
