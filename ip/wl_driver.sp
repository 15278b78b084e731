* Rumzo three-level word-line driver: VDD when selected, VIDLE at rest, ground under ACC
.subckt wl_driver SEL WL_EN ACT ACTB IDLEG VIDLE WL VDDW VSSW VDD VSS

* X = SEL and WL_EN
xs1p XB SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2p XB WL_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1n XB SEL S1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.06p ps=1.28u pd=1.0u
xs2n S1 WL_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.06p ad=0.102p ps=1.0u pd=1.28u
xs3p X XB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3n X XB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PG = NAND(X, ACT, GNDB): pull-up waits for the ground switch to open
xp1p PG X VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2p PG ACT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3p PG GNDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1n PG X P1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.09p ps=1.58u pd=1.3u
xp2n P1 ACT P2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.3u pd=1.3u
xp3n P2 GNDB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.09p ad=0.153p ps=1.3u pd=1.58u
xp4p PGB PG VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp4n PGB PG VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* GNDG = NOR(ACTB, X, PGB): ground switch waits for the pull-up to open
xg1p G1 ACTB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.18p ps=2.48u pd=2.2u
xg2p G2 X G1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.18p ad=0.18p ps=2.2u pd=2.2u
xg3p GNDG PGB G2 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.18p ad=0.306p ps=2.2u pd=2.48u
xg1n GNDG ACTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg2n GNDG X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg3n GNDG PGB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg4p GNDB GNDG VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg4n GNDB GNDG VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output stage on about 34 fF of word-line (sixteen drawn columns), from the shared rails of
* wl_rails. A written one reaches ST only as WL less M1's threshold, so at ss WL must be at
* VDD well before RL falls. The pull-up is 0.18 um long because at 0.13 um it leaks three
* times more per width into VIDLE at ff.
xpu WL PG VDDW VDD sg13_lv_pmos w=2.5u l=0.18u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xng WL GNDG VSSW VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xni WL IDLEG VIDLE VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends wl_driver

* Shared timing, header and footer of the 16 word-line drivers. At rest header and footer are
* off, so the off-current of sixteen pull-ups and ground switches into VIDLE is cut to that of
* one stacked device each.
.subckt wl_rails ACC ACT ACTB IDLEG VDDW VSSW VDD VSS

* ACC delayed by four inverters for break before make
xd1p A1 ACC VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1n A1 ACC VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd2p A2 A1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2n A2 A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd3p A3 A2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3n A3 A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd4p ACCD A3 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xd4n ACCD A3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* ACTB = NAND(ACC, ACCD), ACT its inverse, each on sixteen gates (about 30 and 20 fF); the
* falling ACTB and rising ACT start every word-line, so those edges are the strong ones
xt1p ACTB ACC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt2p ACTB ACCD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt1n ACTB ACC T1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=0.6p ps=6.68u pd=6.4u
xt2n T1 ACCD VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.6p ad=1.02p ps=6.4u pd=6.68u
xt3p ACT ACTB VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 as=0.85p ad=1.7p ps=6.7u pd=11.36u
xt3n ACT ACTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* IDLEG = NOR(ACC, ACCD): idle switches only while both are low, sixteen of them
xi1p I1 ACC VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.48p ps=4.2u pd=4.8u
xi2p IDLEG ACCD I1 VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.48p ad=0.41p ps=4.8u pd=4.2u
xi1n IDLEG ACC VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi2n IDLEG ACCD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u


xip ACCB ACC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin ACCB ACC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* One word-line rises at a time. Its width sets how fast, and its leakage at ff sets how far
* VIDLE is pulled up in standby, which a longer channel cuts more than it cuts the drive.
xhead VDDW ACCB VDD VDD sg13_lv_pmos w=5u l=0.25u ng=2 as=0.85p ad=1.7p ps=6.7u pd=11.36u

* the selected word-line falls and fifteen are held at ground
xfoot VSSW ACC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.34p ad=0.68p ps=3.7u pd=5.36u
.ends wl_rails
