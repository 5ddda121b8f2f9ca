* codes_seq8.inc: sources for the read_codes.ctl cases (tests/test_read_codes_settle_lock.py).
* upd_seq8: 2 ns pulses of upd (0.1 ns edges): one at 1-3 ns, wholly before the decks'
* tfrom of 5 ns, then eight updates rising at 10, 20, ... 80 ns.
* codes_seq8: the seven code bits b0 (LSB) .. b6, 0 or 1.2 V. The code is 42 up to 2 ns,
* then 63 64 63 64 0 127 5 100 around the eight updates and 42 after the last. Each
* change (0.1 ns) comes 1 ns after upd rises, while upd is still high: a read at the
* falling edge gets the next code, and one of the pulse before tfrom gets 42.
* 63/64 and 0/127 move all seven bits; 5 and 100 are not symmetric in bit order.
.subckt upd_seq8 u
Vu u 0 PWL(0 0 1n 0 1.1n 1.2 3n 1.2 3.1n 0
+ 10n 0 10.1n 1.2 12n 1.2 12.1n 0 20n 0 20.1n 1.2 22n 1.2 22.1n 0
+ 30n 0 30.1n 1.2 32n 1.2 32.1n 0 40n 0 40.1n 1.2 42n 1.2 42.1n 0
+ 50n 0 50.1n 1.2 52n 1.2 52.1n 0 60n 0 60.1n 1.2 62n 1.2 62.1n 0
+ 70n 0 70.1n 1.2 72n 1.2 72.1n 0 80n 0 80.1n 1.2 82n 1.2 82.1n 0)
Ru u 0 1meg
.ends
.subckt codes_seq8 b0 b1 b2 b3 b4 b5 b6
Vb0 b0 0 PWL(0 0 2n 0 2.1n 1.2 11n 1.2 11.1n 0 21n 0 21.1n 1.2 31n 1.2 31.1n 0
+ 51n 0 51.1n 1.2 71n 1.2 71.1n 0)
Vb1 b1 0 PWL(0 1.2 11n 1.2 11.1n 0 21n 0 21.1n 1.2 31n 1.2 31.1n 0 51n 0 51.1n 1.2
+ 61n 1.2 61.1n 0 81n 0 81.1n 1.2)
Vb2 b2 0 PWL(0 0 2n 0 2.1n 1.2 11n 1.2 11.1n 0 21n 0 21.1n 1.2 31n 1.2 31.1n 0
+ 51n 0 51.1n 1.2 81n 1.2 81.1n 0)
Vb3 b3 0 PWL(0 1.2 11n 1.2 11.1n 0 21n 0 21.1n 1.2 31n 1.2 31.1n 0 51n 0 51.1n 1.2
+ 61n 1.2 61.1n 0 81n 0 81.1n 1.2)
Vb4 b4 0 PWL(0 0 2n 0 2.1n 1.2 11n 1.2 11.1n 0 21n 0 21.1n 1.2 31n 1.2 31.1n 0
+ 51n 0 51.1n 1.2 61n 1.2 61.1n 0)
Vb5 b5 0 PWL(0 1.2 11n 1.2 11.1n 0 21n 0 21.1n 1.2 31n 1.2 31.1n 0 51n 0 51.1n 1.2
+ 61n 1.2 61.1n 0 71n 0 71.1n 1.2)
Vb6 b6 0 PWL(0 0 11n 0 11.1n 1.2 21n 1.2 21.1n 0 31n 0 31.1n 1.2 41n 1.2 41.1n 0
+ 51n 0 51.1n 1.2 61n 1.2 61.1n 0 71n 0 71.1n 1.2 81n 1.2 81.1n 0)
Rb0 b0 0 1meg
Rb1 b1 0 1meg
Rb2 b2 0 1meg
Rb3 b3 0 1meg
Rb4 b4 0 1meg
Rb5 b5 0 1meg
Rb6 b6 0 1meg
.ends
