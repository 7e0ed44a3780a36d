ideal 10 Mohm resistor at 27 C; the tests run `ngspice -b ideal_r.sp` for ideal_r.raw, ideal_r_ascii.raw, ac.raw and ac_ascii.raw
.subckt branch a b
r1 a b 10meg
c1 a b 0.45p
.ends
.temp 27
vbias bias 0 dc 1.65
xrange node bias branch
isource 0 node dc 0 ac 1
.options sparse
.control
set num_threads=1
noise v(node) isource dec 5 1 10k 1
setplot previous
let rcheck = 10e6
write ideal_r.raw
set filetype=ascii
write ideal_r_ascii.raw
unset filetype
ac dec 2 1k 1meg
write ac.raw v(node) i(vbias)
set filetype=ascii
write ac_ascii.raw v(node) i(vbias)
.endc
.end
