* merge_fingers.spice    Fingers in both orientations, with neighbours kept apart
.subckt sw_pair vref vout q qb vss vdd
* up NMOS, three fingers, the second written source first
X0 vref q sw vss sg13_hv_nmos ad=1.1p pd=2.1u as=3.1p ps=4.1u w=10u l=0.45u pre_layout=0
X1 sw q vref vss sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=0.45u pre_layout=0
X2 vref q sw vss sg13_hv_nmos ad=0.2p pd=0.3u
+ as=0.4p ps=0.5u w=10u l=0.45u pre_layout=0
* same nets, longer gate
X3 vref q sw vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.5u pre_layout=0
* same nets, gate on qb
X4 vref qb sw vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.45u pre_layout=0
* up PMOS, two fingers in opposite orientations
X5 sw qb vref vref sg13_hv_pmos ad=2p pd=3u as=4p ps=5u w=8u l=0.4u pre_layout=0
X6 vref qb sw vref sg13_hv_pmos ad=6p pd=7u as=9p ps=11u w=8u l=0.4u pre_layout=0
* passive parts
X7 sw vout vss rppd l=0.18m w=3u b=0
Cw0 sw vout 1.21719e-14
Rfloat0 net_80_0 0 1e15
.ends sw_pair
