* umara_gm as the extraction writes it: renumbered devices, drain and source either way round
.subckt umara_gm RFIN XCG XCS IBCG IBCSN IBCSP AUX0 AUX1 AUX2 EN VDD VSS
X0 XCG vgc RFIN VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=5.1u l=0.13u
X1 RFIN vgc XCG VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=5.1u l=0.13u
X2 XCS gn VSS VSS sg13_lv_nmos ad=0.17p pd=1.3u as=0.17p ps=1.3u w=1.8u l=0.13u
X3 VDD gp XCS VDD sg13_lv_pmos ad=0.14p pd=1.1u as=0.14p ps=1.1u w=1.5u l=0.13u
X4 XCG pb bls VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=2.8u l=0.3u
X5 RFIN VSS VSS rppd l=6.65u w=6u b=0
X6 bn gn VSS rppd l=7.5u w=0.5u b=0
X7 VDD bls VSS rppd
+ l=30.7u w=35u b=0
.ends
