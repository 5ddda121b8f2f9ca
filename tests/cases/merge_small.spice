* merge_small: a hand-written netlist in the form of Magic's extraction, for
* tests/test_merge_extracted.py (layout/merge_extracted.py).
.subckt blk in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.4p pd=2.5u as=0.2p ps=1.5u w=2u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X4 out vdd vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X5 out vss cap_cmim l=2.05u w=2.05u
X6 vss vss cap_cmim l=2.05u w=2.05u
C0 in out 1.5e-16
C1 out in 2.5e-16
C2 out vss 1e-15
C3 in in 1e-16
.ends blk
