kit res_xhigh_po current noise at 27 C; the tests run `ngspice -b -D enable_noisy_r kit_r.sp` for kit_r.raw
.control
set num_threads=1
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
write kit_r.raw
.endc
.end
