dcdl_span: span of the drawn delay line alone, code 0 to code 127
* The leaf dcdl (its extraction under signoff/dcdl.toml) between the parts it meets in the
* IP: its inputs rp/rn and sp/sn come from CMOS inverter pairs like the receivers' output
* stages, each fed from a 160 MHz sine through 50 ohm (rp and rn from opposite phases);
* the bias generator (spice/bias.spice, not a drawn cell here) with a 10 uA reference from
* vdd sets vbn and vbp; a and b drive the arbiter (spice/pd.spice); clk drives 40 fF, the
* logic's clock pins with their wire. The code pins are held at 0 or 127 (alterparam cb).
* d = delay from rp's rising edge to a's next rising edge, each at vdd/2, on the third
* reference period (rp at about 12.9 ns), in lib/line_span.ctl. A delay longer than the
* 6.25 ns period would read one period short (a's next edge is then the one of rp's edge
* before): d(127) is 4.3-4.4 ns at tt, -40 and 85 C.
* Figures: span_ns = d(127) - d(0); delay0_ns = d(0); lsb_ps = span / 127.
.param cb=0
Vdd vdd 0 {vdd}
.include ../spice/bias.spice
.include ../spice/pd.spice
*
* Sources: two antiphase sines, each through 50 ohm into its drivers' first inverters.
Vsp sp0 0 sin({vdd/2} {vdd/2} 160e6 0 0 0)
Vsn sn0 0 sin({vdd/2} {vdd/2} 160e6 0 0 180)
Rsp sp0 gp 50
Rsn sn0 gn 50
* Driver: two inverters (1/2 um then 2/4 um, as rx's output stage); one for each input.
.subckt drv in out vdd vss
XN1 m in vss vss sg13_lv_nmos w=1u l=0.13u
XP1 m in vdd vdd sg13_lv_pmos w=2u l=0.13u
XN2 out m vss vss sg13_lv_nmos w=2u l=0.13u
XP2 out m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends drv
* gp (rising with the first sine) drives rp and sp through two inversions, gn rn and sn.
Xdrp gp rp vdd 0 drv
Xdrn gn rn vdd 0 drv
Xdsp gp sp vdd 0 drv
Xdsn gn sn vdd 0 drv
*
Iref vdd iref 10u
Xbias iref vbn vbp vdd 0 bias
Vc0 c0 0 {cb*vdd}
Vc1 c1 0 {cb*vdd}
Vc2 c2 0 {cb*vdd}
Vc3 c3 0 {cb*vdd}
Vc4 c4 0 {cb*vdd}
Vc5 c5 0 {cb*vdd}
Vc6 c6 0 {cb*vdd}
Xdut rp rn sp sn c0 c1 c2 c3 c4 c5 c6 vbn vbp a b clk vdd 0 dcdl
Xpd a b late vdd 0 pd
Cclk clk 0 40f
.save v(rp) v(a) v(vdd)
.control
set tstep = 20p
set tstop = 20n
.include lib/line_span.ctl
.endc
.end
