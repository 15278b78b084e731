* Rumzo zero-biased 5T cell, load PMOS stacked
.subckt bitcell BL WL RL VDD VSS

* access: l=0.2u leaks four times more per width than 0.13u, so the idle level can sit lower
xm1 BL WL ST VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* load on ST: two in series cut the off-current threefold against one device
xm2a VDD STB NL VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.03p ps=0.98u pd=0.7u
xm2b NL STB ST VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u

* driver and STB load
* A written one reaches ST only as WL less M1's threshold, about 0.5 V at ss and -20 C, and M3
* must pull STB down from there before RL falls. At 0.5 um its threshold is 50 mV below that at
* 0.3 um, which keeps a written one's STB under half of VDD at 3 sigma. M4 is minimum, because
* its gate current is most of what lifts a stored zero when cold.
xm3 STB ST VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 STB ST N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.03p ad=0.051p ps=0.7u pd=0.98u

* loop cut, off while RL is high
xm5 N RL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.06p ps=1.28u pd=1.0u
.ends bitcell
