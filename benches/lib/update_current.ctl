* update_current.ctl: the mean supply current over one update block (benches/idd.sp; read
* after lib/hold_run.ctl, which sets tfrom). tu1 and tu2 are the first and second rises
* of upd through vdd/2 after tfrom (updates 1 and 2 of read_codes.ctl); iavg is the mean
* of i(vdd) from tu1 to tu2, a whole block of 8 reference periods. The supply source
* delivers the current, so i(vdd) reads below 0: supply_ma = -iavg in mA. Prints
* supply_ma. Each value starts where no result can be (tu1 and tu2 at -1, iavg at +1 A;
* a failed meas keeps the value it had): a missing rise of upd, or a mean that is not a
* current drawn from the supply, prints an ERROR line and quits with status 1 before the
* figure.
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let tu1 = -1
let tu2 = -1
meas tran tu1 when v(upd)=$&vh rise=1 td=$tfrom
meas tran tu2 when v(upd)=$&vh rise=2 td=$tfrom
if tu1 < 0 | tu2 <= tu1
  echo "ERROR: update_current: two rises of upd after $tfrom s not found ($&tu1 $&tu2)"
  quit 1
end
let iavg = 1
meas tran iavg avg i(vdd) from=$&tu1 to=$&tu2
if iavg >= 0
  echo "ERROR: update_current: no current drawn from the supply over the block (i(vdd) $&iavg A)"
  quit 1
end
let supply_ma = -iavg*1e3
echo "supply_ma = $&supply_ma"
