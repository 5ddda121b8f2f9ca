* rx_toggle.ctl: when both receivers toggle at the input period after the supply ramp
* (benches/startup.sp; read after its tran). Needs the `set` variable tramp, the end of
* the ramp (s), and v(xdut.rp), v(xdut.sp) saved. Each receiver is walked on its own,
* through every whole period from one rise of its output through vdd/2 to the next, but
* the last (from 1 to n - 1 for n rises, counted on the samples): a period that is not
* 6.25 ns within 5 %, or whose duty (fall less rise over the period) is outside 40 to 60 %,
* is bad. A receiver must toggle to the end of the run: when its last rise is more than a
* period (+5 %) before the end, it has stopped, and it counts as bad up to the end of the run
* (a receiver that toggled for 12 periods and stopped passed before). tbad is the end (the
* next rise) of the latest bad period of either receiver; rx_ns = tbad - tramp in ns (0 when
* that is earlier or none is bad).
* The deck prints an ERROR line and quits with status 1 before the figure when a receiver
* rises fewer than 12 times or was not saved (its count stays at -1), when an edge of a
* walked period is not found (each starts at -1: a failed meas keeps the value it had),
* or when tbad is within 50 ns of the end of the run (a receiver that may not have
* settled, or has stopped).
* The meas names are rp's r1 (rise k), r2 (rise k + 1), f1 (the fall between), rl (the last
* rise) and sp's s1, s2, g1, sl.
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let nlast = length(time) - 1
let per = 6.25e-9
let tbad = 0
let nr = -1
let ns = -1
let xr = v(xdut.rp) gt vh
let xs = v(xdut.sp) gt vh
let nr = mean(xr[1,nlast]*(1 - xr[0,nlast-1]))*nlast
let ns = mean(xs[1,nlast]*(1 - xs[0,nlast-1]))*nlast
echo "rising edges: rp $&nr, sp $&ns"
set rt_n = ( nr ns )
set rt_e1 = ( r1 s1 )
set rt_e2 = ( r2 s2 )
set rt_ef = ( f1 g1 )
set rt_el = ( rl sl )
let tend = time[nlast]
let j = 0
foreach node xdut.rp xdut.sp
  let j = j + 1
  set jj = "$&j"
  set e1 = $rt_e1[$jj]
  set e2 = $rt_e2[$jj]
  set ef = $rt_ef[$jj]
  set el = $rt_el[$jj]
  let nrise = -1
  let nrise = floor($rt_n[$jj] + 0.5)
  let kmax = nrise - 2
  if kmax < 10
    echo "ERROR: rx_toggle: $node rises only $&nrise times in the run"
    quit 1
  end
  let k = 1
  while k <= kmax
    let $e1 = -1
    let $e2 = -1
    let $ef = -1
    let k2 = k + 1
    meas tran $e1 when v($node)=$&vh rise=$&k
    meas tran $e2 when v($node)=$&vh rise=$&k2
    let te1 = $e1
    meas tran $ef when v($node)=$&vh fall=1 td=$&te1
    if $e1 < 0 | $e2 <= $e1 | $ef <= $e1 | $ef >= $e2
      echo "ERROR: rx_toggle: $node: the edges of its period $&k were not found"
      quit 1
    end
    let p = $e2 - $e1
    let d = ($ef - $e1)/p
    if abs(p - per) > 0.05*per | d < 0.4 | d > 0.6
      if $e2 > tbad
        let tbad = $e2
      end
    end
    let k = k + 1
  end
  let $el = -1
  meas tran $el when v($node)=$&vh rise=last
  if $el < 0
    echo "ERROR: rx_toggle: $node: its last rise was not found"
    quit 1
  end
  if tend - $el > 1.05*per
    let tl = $el
    echo "rx_toggle: $node stops toggling: its last rise is at $&tl s, the run ends at $&tend s"
    let tbad = tend
  end
end
let tguard = time[nlast] - 50e-9
if tbad > tguard
  echo "ERROR: rx_toggle: a receiver is not toggling at the period with 40-60 % duty at $&tbad s"
  quit 1
end
let rx_ns = (tbad - $tramp)*1e9
if rx_ns < 0
  let rx_ns = 0
end
echo "rx_ns = $&rx_ns"
