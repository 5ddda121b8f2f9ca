* dcdl_bank*: N unit capacitors between the tap node and one shared switched node, which
* one multi-finger NMOS switches to vss (R8: one switch per bit per tap node).
* Plates: the Metal5 bottom plate of each unit is on the tap node and the top plate (MIM,
* through Vmim to TopMetal1; the first terminal, as the kit's LVS reads it) on the switched
* node sw. The bottom plate carries the unit's large parasitics (Metal5 to substrate and to
* its neighbours, about 1.5 to 3 fF a unit when it was the switched node, in a first
* extraction); on the tap node they are a fixed load driven by the cell, while sw keeps only
* the switch's drain junction and its via stack (C_p, R4 budget 0.6 fF a unit).
* Unit: cap_cmim 2.05 x 2.05 um = 6.3 fF of area plus 0.3 fF of edge at tt. Switch: W = 0.5 um per unit,
* so R_on * C is the same for every bit (about 25 ps at tt, against the cell's 420 ps) and
* each bit's delay step keeps its weight; its drain junction, about 0.5 fF per unit, is
* the C_p that does not switch (alpha = C_u / (C_u + C_p) about 0.94; R4 budget 0.6 fF).
* L = 0.13 um: the shortest gate, least resistance per junction area.
.subckt dcdl_bank8 tap g vss
XC1 sw tap cap_cmim w=2.05u l=2.05u
XC2 sw tap cap_cmim w=2.05u l=2.05u
XC3 sw tap cap_cmim w=2.05u l=2.05u
XC4 sw tap cap_cmim w=2.05u l=2.05u
XC5 sw tap cap_cmim w=2.05u l=2.05u
XC6 sw tap cap_cmim w=2.05u l=2.05u
XC7 sw tap cap_cmim w=2.05u l=2.05u
XC8 sw tap cap_cmim w=2.05u l=2.05u
XS sw g vss vss sg13_lv_nmos w=4u l=0.13u ng=4
.ends dcdl_bank8
.subckt dcdl_bank4 tap g vss
XC1 sw tap cap_cmim w=2.05u l=2.05u
XC2 sw tap cap_cmim w=2.05u l=2.05u
XC3 sw tap cap_cmim w=2.05u l=2.05u
XC4 sw tap cap_cmim w=2.05u l=2.05u
XS sw g vss vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends dcdl_bank4
.subckt dcdl_bank2 tap g vss
XC1 sw tap cap_cmim w=2.05u l=2.05u
XC2 sw tap cap_cmim w=2.05u l=2.05u
XS sw g vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends dcdl_bank2
.subckt dcdl_bank1 tap g vss
XC1 sw tap cap_cmim w=2.05u l=2.05u
XS sw g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends dcdl_bank1
