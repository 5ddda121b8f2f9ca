pick_worst_fake: lib/pick_worst.ctl on lists given by -D: values v1..v4 and names k1..k4
* (ngspice -b -D v1=0.1 -D k1=8 ...); a value or a name that is not given is left out,
* so a test can give lists of unequal lengths.
V1 1 0 1
R1 1 0 1
.control
set pw_vals = ( )
set pw_keys = ( )
if $?v1
  set pw_vals = ( $pw_vals $v1 )
end
if $?v2
  set pw_vals = ( $pw_vals $v2 )
end
if $?v3
  set pw_vals = ( $pw_vals $v3 )
end
if $?v4
  set pw_vals = ( $pw_vals $v4 )
end
if $?k1
  set pw_keys = ( $pw_keys $k1 )
end
if $?k2
  set pw_keys = ( $pw_keys $k2 )
end
if $?k3
  set pw_keys = ( $pw_keys $k3 )
end
if $?k4
  set pw_keys = ( $pw_keys $k4 )
end
.include ../../benches/lib/pick_worst.ctl
echo "pw_worst = $pw_worst"
echo "pw_key = $pw_key"
.endc
.end
