* ripple_phase.ctl: where benches/ripple.sp places its release and its supply square so that
* every decision sees a step rph before it (read after lib/calibrate_code.ctl, in its plot).
* Needs the vectors cs (the bench clock's rising crossing of the calibration) and rph_in (the
* deck's rph, in ns, as a node) and the `set` variable da64 (cs to a's rising edge at the
* quiet code). a's edges at the quiet code come at cs + da64 + j 6.25 ns. The release
* (trel) is put half a period before the one of them that lies within 3.2 ns of 10.5 ns, so
* that edge is the first clock edge after the release, the first of a block
* (rtl/davit_logic.sv), and the decision edge of update k (the rising edge that starts
* period 7, where the arbiter decides) is tdec1 = that edge + 6 periods, plus (k - 1) blocks
* of 8 periods. The square (1 ns edges, period 100 ns = two blocks) has its first step's
* centre rph before tdec1: it starts at tsq = tdec1 - rph - 0.5 ns.
* After it, as `set` variables (s): trel_s, tsq_s, tdec1_s. rph outside (0, 50) ns, or cs
* or rph_in missing, prints an ERROR line and quits with status 1.
let rph_ns = -1
let rph_ns = vecmax(rph_in)
let cs_ok = -1
let cs_ok = cs
if (rph_ns le 0) | (rph_ns ge 50) | (cs_ok le 0)
  echo "ERROR: ripple_phase: rph = $&rph_ns ns (not inside one block, 0-50 ns) or no clock crossing"
  quit 1
end
let per = 6.25e-9
let ta0 = cs + $da64
let j = floor((10.5e-9 - ta0)/per + 0.5)
let tedge1 = ta0 + j*per
let trelv = tedge1 - 0.5*per
let tdec1 = tedge1 + 6*per
let tsqv = tdec1 - rph_ns*1e-9 - 0.5e-9
set trel_s = "$&trelv"
set tsq_s = "$&tsqv"
set tdec1_s = "$&tdec1"
let trel_ns = trelv*1e9
let tsq_ns = tsqv*1e9
let tdec1_ns = tdec1*1e9
echo "ripple_phase: release at $&trel_ns ns, first decision edge at $&tdec1_ns ns, first step from $&tsq_ns ns (rph $&rph_ns ns)"
