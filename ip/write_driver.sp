* Rumzo column write driver and bitline discharge switch
.subckt write_driver BL DIN WR_EN BL_FLOAT VDD VSS

* up = WR_EN and DIN
xpa UPB WR_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb UPB DIN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna UPB WR_EN NA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.06p ps=1.28u pd=1.0u
xnb NA DIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.06p ad=0.102p ps=1.0u pd=1.28u
xpi UP UPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni UP UPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* down = NOR(BL_FLOAT, up)
xpc NO BL_FLOAT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.12p ps=1.88u pd=1.6u
xpd DNG UP NO VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.12p ad=0.204p ps=1.6u pd=1.88u
xnc DNG BL_FLOAT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnd DNG UP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BL drivers: 20 fF in well under 300 ps at ss
xpu BL UPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdis BL DNG VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends write_driver
