* code_steps.inc: the override code pins ovr_code0..6 stepped through up to five codes,
* sc1 from the start, then sc2 to sc5 from the times st2 to st5 (50 ps edges), for the
* dcdl bench's code windows; the deck sets st2 to st5 (.param after this file). The logic
* takes a new ovr_code while the override holds.
.param sc1=8 sc2=64 sc3=120 sc4=0 sc5=127
.func cbit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
Vo0 ovr_code0 0 pwl(0 {cbit(sc1,0)*vdd} {st2} {cbit(sc1,0)*vdd} {st2+50p} {cbit(sc2,0)*vdd}
+ {st3} {cbit(sc2,0)*vdd} {st3+50p} {cbit(sc3,0)*vdd} {st4} {cbit(sc3,0)*vdd}
+ {st4+50p} {cbit(sc4,0)*vdd} {st5} {cbit(sc4,0)*vdd} {st5+50p} {cbit(sc5,0)*vdd})
Vo1 ovr_code1 0 pwl(0 {cbit(sc1,1)*vdd} {st2} {cbit(sc1,1)*vdd} {st2+50p} {cbit(sc2,1)*vdd}
+ {st3} {cbit(sc2,1)*vdd} {st3+50p} {cbit(sc3,1)*vdd} {st4} {cbit(sc3,1)*vdd}
+ {st4+50p} {cbit(sc4,1)*vdd} {st5} {cbit(sc4,1)*vdd} {st5+50p} {cbit(sc5,1)*vdd})
Vo2 ovr_code2 0 pwl(0 {cbit(sc1,2)*vdd} {st2} {cbit(sc1,2)*vdd} {st2+50p} {cbit(sc2,2)*vdd}
+ {st3} {cbit(sc2,2)*vdd} {st3+50p} {cbit(sc3,2)*vdd} {st4} {cbit(sc3,2)*vdd}
+ {st4+50p} {cbit(sc4,2)*vdd} {st5} {cbit(sc4,2)*vdd} {st5+50p} {cbit(sc5,2)*vdd})
Vo3 ovr_code3 0 pwl(0 {cbit(sc1,3)*vdd} {st2} {cbit(sc1,3)*vdd} {st2+50p} {cbit(sc2,3)*vdd}
+ {st3} {cbit(sc2,3)*vdd} {st3+50p} {cbit(sc3,3)*vdd} {st4} {cbit(sc3,3)*vdd}
+ {st4+50p} {cbit(sc4,3)*vdd} {st5} {cbit(sc4,3)*vdd} {st5+50p} {cbit(sc5,3)*vdd})
Vo4 ovr_code4 0 pwl(0 {cbit(sc1,4)*vdd} {st2} {cbit(sc1,4)*vdd} {st2+50p} {cbit(sc2,4)*vdd}
+ {st3} {cbit(sc2,4)*vdd} {st3+50p} {cbit(sc3,4)*vdd} {st4} {cbit(sc3,4)*vdd}
+ {st4+50p} {cbit(sc4,4)*vdd} {st5} {cbit(sc4,4)*vdd} {st5+50p} {cbit(sc5,4)*vdd})
Vo5 ovr_code5 0 pwl(0 {cbit(sc1,5)*vdd} {st2} {cbit(sc1,5)*vdd} {st2+50p} {cbit(sc2,5)*vdd}
+ {st3} {cbit(sc2,5)*vdd} {st3+50p} {cbit(sc3,5)*vdd} {st4} {cbit(sc3,5)*vdd}
+ {st4+50p} {cbit(sc4,5)*vdd} {st5} {cbit(sc4,5)*vdd} {st5+50p} {cbit(sc5,5)*vdd})
Vo6 ovr_code6 0 pwl(0 {cbit(sc1,6)*vdd} {st2} {cbit(sc1,6)*vdd} {st2+50p} {cbit(sc2,6)*vdd}
+ {st3} {cbit(sc2,6)*vdd} {st3+50p} {cbit(sc3,6)*vdd} {st4} {cbit(sc3,6)*vdd}
+ {st4+50p} {cbit(sc4,6)*vdd} {st5} {cbit(sc4,6)*vdd} {st5+50p} {cbit(sc5,6)*vdd})
