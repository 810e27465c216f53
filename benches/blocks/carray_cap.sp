carray_cap: capacitance top->bot and series resistance at 455 kHz, every code
* xa: core C1/C2 array (cn 14.4p, cells/core.spice), xc: Cx array (cn 13.8p), both with bot held at 1.5 V (the OTRA
* virtual ground); xr: replica array (the core's cn 14.4p) with bot at vss and top at 0.5 V DC.
* Each array's switch well (nw) as in its place: on bot in xa, on top in xc and xr.
* k levels at vdda / 0 V from sources; C and R from the current into the bot source:
* Z = 1/I(bot), C = -1/(w Im Z), R = Re Z. Codes swept 0..31 with alter.
vdd vdda 0 {vdd}
vta ta 0 dc 1.5 ac 1
vba ba 0 dc 1.5
vtc tc 0 dc 1.5 ac 1
vbc bc 0 dc 1.5
vtr tr 0 dc 0.5 ac 1
vbr br 0 dc 0
vk4 k4 0 dc 0
vk3 k3 0 dc 0
vk2 k2 0 dc 0
vk1 k1 0 dc 0
vk0 k0 0 dc 0
vkb4 kb4 0 dc {vdd}
vkb3 kb3 0 dc {vdd}
vkb2 kb2 0 dc {vdd}
vkb1 kb1 0 dc {vdd}
vkb0 kb0 0 dc {vdd}
xa ta ba ba k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda 0 carray cn=14.4p
xc tc bc tc k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda 0 carray cn=13.8p
xr tr br tr k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda 0 carray cn=14.4p
.control
op
let vd = v(vdda)
set vdv = $&vd
setplot new
set tab = $curplot
let ca = vector(32)
let ra = vector(32)
let cc = vector(32)
let rc = vector(32)
let cr = vector(32)
let rr = vector(32)
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let v4 = b4*$vdv
  let v3 = b3*$vdv
  let v2 = b2*$vdv
  let v1 = b1*$vdv
  let v0 = b0*$vdv
  let w4 = $vdv - v4
  let w3 = $vdv - v3
  let w2 = $vdv - v2
  let w1 = $vdv - v1
  let w0 = $vdv - v0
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
  ac lin 1 455k 455k
  let za = 1/i(vba)
  let zc = 1/i(vbc)
  let zr = 1/i(vbr)
  let om = 2*pi*455e3
  let {$tab}.ca[$ci] = -1/(om*imag(za))
  let {$tab}.ra[$ci] = real(za)
  let {$tab}.cc[$ci] = -1/(om*imag(zc))
  let {$tab}.rc[$ci] = real(zc)
  let {$tab}.cr[$ci] = -1/(om*imag(zr))
  let {$tab}.rr[$ci] = real(zr)
  setplot $tab
  let code = code + 1
end
* sign: the bot source carries the current out of the array, so Im Z comes out negative for a C
let lsba = (ca[31] - ca[0])/31
let lsbc = (cc[31] - cc[0])/31
let dnla = 0
let dnlc = 0
let mono = 1
let n = 1
while n < 32
  let da = abs((ca[n] - ca[n-1])/lsba - 1)
  let dc = abs((cc[n] - cc[n-1])/lsbc - 1)
  if da > dnla
    let dnla = da
  end
  if dc > dnlc
    let dnlc = dc
  end
  if ca[n] <= ca[n-1]
    let mono = 0
  end
  if cc[n] <= cc[n-1]
    let mono = 0
  end
  let n = n + 1
end
let c0 = ca[0]*1e12
let c16 = ca[16]*1e12
let c31 = ca[31]*1e12
let c0n = ca[0]/14.4e-12
let c31n = ca[31]/14.4e-12
let lsbp = 100*lsba/14.4e-12
let r0 = ra[0]
let r16 = ra[16]
let r31 = ra[31]
let tsw = ra[16]*ca[16]*1e12
let cx0 = cc[0]*1e12
let cx16 = cc[16]*1e12
let cx31 = cc[31]*1e12
let rx16 = rc[16]
let crep0 = cr[0]*1e12
let crep16 = cr[16]*1e12
let crep31 = cr[31]*1e12
let rrep0 = rr[0]
let rrep16 = rr[16]
let rrep31 = rr[31]
echo "c_code0_pf = $&c0"
echo "c_code16_pf = $&c16"
echo "c_code31_pf = $&c31"
echo "c0_over_cn = $&c0n"
echo "c31_over_cn = $&c31n"
echo "lsb_pct_of_cn = $&lsbp"
echo "dnl_max_lsb = $&dnla"
echo "monotonic = $&mono"
echo "ron_code0_ohm = $&r0"
echo "ron_code16_ohm = $&r16"
echo "ron_code31_ohm = $&r31"
echo "tau_sw_ps = $&tsw"
echo "cx_code0_pf = $&cx0"
echo "cx_code16_pf = $&cx16"
echo "cx_code31_pf = $&cx31"
echo "cx_dnl_max_lsb = $&dnlc"
echo "cx_ron_code16_ohm = $&rx16"
echo "crep_code0_pf = $&crep0"
echo "crep_code16_pf = $&crep16"
echo "crep_code31_pf = $&crep31"
echo "rrep_code0_ohm = $&rrep0"
echo "rrep_code16_ohm = $&rrep16"
echo "rrep_code31_ohm = $&rrep31"
.endc
.end
