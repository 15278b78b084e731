* Rumzo read-line driver
.subckt rl_driver SEL RL_EN RL VDD VSS

* NAND of row select and RL_EN
xpa RLB SEL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb RLB RL_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xna RLB SEL NA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.1p ps=1.68u pd=1.4u
xnb NA RL_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1p ad=0.17p ps=1.4u pd=1.68u

* output inverter: 16 M5 gates and wire, about 20 fF, edge under 300 ps at ss
xpo RL RLB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xno RL RLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends rl_driver
