* three fingers of one device, drain and source exchanged in the middle one, and a dummy
.subckt cell D G S VDD VSS
X1 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X2 S G D VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
X3 D G S VSS sg13_lv_nmos
+ ad=1p pd=4u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 D VDD S VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
X6 D G S VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
C1 D S 1.5f
.ends cell
