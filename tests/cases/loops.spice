* one amplifier twice: amp as a schematic with its stage, amp_flat as Magic would extract it
.subckt stage VDD VSS IN OUT SEN
XM1 D IN TAIL VSS sg13_lv_nmos w=2u l=1u $ input
XM2 D D VDD VDD sg13_lv_pmos w=2u l=1u
XM3 OUT D VDD VDD sg13_lv_pmos w=4u l=0.5u
XT TAIL VSS VSS rppd w=1u l=10u b=0
XR1 SEN CM VSS rppd w=1u l=20u b=0
XC1 SEN CM cap_cmim w=5u l=5u
XMC CM CM VSS VSS sg13_lv_nmos w=1u l=1u
C1 OUT VSS 10f
.ends stage

.subckt amp VDD VSS INP OUTP
XOA VDD VSS G OUTP OUTP stage
XR1 INP G VSS rppd w=1u l=10u b=0
XR2 G OUTP VSS rppd w=1u l=40u b=0
.ends amp

.subckt amp_flat VDD VSS INP OUTP
X7 xoa_d G xoa_tail VSS sg13_lv_nmos w=2u l=1u
X8 xoa_d xoa_d VDD VDD sg13_lv_pmos w=2u l=1u
X9 OUTP xoa_d VDD VDD sg13_lv_pmos w=4u l=0.5u
X10 xoa_tail VSS VSS rppd w=1u l=10u b=0
X11 OUTP net_1 VSS rppd w=1u l=10u b=0
X12 net_1 xoa_cm VSS rppd w=1u l=10u b=0
X13 OUTP xoa_cm cap_cmim w=5u l=5u
X14 xoa_cm xoa_cm VSS VSS sg13_lv_nmos w=1u l=1u
X15 INP G VSS rppd w=1u l=10u b=0
X16 G OUTP VSS rppd w=1u l=40u b=0
C1 OUTP VSS 10f
C2 net_1 VSS 1f
.ends amp_flat
