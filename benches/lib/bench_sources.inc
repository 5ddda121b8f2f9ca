* bench_sources.inc: the IP's bench surroundings (reference, sensor model, reference
* current, control), shared by lib/davit_bench.inc and benches/block_idd.sp. The deck
* supplies vdd (its own source) and sets the parameters below with .param or alterparam.
*
* Bench clock and sensor. One 160 MHz sine (0.4 V peak open circuit) feeds both
* channels, each through its own 50 ohm source resistor into a 50 ohm termination. The
* reference channel takes the clock at its own amplitude, 200 mV peak at ref_p (refpad = 0;
* refpad = 1 puts a matched 6 dB pad in it, 100 mV peak, for the skew row, which sets both
* receivers at 100 mV). The sense channel goes through the SAW delay-line model, a 50 ohm
* line of delay tsense followed by its loss, a matched 6 dB pad (sensepad = 1: 100 mV
* peak at sense_p; sensepad = 0 takes the loss away, 200 mV peak: the amplitude step of
* the AM-PM figure). A pad that is out is a 1 mOhm series arm and open shunt arms, so
* every deck has the same nodes. ref_n and sense_n return through 50 ohm to ground, as
* from a single-ended sensor.
.param fclk=160e6 vpk=0.1 tsense=1.4n refpad=0 sensepad=1
.param iref_a=10u
Vclk bclk 0 sin(0 {4*vpk} {fclk})
Rsr bclk r1 50
Rpr1 r1 0 {refpad > 0.5 ? 150.5 : 1e9}
Rpr2 r1 ref_p {refpad > 0.5 ? 37.35 : 1e-3}
Rpr3 ref_p 0 {refpad > 0.5 ? 150.5 : 1e9}
Rtr ref_p 0 50
Rnr ref_n 0 50
Rss bclk s1 50
Tsaw s1 0 s2 0 z0=50 td={tsense}
Rps1 s2 0 {sensepad > 0.5 ? 150.5 : 1e9}
Rps2 s2 sense_p {sensepad > 0.5 ? 37.35 : 1e-3}
Rps3 sense_p 0 {sensepad > 0.5 ? 150.5 : 1e9}
Rts sense_p 0 50
Rns sense_n 0 50
* Reference current for the bias generator (bench).
Iref vdd iref {iref_a}
*
* Control: preset_n is pulsed low from 0.3 ns to tpre (the d_cosim view of the logic,
* build/logic/davit_logic_vl.spice, needs an edge); the override is on while ovr = 1,
* until trel. The override code pins are driven by the deck (lib/override_code.inc).
.param tpre=2n ovr=0 trel=1
Vpre preset_n 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 {tpre} 0 {tpre+100p} {vdd})
Vovr ovr_en 0 pwl(0 {ovr*vdd} {trel} {ovr*vdd} {trel+100p} 0)
*
