kit res_xhigh_po current noise at 27 C without enable_noisy_r; the tests run `ngspice -b kit_r_quiet.sp` for kit_r_quiet.raw
.control
set num_threads=1
unset enable_noisy_r
source kit_r.cir
alter isource dc = 1e-9
op
let r = (v(node) - v(bias)) / 1e-9
set rcheck = "$&r"
alter isource dc = 0
noise v(node) isource dec 5 1 10k 1
setplot previous
let rcheck = $rcheck
set filetype=ascii
write kit_r_quiet.raw
.endc
.end
