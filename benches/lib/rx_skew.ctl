* rx_skew.ctl: the skew between the two receivers and the line's LSB, from one run of
* benches/rx.sp (read into its .control block after the tran). The deck sets, as `set`
* variables (s): tskew, the time after which the skew's edges are taken (half a period
* before a crossing of the bench clock, so that no receiver edge sits near it), and tcode,
* the time of the code pins' step from code 0 to code 127. Edges, each at vdd/2:
*   r1, r2    the reference receiver's output rp: its first and second rises after tskew
*   s1, s2    the sense receiver's output sp: for each rk, the first rise after rk less
*             half the 6.25 ns period, so sk is the sense edge nearest rk, before or after
*             it. (Both taken after one fixed time read one period off when one edge fell
*             just before that time and the other just after: -6227.7 ps for a skew of
*             +22 ps at ff_hot under mismatch.)
*   cs, ca    the bench clock's rising zero crossing of r1's period (its first after
*             r1 less half a period) and a's first rise after cs + 0.2 ns (code 0)
*   cs127, ca127  the clock's first rising zero crossing after tcode + 1.5 ns and a's
*             first rise after cs127 + 0.2 ns (code 127: the new code is on the switches
*             1.5 ns before that edge enters the line)
* skew = ((s1 - r1) + (s2 - r2)) / 2; lsb = (ca127 - cs127 - (ca - cs)) / 127.
* Each pair is read at the code it is named for: r1, s1, r2, s2 and ca must come before
* tcode (the receivers' loads are the line at code 0), ca127 after cs127.
* Prints lsb_ps, skew_ps and skew_lsb. Each time starts at -1 (a failed meas keeps the
* value it had). The deck prints an ERROR line and quits with status 1 before any figure
* when tskew or tcode is not set, an edge is missing, r2 - r1 is not one period (within a
* quarter), a sense edge is not within half a period of its reference edge (its own is
* missing), an edge of code 0 comes after the code's step, or the LSB is not positive.
if $?tskew = 0 | $?tcode = 0
  echo "ERROR: rx_skew: the deck must set tskew and tcode"
  quit 1
end
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let per = 6.25e-9
let r1 = -1
let r2 = -1
let s1 = -1
let s2 = -1
let cs = -1
let ca = -1
let cs127 = -1
let ca127 = -1
meas tran r1 when v(xdut.rp)=$&vh rise=1 td=$tskew
let tq = r1 - per/2
meas tran s1 when v(xdut.sp)=$&vh rise=1 td=$&tq
meas tran r2 when v(xdut.rp)=$&vh rise=2 td=$tskew
let tq = r2 - per/2
meas tran s2 when v(xdut.sp)=$&vh rise=1 td=$&tq
let tq = r1 - per/2
meas tran cs when v(bclk)=0 rise=1 td=$&tq
let tsrc = cs + 0.2e-9
meas tran ca when v(xdut.a)=$&vh rise=1 td=$&tsrc
let tq = $tcode + 1.5e-9
meas tran cs127 when v(bclk)=0 rise=1 td=$&tq
let tsrc = cs127 + 0.2e-9
meas tran ca127 when v(xdut.a)=$&vh rise=1 td=$&tsrc
if r1 < 0 | r2 < 0 | s1 < 0 | s2 < 0 | cs < 0 | ca < 0 | cs127 < 0 | ca127 < 0
  echo "ERROR: rx_skew: an edge was not found (r1 s1 r2 s2 cs ca cs127 ca127:"
  echo "  $&r1 $&s1 $&r2 $&s2 $&cs $&ca $&cs127 $&ca127)"
  quit 1
end
if abs(r2 - r1 - per) > per/4
  echo "ERROR: rx_skew: rp's two edges are $&r1 and $&r2 s: not one period apart"
  quit 1
end
if abs(s1 - r1) >= per/2 | abs(s2 - r2) >= per/2
  echo "ERROR: rx_skew: a sense edge is not within half a period of its reference edge"
  echo "  (r1 $&r1, s1 $&s1, r2 $&r2, s2 $&s2)"
  quit 1
end
let tc = $tcode
if (r2 >= tc) | (s2 >= tc) | (s1 >= tc) | (ca >= tc)
  echo "ERROR: rx_skew: an edge of code 0 comes after the code's step at $tcode s"
  echo "  (r1 $&r1, s1 $&s1, r2 $&r2, s2 $&s2, ca $&ca)"
  quit 1
end
let skew = ((s1 - r1) + (s2 - r2))/2
let d0 = ca - cs
let lsb = (ca127 - cs127 - d0)/127
if lsb <= 0
  echo "ERROR: rx_skew: the LSB is not positive ($&lsb s; a's delay at code 0 $&d0 s)"
  quit 1
end
let lsb_ps = lsb*1e12
let skew_ps = skew*1e12
let skew_lsb = skew/lsb
echo "lsb_ps = $&lsb_ps"
echo "skew_ps = $&skew_ps"
echo "skew_lsb = $&skew_lsb"
