* rx: input receiver of davit-delay. An AC-coupled, self-biased differential comparator
* with a latch-free CMOS output stage; out follows inp.
*
*   inp -||- gp -+- Rb - fp -- Rf --+            (servo: fp from a3n, fn from a3p)
*                |      Cd          |
*   inn -||- gn -+- Rb - fn -- Rf --+
*   gp/gn -> S1 -> a1 -> S2 -> a2 -> S3 -> a3 -> S4 (+ Ix) -> a4 -> 5T x2 -> inverters -> out/outb
*
* Why this form (doc/design_notes.md, receiver revision 2): a comparator's delay falls as
* the input grows, because its stages need a finite overdrive-time product before they
* switch; the first (single-stage) comparator moved 154 ps from 100 to 200 mV peak (bench
* dcdl, ss_cold 85 C, 2026-12-22 18:45, schematic). Here:
*  - S1-S4 are NMOS current-mode stages (rppd loads): each is linear through the
*    crossing and fast (resistive loads, a few tens of ps each), and their delay does
*    not depend on the supply (tails from a constant-gm reference, loads are resistors).
*  - The offset of S1-S3 is held by a slow passive servo: each input's bias resistor
*    returns to the low-passed opposite output of S3 (crossed, negative feedback). The
*    benches start from .op, where the servo holds the linear null; in switching it moves
*    to the null of S3's clipped square, where its loop gain is the square's (about 3.5
*    at 100 mV, 0.9 at 400 mV at the gates), not the stages' linear gain. Nominal, the
*    two agree, and what a bench sees after .op is the start-up offset that the first,
*    unbalanced periods leave on the filter (8 pF: 0.15 / 0.73 / 0.17 ps from settled
*    at 12.5 ns at tt / ss_cold / ff_hot). Under mismatch they differ by the held offset
*    times the difference of the two gains, and by the level asymmetry of S3's square:
*    4 of 20 samples at tt are still moving at 12.5 ns (W1 open under mismatch,
*    doc/attempts/rx_ampm.md).
*  - The amplitude term that remains (the last stages and the CMOS conversion need a
*    finite input-referred overdrive, so a 100 mV input switches them 52 / 70 / 91 ps
*    later than a 400 mV one at ff_hot / tt / ss_cold) is cancelled by a built-in offset
*    of opposite sign: Ix pulls a4n down, so a4 switches before the input's zero crossing
*    by Vc / (2 pi f A), the same 1/A law. The servo does not see it (it senses a3). Ix
*    comes from a long device on the reference, whose share of the current grows where
*    the lag does (XMX below): rx_ampm reads +0.50 LSB at tt, -0.15 at ss_cold, -0.07 at
*    ff_hot (bench rx_ampm, signoff sim of 2026-12-22 23:38-23:41, schematic receiver,
*    extracted line; at tt and ff_hot with the LSB run's search for rp from 11.4 ns,
*    doc/attempts/rx_ampm.md).
* Figures: benches/rx_ampm.sp (rx_ampm, rx_ampm_mismatch), benches/dcdl.sp (supply slope
* per receiver, ampm_shift), benches/rx.sp (skew), benches/startup.sp (rx_ns).
*
* One current-mode stage: NMOS pair, tail at vb (nt units of 1/0.5 um, about 15 uA a unit
* at tt), rppd loads of rl from vdd (1 um wide, about 260 ohm a square). op follows ip.
.subckt rx_cml ip in op on vb vdd vss w=4u l=0.13u ng=2 rl=3k nt=8
XM1 on ip s vss sg13_lv_nmos w={w} l={l} ng={ng}
XM2 op in s vss sg13_lv_nmos w={w} l={l} ng={ng}
XMT s vb vss vss sg13_lv_nmos w={nt*1u} l=0.5u ng={nt}
XRA vdd on vss rppd w=1u l={rl*1u/260} b=0
XRB vdd op vss rppd w=1u l={rl*1u/260} b=0
.ends rx_cml
*
.subckt rx inp inn out outb vdd vss
*
* Coupling: 1.2 pF of cmim (28.3 um square) into 1.2 kOhm (rppd 1 x 4.6 um) and the
* filter node (8 pF, below): time constant about 1.35 ns, so the transient of a sine that
* starts at 0 V is gone by 12.5 ns (W1; with 1.6 kOhm and the 8 pF filter it was 1.8 ns,
* and the delay at ss_cold still moved 2.1 ps after 12.5 ns); corner about 120 MHz, 0.8
* of the input and 37 deg of phase advance at 160 MHz, the same at every amplitude. Both
* inputs see the same network.
XCP inp gp cap_cmim w=28.3u l=28.3u
XCN inn gn cap_cmim w=28.3u l=28.3u
XRP gp fp vss rppd w=1u l=4.6u b=0
XRN gn fn vss rppd w=1u l=4.6u b=0
*
* Servo filter: 200 kOhm (rppd 0.5 x 385 um) from each output of S3 and 8 pF (cmim
* 73 um square) between fp and fn: differential time constant R (2 Cd + 1.2 pF) = 3.4 us
* (pole near 50 kHz). The first periods after a sine starts are not balanced (the
* coupling's transient shortens the first half-waves), and S3's square leaves their
* imbalance on this filter as an offset (charge / C) that the slow loop removes over
* hundreds of ns: with 2 pF it was 0.44 mV across the filter at 12.5 ns, and the delay at
* 100 mV was 4.3 ps from settled at ff_hot (W1); 8 pF makes it four times smaller, and
* the triangle that S3's square leaves at the gates too (W3, inside the rx_ampm figure).
* Cd is between the nodes, so the common mode (each node's coupling capacitor through
* 200 kOhm) keeps its time constant; the differential start is slower: rx_startup 44.9 /
* 163.9 / 7.2 ns at tt / ss_cold / ff_hot (45 / 126.5 / 13.7 with 2 pF; signoff sim of
* bench startup, 2026-12-22 23:50-23:55, schematic).
* Loop: S1-S3's gain (an estimate: about 10) with the filter's pole dominant and the
* coupling's 120 MHz pole second. With no input the servo holds a3 at its null and Ix
* holds a4 0.21 V positive: out sits high, outb low (.op at ss_cold), no oscillation (W5).
XRFP fp a3n vss rppd w=0.5u l=385u b=0
XRFN fn a3p vss rppd w=0.5u l=385u b=0
XCD fp fn cap_cmim w=73u l=73u
*
* Constant-gm reference (self-biased): XMK (4 units) with 7 kOhm under its source against
* the diode XMR (1 unit), PMOS mirror XPA/XPB; I about 15 uA at tt, nearly independent of
* vdd, so the stages' gain gm * rl holds over supply and corner. Start-up: XSP (0.3/8 um,
* under 1 uA) holds sx high while vb is low; XSS then pulls pg down and the mirror
* conducts; once vb is up, XSN pulls sx low and XSS is off.
XMR vb vb vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XMK pg vb rs vss sg13_lv_nmos w=4u l=0.5u ng=4
XRS rs vss vss rppd w=1u l=26.9u b=0
XPA pg pg vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XPB vb pg vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* The front stages (S1-S3, inside the servo) take their tails from their own diode XMRF
* (a second mirror output XPC), and both bias nodes have 0.6 pF of cmim: a shared,
* undecoupled vb carried the conversion stages' 160 MHz kick into S1-S3's tails, whose
* clip levels then differed by 3 %, and the servo's null in switching moved 10 ps from
* its .op null at ss -40 C (doc/design_notes.md).
XPC vbf pg vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMRF vbf vbf vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XCBF vbf vss cap_cmim w=20u l=20u
XCBV vb vss cap_cmim w=20u l=20u
XSP sx vss vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1
XSN sx vb vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XSS pg sx vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
*
* S1: 8/0.25 um pair (L above minimum for a lower Vgs at ss -40 C), 120 uA, 4 kOhm loads:
* gain about 2.5; its offset (about 4 mV sigma) is the servo's to hold.
X1 gp gn a1p a1n vbf vdd vss rx_cml w=8u l=0.25u ng=2 rl=4k nt=8
* S2, S3: 4/0.13 um pairs for speed (small gate load on the stage before); S2 180 uA into
* 3 kOhm, S3 120 uA into 4 kOhm: about 0.25 V of clip each side.
X2 a1p a1n a2p a2n vbf vdd vss rx_cml w=4u l=0.13u ng=2 rl=3k nt=12
X3 a2p a2n a3p a3n vbf vdd vss rx_cml w=4u l=0.13u ng=2 rl=4k nt=8
* S4: 4/0.5 um pair (2 um2): its offset is outside the servo and is divided by the gain
* of S1-S3 (about 10); 120 uA into 4 kOhm.
X4 a3p a3n a4p a4n vb vdd vss rx_cml w=4u l=0.5u ng=2 rl=4k nt=8
* AM-PM compensation: a sink out of a4n, so a4 switches before the input's crossing by
* Vc / (2 pi f A). The lag that it cancels (the converters' and inverters' finite speed)
* is 52 / 70 / 91 ps at ff_hot / tt / ss_cold: it grows as the reference's overdrive
* falls. XMX is 6.8/2 um on vb, beside the 1/0.5 um diode: the long device's current
* follows the corners otherwise than the diode's, and its share of the reference grows as
* vb's overdrive falls (ss, cold) and shrinks at ff_hot: 3.5 / 5.4 / 2.7 times the
* reference current at tt / ss_cold / ff_hot, against 3.6 / 4.0 / 3.3 for a 3/0.5 um copy
* (scratch .op, 0.7 V on the drain). So Vc at a4 holds 0.21 V at every corner (0.21 /
* 0.21 / 0.22 V at .op), where the copy gave 0.21 / 0.16 / 0.26 V and a flat 64 / 71 /
* 68 ps of compensation against the lag (scratch, 2026-12-22, schematic); about 53 uA
* at tt, the copy's current. Vc still goes as 1 / R with the resistor corner: -1.77 LSB
* at ss -40 C with bcs passives, +1.57 at ff 85 C with wcs passives (the crossings,
* doc/design_notes.md).
XMX a4n vb vss vss sg13_lv_nmos w=6.8u l=2u ng=1
*
* CML to CMOS: two 5-transistor stages, crossed, so out and outb each have one: NMOS pair
* 2/0.13 um, PMOS mirror 2/0.13 um, tail 6 units (about 90 uA). c5 rises with a4p.
XCA1 m1 a4p t5 vss sg13_lv_nmos w=2u l=0.13u
XCA2 c5 a4n t5 vss sg13_lv_nmos w=2u l=0.13u
XCAT t5 vb vss vss sg13_lv_nmos w=6u l=0.5u ng=6
XCAL m1 m1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XCAM c5 m1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XCB1 m2 a4n t6 vss sg13_lv_nmos w=2u l=0.13u
XCB2 d5 a4p t6 vss sg13_lv_nmos w=2u l=0.13u
XCBT t6 vb vss vss sg13_lv_nmos w=6u l=0.5u ng=6
XCBL m2 m2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XCBM d5 m2 vdd vdd sg13_lv_pmos w=2u l=0.13u
*
* Output: two inverters on each side (latch-free); the last ones drive the first delay
* cell's pair (about 12 fF) and the wire.
XI1N b1 c5 vss vss sg13_lv_nmos w=1u l=0.13u
XI1P b1 c5 vdd vdd sg13_lv_pmos w=2u l=0.13u
XI2N out b1 vss vss sg13_lv_nmos w=2u l=0.13u
XI2P out b1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XJ1N e1 d5 vss vss sg13_lv_nmos w=1u l=0.13u
XJ1P e1 d5 vdd vdd sg13_lv_pmos w=2u l=0.13u
XJ2N outb e1 vss vss sg13_lv_nmos w=2u l=0.13u
XJ2P outb e1 vdd vdd sg13_lv_pmos w=4u l=0.13u
* Wire from the receiver to the delay line's first cell (about 60 um, an estimate).
XCWO out vss cparasitic c=6f
XCWB outb vss cparasitic c=6f
.ends rx
