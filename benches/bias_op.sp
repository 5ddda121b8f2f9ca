* bias_op: operating point of the bias generator with delay cells as its load (davit-delay)
*
* What it prints (all from .op, schematic with junction areas and estimated wire loads):
*  at the corner's vdd:
*   swing_v          vdd minus the low output of a cell driven by another cell
*   swing_ref_v      vdd - vbp: the swing the replica loop holds (vbp is the Vsg of two
*                    load fingers at I_b)
*   loop_error_mv    replica output minus vbp (error amp offset, systematic)
*   vbp_v, vbn_v     the two bias nets
*   idd_bias_ma      the block's current from vdd plus iref (iref comes from the chip too)
*   itail_ua         the measured cell's tail current (one input high)
*   tail_headroom_mv one cell's tail Vds - Vdsat (PSP vdss) with both inputs at the
*                    differential crossing, (high + low) / 2 (review R5, >= 50 mV wanted)
*   pair_vgs_v, tail_vdss_v  the two terms it is made of: input-pair Vgs and tail vdss
*                    at the crossing (crossing - pair_vgs_v - tail_vdss_v = headroom)
*   diode_share_pct  the diode half's share of I_tail on a cell's low output (R5, >= 30 %)
*   ea_tail_headroom_mv  error amp tail |Vds| - |Vdsat|
*   ea_bias_ua       the error amp's bias-branch current (XEB, the mirror's cascoded copy)
*   ib_ua            I_b, the vbp reference's current (XBN, the mirror's cascoded copy)
*   ib_headroom_mv   its cascode XBC's Vds - Vdsat (PSP vdss; negative: linear region,
*                    where the booster still holds the copy's drain)
*   bd_d1_mv         the copy's drain less M1's, which the booster holds (its offset)
*   bst_out_headroom_mv  the booster's output-side PMOS XGA |Vds| - |Vdsat|
*   bst_bias_ua      the booster's tail current (XGT)
*   xpo_headroom_mv  the error amp's PMOS output device XPO |Vds| - |Vdsat| (review Y4)
*   xna2_headroom_mv its NMOS output device XNA2 Vds - Vdsat, whose drain is vbn (Y3)
*   m1_vds_v, m1_headroom_mv   the mirror input device's Vds, and Vds - Vdsat (PSP vdss)
*   mc_headroom_mv   the input branch's cascode Vds - Vdsat (negative: linear region)
*  at vdd = 1.08, 1.2 and 1.32 V (same process and temperature):
*   tailcopy_ratio_1v08, _1v2, _1v32   (4 x the replica's tail current) / (one cell
*                    tail's current): the replica's tail is a quarter copy, so 1.000 is
*                    exact tracking of the loop's regulated current by the cells
*   tailcopy_vdd_shift_pct  (ratio at 1.32 V - ratio at 1.08 V) / ratio at 1.2 V, in %
*   itail_over_iref_1v08, _1v2, _1v32   the measured cell's tail current over iref (10 uA):
*                    8 I_b / iref, 17 at tt by design
*   itail_vdd_shift_pct  (ratio at 1.32 V - ratio at 1.08 V) / ratio at 1.2 V, in %: what
*                    R1 is about, the cell current's own move over vdd (row
*                    r1_tail_tracking, within 0.5 %)
* The cell figures use dcdl_cell instances: xd (inputs at the rails) drives xc, whose
* tail current and low output are measured; xx has both inputs at the crossing level.
* Until the delay line lands these cells are the bias block's load on vbn and vbp.

.include spice/dcdl_cell.spice

.param vsup = {vdd}
Vdd vdd 0 {vsup}
* the block's own supply pin through a sense source
Vsb vdd vddb 0
* bench reference current, 10 uA into the iref pin
Iref vdd iref 10u
Xdut iref vbn vbp vddb 0 bias

* cell driven from the rails, then the measured cell with its tail through a sense source
Xd  vdd 0 d_p d_n vbn vbp vdd 0 dcdl_cell
Vtc tc 0 0
Xc  d_p d_n c_p c_n vbn vbp vdd tc dcdl_cell
* cell at the differential crossing: both inputs at (vdd + low level) / 2
Bx  xm 0 V = 0.5 * (v(vdd) + v(d_n))
Xx  xm xm x_p x_n vbn vbp vdd 0 dcdl_cell

.control
set num_threads=1
op
let itail = 1e6 * i(Vtc)
let swing = v(vdd) - v(c_n)
let swref = v(vdd) - v(vbp)
let lerr = 1000 * (v(xdut.xcore.vrep) - v(vbp))
let idd = (i(Vsb) + 10u) * 1000
let thr = 1000 * (v(xx.tail) - @n.xx.xmt.nsg13_lv_nmos[vdss])
let pvgs = v(xm) - v(xx.tail)
let tvdss = @n.xx.xmt.nsg13_lv_nmos[vdss]
let idio = abs(@n.xc.xl1.nsg13_lv_pmos[ids])
let ibia = abs(@n.xc.xb1.nsg13_lv_pmos[ids])
let dshare = 100 * idio / (idio + ibia)
let eahr = 1000 * (abs(@n.xdut.xcore.xept.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xept.nsg13_lv_pmos[vdss]))
let eab = 1e6 * @n.xdut.xcore.xeb.nsg13_lv_nmos[ids]
let m1vds = @n.xdut.xcore.xm1.nsg13_lv_nmos[vds]
let m1hr = 1000 * (m1vds - @n.xdut.xcore.xm1.nsg13_lv_nmos[vdss])
let mchr = 1000 * (@n.xdut.xcore.xmc.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmc.nsg13_lv_nmos[vdss])
let ibu = 1e6 * @n.xdut.xcore.xbn.nsg13_lv_nmos[ids]
let ibhr = 1000 * (@n.xdut.xcore.xbc.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbc.nsg13_lv_nmos[vdss])
let bdd1 = 1000 * (v(xdut.xcore.bd) - v(xdut.xcore.d1))
let bsthr = 1000 * (abs(@n.xdut.xcore.xga.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xga.nsg13_lv_pmos[vdss]))
let bstb = 1e6 * abs(@n.xdut.xcore.xgt.nsg13_lv_pmos[ids])
let xpohr = 1000 * (abs(@n.xdut.xcore.xpo.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xpo.nsg13_lv_pmos[vdss]))
let xnahr = 1000 * (@n.xdut.xcore.xna2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xna2.nsg13_lv_nmos[vdss])
echo "swing_v = $&swing"
echo "swing_ref_v = $&swref"
echo "loop_error_mv = $&lerr"
echo "vbp_v = $&v(vbp)"
echo "vbn_v = $&v(vbn)"
echo "idd_bias_ma = $&idd"
echo "itail_ua = $&itail"
echo "tail_headroom_mv = $&thr"
echo "pair_vgs_v = $&pvgs"
echo "tail_vdss_v = $&tvdss"
echo "diode_share_pct = $&dshare"
echo "ea_tail_headroom_mv = $&eahr"
echo "ea_bias_ua = $&eab"
echo "m1_vds_v = $&m1vds"
echo "m1_headroom_mv = $&m1hr"
echo "mc_headroom_mv = $&mchr"
echo "ib_ua = $&ibu"
echo "ib_headroom_mv = $&ibhr"
echo "bd_d1_mv = $&bdd1"
echo "bst_out_headroom_mv = $&bsthr"
echo "bst_bias_ua = $&bstb"
echo "xpo_headroom_mv = $&xpohr"
echo "xna2_headroom_mv = $&xnahr"
* R1: the swing reference's tail copy against a cell's tail, and the mirror's ratio
* I_tail / iref, at three supplies; each .op is checked to have run at its supply (a failed
* .op would leave the last one's values)
alterparam vsup = 1.08
reset
op
if abs(v(vdd) - 1.08) < 1e-6
  let r = 4 * @n.xdut.xcore.xrt.nsg13_lv_nmos[ids] / i(Vtc)
  echo "tailcopy_ratio_1v08 = $&r"
  let q = i(Vtc) / 10u
  echo "itail_over_iref_1v08 = $&q"
  set q1v08 = $&q
  set r108 = $&r
end
alterparam vsup = 1.2
reset
op
if abs(v(vdd) - 1.2) < 1e-6
  let r = 4 * @n.xdut.xcore.xrt.nsg13_lv_nmos[ids] / i(Vtc)
  echo "tailcopy_ratio_1v2 = $&r"
  let q = i(Vtc) / 10u
  echo "itail_over_iref_1v2 = $&q"
  set q1v2 = $&q
  set r12 = $&r
end
alterparam vsup = 1.32
reset
op
if abs(v(vdd) - 1.32) < 1e-6
  let r = 4 * @n.xdut.xcore.xrt.nsg13_lv_nmos[ids] / i(Vtc)
  echo "tailcopy_ratio_1v32 = $&r"
  let q = i(Vtc) / 10u
  echo "itail_over_iref_1v32 = $&q"
  set q1v32 = $&q
  if $?r108 & $?r12
    let shift = 100 * (r - $r108) / $r12
    echo "tailcopy_vdd_shift_pct = $&shift"
  end
  if $?q1v08 & $?q1v2
    let qshift = 100 * (q - $q1v08) / $q1v2
    echo "itail_vdd_shift_pct = $&qshift"
  end
end
.endc
.end
