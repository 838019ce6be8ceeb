high-pass corner of a one-pole differential loop through the stability bench's double injection
.param a0=6 rx=1k rf=1k f1=1k tau=6.283185307179586k

* each half: inverting gain, one buffered RC pole, rf back to the input, rx to ground at the input
rxp inp 0 {rx}
e1p a1p 0 inp 0 {-a0}
r1p a1p b1p 1k
c1p b1p 0 {1/(tau*f1)}
e2p a2p 0 b1p 0 1
rfp a2p fbp {rf}

rxn inn 0 {rx}
e1n a1n 0 inn 0 {-a0}
r1n a1n b1n 1k
c1n b1n 0 {1/(tau*f1)}
e2n a2n 0 b1n 0 1
rfn a2n fbn {rf}

* break, as in the stability bench
vfbp inp fbp dc 0 ac 0
vfbn inn fbn dc 0 ac 0
ifbp 0 inp dc 0 ac 0
ifbn 0 inn dc 0 ac 0

.control
set num_threads=1
op
set loop_xp = inp
set loop_xn = inn
set loop_yp = fbp
set loop_yn = fbn
set loop_vp = vfbp
set loop_vn = vfbn
set loop_ip = ifbp
set loop_in = ifbn
set loop_points = 100
set loop_start = 1
set loop_stop = 100meg
.include ../../../benches/loop_gain.inc
.include ../../../benches/highpass.inc
let hp_khz = loop_hp/1e3
echo "hp_khz = $&hp_khz"
.endc
.end
