* Rumzo row decoder: 2-bit NAND predecoders, NOR2 row select
.subckt decoder A0 A1 A2 A3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDD VSS

* address complements
xi0 A0B A0 VDD VSS decoder_inv
xi1 A1B A1 VDD VSS decoder_inv
xi2 A2B A2 VDD VSS decoder_inv
xi3 A3B A3 VDD VSS decoder_inv

* low predecode, active low
xl0 L0 A0B A1B VDD VSS decoder_nand2
xl1 L1 A0 A1B VDD VSS decoder_nand2
xl2 L2 A0B A1 VDD VSS decoder_nand2
xl3 L3 A0 A1 VDD VSS decoder_nand2

* high predecode, active low
xh0 H0 A2B A3B VDD VSS decoder_nand2
xh1 H1 A2 A3B VDD VSS decoder_nand2
xh2 H2 A2B A3 VDD VSS decoder_nand2
xh3 H3 A2 A3 VDD VSS decoder_nand2

* row select
xs0 SEL0 L0 H0 VDD VSS decoder_nor2
xs1 SEL1 L1 H0 VDD VSS decoder_nor2
xs2 SEL2 L2 H0 VDD VSS decoder_nor2
xs3 SEL3 L3 H0 VDD VSS decoder_nor2
xs4 SEL4 L0 H1 VDD VSS decoder_nor2
xs5 SEL5 L1 H1 VDD VSS decoder_nor2
xs6 SEL6 L2 H1 VDD VSS decoder_nor2
xs7 SEL7 L3 H1 VDD VSS decoder_nor2
xs8 SEL8 L0 H2 VDD VSS decoder_nor2
xs9 SEL9 L1 H2 VDD VSS decoder_nor2
xs10 SEL10 L2 H2 VDD VSS decoder_nor2
xs11 SEL11 L3 H2 VDD VSS decoder_nor2
xs12 SEL12 L0 H3 VDD VSS decoder_nor2
xs13 SEL13 L1 H3 VDD VSS decoder_nor2
xs14 SEL14 L2 H3 VDD VSS decoder_nor2
xs15 SEL15 L3 H3 VDD VSS decoder_nor2
.ends decoder

* each address line drives four predecoder gates
.subckt decoder_inv Y A VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends decoder_inv

* each predecode line drives four row NORs
.subckt decoder_nand2 Y A B VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna Y A M VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.12p ps=1.88u pd=1.6u
xnb M B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.12p ad=0.204p ps=1.6u pd=1.88u
.ends decoder_nand2

* row NOR drives one WL and one RL driver
.subckt decoder_nor2 Y A B VDD VSS
xpa M A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.12p ps=1.88u pd=1.6u
xpb Y B M VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.12p ad=0.204p ps=1.6u pd=1.88u
xna Y A VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnb Y B VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
.ends decoder_nor2
