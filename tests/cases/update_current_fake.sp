update_current_fake: benches/lib/update_current.ctl on a known supply current
* The supply feeds a load that draws 10 mA, except from 20 to 70 ns, where it ramps from
* 2 to 4 mA (mean 3 mA). upd rises through 0.6 V at t1, t2, t3 (20, 70, 120 ns unless
* -D t1=... moves them; 100 ps edges), so supply_ma is 3 from the first two rises after
* tfrom = 10 ns; with t1 before tfrom the block is 70-120 ns and reads 10. -D sg=-1 turns
* the load into a source (current into the supply).
.param t1=20n t2=70n t3=120n sg=1
Vdd vdd 0 1.2
Iload vdd 0 pwl(0 {10m*sg} {20n-1p} {10m*sg} 20n {2m*sg} 70n {4m*sg} {70n+1p} {10m*sg})
Vupd upd 0 pwl(0 0 {t1-50p} 0 {t1+50p} 1.2 {t1+3n} 1.2 {t1+3.1n} 0
+ {t2-50p} 0 {t2+50p} 1.2 {t2+3n} 1.2 {t2+3.1n} 0
+ {t3-50p} 0 {t3+50p} 1.2 {t3+3n} 1.2 {t3+3.1n} 0)
.control
if $?t1
  alterparam t1=$t1
end
if $?t2
  alterparam t2=$t2
end
if $?t3
  alterparam t3=$t3
end
if $?sg
  alterparam sg=$sg
end
reset
tran 50p 150n
set tfrom = 10e-9
.include ../../benches/lib/update_current.ctl
.endc
.end
