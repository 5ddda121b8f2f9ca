* dcdl_out: CML-to-CMOS output stage (davit-delay). The line's last cell drives one for
* the arbiter input a, the twin cell an identical one for b (R1, R7), so what the stage
* adds to each path cancels at the arbiter as far as the two see the same edges: each
* stage moves -0.19 to -0.28 ps/mV with vdd, and the two differ by at most 0.043 ps/mV at
* codes 8, 64 and 120 at tt -40 C and ff_hot 85 C but by up to 0.106 ps/mV at ss_cold
* -40 C, where t8 (driven by a CML stage) and the twin's output (driven by the receiver's
* CMOS edges) differ most (bench dcdl slope_out_ab_ps_per_mv_c*, `signoff sim`,
* 2026-12-23, extracted line).
* out rises when inp rises above inn.
.subckt dcdl_out inp inn out vbn vdd vss
* Pair: 2/0.13 um, about 3 fF of gate: a light load on the cell it reads (about a
* third of a cell input), fully switched by the 0.64 V swing.
XM1 d1 inp t vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2 o1 inn t vss sg13_lv_nmos w=2u l=0.13u ng=1
* Tail: a quarter of a cell tail, three of its twelve 4/1 um fingers at vbn, so it carries
* a quarter of a cell's current (about 42 uA) at every corner and vdd.
XMT t vbn vss vss sg13_lv_nmos w=12u l=1u ng=3
* Mirror load: diode on the inp side, so o1 goes high when inp is high.
XP1 d1 d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XP2 o1 d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Two inverters restore full CMOS edges; the second drives an arbiter input (about
* 6 fF) plus its wire with 20-80 % edges near 40 ps.
XI1N o2 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI2N out o2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XI2P out o2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends dcdl_out
