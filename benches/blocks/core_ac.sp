core_ac: filter core at code 16 with bench bias (ideal), AC and a step transient, tt
vdd vdda 0 {vdd}
vmid vmid 0 dc 1.5
i1 vdda ib1 dc 10u
i2 vdda ib2 dc 10u
i3 vdda ib3 dc 10u
vcn vcasn 0 dc 1.38
vcp vcasp 0 dc {vdd-1.48}
vin vs 0 dc 1.5 ac 1 pulse(1.5 1.55 2u 5n 5n 20u 40u)
rsrc vs in 50
vk4 k4 0 {vdd}
vk3 k3 0 0
vk2 k2 0 0
vk1 k1 0 0
vk0 k0 0 0
vkb4 kb4 0 0
vkb3 kb3 0 {vdd}
vkb2 kb2 0 {vdd}
vkb1 kb1 0 {vdd}
vkb0 kb0 0 {vdd}
xc in lp bp hp vmid k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 ib1 ib2 ib3 vcasn vcasp vdda 0 core
.control
op
print v(lp)-v(vmid) v(bp)-v(vmid) v(hp)-v(vmid) v(xc.p1)-v(vmid) v(xc.n1)-v(vmid) v(xc.n2)-v(vmid) v(xc.p3)-v(vmid) v(xc.n3)-v(vmid)
print -i(vdd)
ac dec 400 10k 100meg
let gbp = db(v(bp))
let glp = db(v(lp))
let ghp = db(v(hp))
meas ac bpmax max gbp
* the peak's frequency where the slope of gbp turns from rising to falling (a 'when gbp=bpmax' needs
* the sweep to cross its own maximum, which the interpolation misses at some corners)
let dgbp = deriv(gbp)
meas ac fpk when dgbp=0 fall=1 from=100k
meas ac lp0 find glp at=10k
meas ac bp10 find gbp at=4.55meg
meas ac lp10 find glp at=4.55meg
meas ac hpmax max ghp
meas ac bppk max gbp from=100k to=2meg
meas ac lp1m find glp at=1meg
let g3 = bppk - 3
meas ac flo when gbp=g3 rise=1
meas ac fhi when gbp=g3 fall=last
let qq = sqrt(flo*fhi)/(fhi-flo)
let f0 = sqrt(flo*fhi)
print f0
print qq
meas ac lp2m find glp at=2meg
meas ac bp2m find gbp at=2meg
meas ac bp20m find gbp at=20meg
meas ac lp20m find glp at=20meg
tran 10n 12u
meas tran lpmax max v(lp) from=3u to=12u
meas tran lpmin min v(lp) from=3u to=12u
meas tran bpend pp v(bp) from=10u to=12u
.endc
.end
