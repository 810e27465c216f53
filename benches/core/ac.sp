core ac: the drawn core's band-pass Q at its centring code (the code whose BP centre is nearest 455 kHz)
* The core (signoff supplies its extracted netlist for the cell core) biased by the project's bias
* block (cells/bias.spice, a cell of this deck): iref 10 uA from the bench rail into it, ib1..3, vcasn
* and vcasp from it. vmid a quiet 1.5 V source with 1 kohm; the input driven from 50 ohm. The code
* bits k4..k0 and kb4..kb0 are vdda-level DC levels (as the level shifters hold them at rest).
* Outputs are the core's pins: bp is the buffered BP (bpo), lp the buffered LP (lpo). Figures:
*   q, f0_khz, bp_gain_db, lp_gain_db  at the centring code; f0 = sqrt(f1 f2) of the -3 dB points
*                                      either side of the BP peak, q = f0 / (f2 - f1)
*   code_centre                        that code (an AC run at each of the 32 codes finds it)
*   f0_c0_khz q_c0 f0_c31_khz q_c31    at codes 0 and 31
*   bp_rej_db, lp_rej_db               BP at 10 f0 below its peak; LP at 10 f0 below its DC gain
* The operating point of each run comes from a transient from rest (optran, below).
.include $ROOT/cells/core.spice
.include $ROOT/cells/bias.spice
vdd vdda 0 {vdd}
vrail rail 0 {vdd}
iref rail iref dc 10u
vm vm0 0 1.5
rvm vm0 vmid 1k
vin vs 0 dc 1.5 ac 1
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
xb iref ib1 ib2 ib3 vcasn vcasp bok vmid vdda 0 bias
xc in lp bp hp vmid k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 ib1 ib2 ib3 vcasn vcasp vdda 0 core
.control
* Each operating point (one for each AC run) is found by a transient from rest, 60 us with the
* supplies on (ngspice optran): Newton's iteration from zero lands, at codes that switch array
* branches off, in a second DC state in which the off branches' well junctions conduct (lp near
* 0.1 V, bp near 3.1 V at code 0), a state that a power-up transient at the same code does not
* reach (scratch op and 60 us power-up runs at code 0, tt, schematic).
optran 0 0 0 100n 60u 0
op
let vdv = v(vdda)
setplot new
set tab = $curplot
let vd = $&op1.vdv
let fc = vector(32)
let qc = vector(32)
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let v4 = b4*vd
  let v3 = b3*vd
  let v2 = b2*vd
  let v1 = b1*vd
  let v0 = b0*vd
  let w4 = vd - v4
  let w3 = vd - v3
  let w2 = vd - v2
  let w1 = vd - v1
  let w0 = vd - v0
  alter vk4 dc = $&v4
  alter vk3 dc = $&v3
  alter vk2 dc = $&v2
  alter vk1 dc = $&v1
  alter vk0 dc = $&v0
  alter vkb4 dc = $&w4
  alter vkb3 dc = $&w3
  alter vkb2 dc = $&w2
  alter vkb1 dc = $&w1
  alter vkb0 dc = $&w0
  set ci = $&code
  ac dec 100 100k 10meg
  set acp = $curplot
  let gbp = db(v(bp))
  meas ac pk max gbp from=150k to=3meg
  let dg = deriv(gbp)
  meas ac fpk when dg=0 fall=1 from=150k
  let g3 = pk - 3
  meas ac f1 when gbp=g3 rise=last to=$&fpk
  meas ac f2 when gbp=g3 fall=1 from=$&fpk
  let {$tab}.fc[$ci] = sqrt(f1*f2)
  let {$tab}.qc[$ci] = sqrt(f1*f2)/(f2-f1)
  setplot $tab
  destroy $acp
  let code = code + 1
end
* the centring code: BP centre nearest 455 kHz
let best = 0
let n = 1
while n < 32
  if abs(fc[n] - 455e3) lt abs(fc[best] - 455e3)
    let best = n
  end
  let n = n + 1
end
let code_centre = best
let f0_c0_khz = fc[0]/1000
let q_c0 = qc[0]
let f0_c31_khz = fc[31]/1000
let q_c31 = qc[31]
print code_centre f0_c0_khz q_c0 f0_c31_khz q_c31
let code = best
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let v4 = b4*vd
  let v3 = b3*vd
  let v2 = b2*vd
  let v1 = b1*vd
  let v0 = b0*vd
  let w4 = vd - v4
  let w3 = vd - v3
  let w2 = vd - v2
  let w1 = vd - v1
  let w0 = vd - v0
  alter vk4 dc = $&v4
  alter vk3 dc = $&v3
  alter vk2 dc = $&v2
  alter vk1 dc = $&v1
  alter vk0 dc = $&v0
  alter vkb4 dc = $&w4
  alter vkb3 dc = $&w3
  alter vkb2 dc = $&w2
  alter vkb1 dc = $&w1
  alter vkb0 dc = $&w0
ac dec 400 100k 50meg
let gbp = db(v(bp))
let glp = db(v(lp))
meas ac pk max gbp from=150k to=3meg
let dg = deriv(gbp)
meas ac fpk when dg=0 fall=1 from=150k
let g3 = pk - 3
meas ac f1 when gbp=g3 rise=last to=$&fpk
meas ac f2 when gbp=g3 fall=1 from=$&fpk
let f0 = sqrt(f1*f2)
let q = f0/(f2-f1)
let f0_khz = f0/1000
let f10 = 10*f0
meas ac bp10 find gbp at=$&f10
meas ac lp10 find glp at=$&f10
meas ac lpdc find glp at=100k
let bp_gain_db = pk
let lp_gain_db = lpdc
let bp_rej_db = pk - bp10
let lp_rej_db = lpdc - lp10
print f0_khz q bp_gain_db lp_gain_db bp_rej_db lp_rej_db
.endc
.end
