rx_edges_fake: benches/rx_edges.ctl on edges placed at known times
* The pin is a 160 MHz sine of 0.1 V peak: its rising zero crossings fall at 12.5, 25 and
* 37.5 ns. rp rises through 0.6 V (vdd/2) at those times plus d1, d2, d3 (50 ps ramps) and
* falls 5 ns later. ngspice -b -D d1=... -D d2=... -D d3=... moves them (alterparam).
.param d1=100p d2=100p d3=100p
Vdd vdd 0 1.2
Vpin pin 0 sin(0 0.1 160e6)
Vrp rp 0 pwl(0 0 {12.5n+d1-25p} 0 {12.5n+d1+25p} 1.2 {17.5n} 1.2 {17.55n} 0
+ {25n+d2-25p} 0 {25n+d2+25p} 1.2 {30n} 1.2 {30.05n} 0
+ {37.5n+d3-25p} 0 {37.5n+d3+25p} 1.2 {42.5n} 1.2 {42.55n} 0)
.control
if $?d1
  alterparam d1=$d1
end
if $?d2
  alterparam d2=$d2
end
if $?d3
  alterparam d3=$d3
end
reset
tran 2p 45n
.include ../../benches/rx_edges.ctl
echo "re_d1 = $re_d1"
echo "re_d2 = $re_d2"
echo "re_d3 = $re_d3"
echo "re_dinf = $re_dinf"
echo "re_err = $re_err"
.endc
.end
