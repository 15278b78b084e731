* Cell copies for the currents into ST: zero-volt sources on every terminal that touches it
* Sizes default to the cell's, and w3, l3, w4, l4 set those of M3 and M4 for comparison.
.subckt probed_cell BL WL RL VDD VSS w3=0.3u l3=0.3u w4=0.15u l4=0.13u
xm1 BL WL s1 VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
v1 ST s1 0
xm2a VDD STB NL VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xm2b NL STB d2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
v2 d2 ST 0
xm3 STB g3 VSS VSS sg13_lv_nmos w={w3} l={l3} ng=1 as={w3*0.34u} ad={w3*0.34u} ps={2*(w3+0.34u)} pd={2*(w3+0.34u)}
v3 g3 ST 0
xm4 STB g4 N VDD sg13_lv_pmos w={w4} l={l4} ng=1 as={w4*0.2u} ad={w4*0.34u} ps={2*(w4+0.2u)} pd={2*(w4+0.34u)}
v4 g4 ST 0
xm5 N RL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.06p ps=1.28u pd=1.0u
.ends probed_cell
.subckt forced_cell BL WL RL VDD VSS ST w3=0.3u l3=0.3u w4=0.15u l4=0.13u
xm1 BL WL s1 VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
v1 ST s1 0
xm2a VDD STB NL VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xm2b NL STB d2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u
v2 d2 ST 0
xm3 STB g3 VSS VSS sg13_lv_nmos w={w3} l={l3} ng=1 as={w3*0.34u} ad={w3*0.34u} ps={2*(w3+0.34u)} pd={2*(w3+0.34u)}
v3 g3 ST 0
xm4 STB g4 N VDD sg13_lv_pmos w={w4} l={l4} ng=1 as={w4*0.2u} ad={w4*0.34u} ps={2*(w4+0.2u)} pd={2*(w4+0.34u)}
v4 g4 ST 0
xm5 N RL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.06p ps=1.28u pd=1.0u
.ends forced_cell
