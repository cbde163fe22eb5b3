.subckt opamp1 VDD VSS INP INN OUTP OUTN
XM1 D1 INP TAIL VSS sg13_lv_nmos w=80u l=1.25u ng=8
XM2 D2 INN TAIL VSS sg13_lv_nmos w=80u l=1.25u ng=8
XM3 D1 PB VDD VDD sg13_lv_pmos w=16u l=3u ng=2 $ fixed load
XRZ1 D1 Z1 VSS rppd w=1u l=4u b=0
XCC1 Z1 OUTN cap_cmim w=40u l=40u
.ends opamp1

.subckt bias VDD VSS IBIAS
XMN0 NREF IBIAS VSS VSS sg13_lv_nmos w=2u l=8u
.ends bias

.subckt int1 VDD VSS INP INN OUTP OUTN
XOA VDD VSS INP INN OUTP OUTN opamp1
.ends int1
