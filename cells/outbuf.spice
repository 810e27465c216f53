* outbuf: unity-gain output buffer (voltage follower) for the LP and BP outputs.
* .subckt outbuf in o fb nb vdda vss cc=0.7p
*   in     high-impedance input (MOS gate only): a node inside the filter network that must not be
*          loaded (the Rs-C1 junction for BP, the end of the LP output's RC ladder for LP)
*   fb     the fed-back input (MOS gate only), tied to o where the output is to be held: at the
*          instance in the core, or at the pin in a drawn top; the block deck opens the loop here
*   o      output, vmid +-0.5 V into the pin load, 10 kohm to vmid with 2 pF (50 uA either way).
*          Class A: the 70 uA sink limits the low side, 40% above the load's 50 uA, so the PMOS keeps
*          20 uA at the trough; block run at the four corners (dc sweep into 10 kohm to 1.5 V,
*          |o - in| < 10 mV): down to 0.79-0.80 V (the deck fails above 1.0 V)
*   nb     NMOS bias gate: an OTRA's bias diode (10 uA in 4u/2u), shared, gates only
*   cc     Miller capacitor
* Why a buffer: each band-limited differentiator's output carries the zero of its Rs (near 3 f0), so
* the OTRA outputs LP and BP have almost no upper stopband. At the Rs-C1 junction BP's zero is
* cancelled by the pole of Rs with C1, and LP's two are matched by an RC ladder (doc/failures.md
* 20, 22); neither the junction (it feeds OTRA3's virtual ground through the array) nor the ladder's
* end can drive a pin.
* Two-stage Miller op amp in unity feedback: NMOS pair (in on the output-side device, fb on the
* diode-side device), PMOS mirror, PMOS common-source second stage against an NMOS sink.
* Block run benches/blocks/outbuf.sp at the four corners (schematic, loop into 6 kohm and 2 pF): unity
* at 16-27 MHz with 62-68 deg of phase margin, follower peaking below 0.2 dB, vdda -> o -35 to -39 dB
* at 455 kHz, 91 uA from vdda at tt. The rail reaches o
* mainly through the Miller capacitor, which makes the PMOS a diode from vdda above the loop's
* corner; a smaller cc buys rejection with margin (cc 1 pF: -34 dB, 69 deg; 0.5 pF: -40 dB, 51 deg;
* scratch runs of the block deck while sizing).
.subckt outbuf in o fb nb vdda vss cc=0.7p
* ---- tail 20 uA (8u/2u, twice the bias diode). The pair is wide (20u/1u, two fingers) for a small
*      Vgs: 0.83-0.92 V over the corners at 10 uA each (moderate inversion), which leaves the tail
*      0.58-0.67 V of Vds with the input at 1.5 V (block run, operating point)
xmt t nb vss vss sg13_hv_nmos w=8u l=2u
xm1 d1 fb t vss sg13_hv_nmos w=20u l=1u ng=2
xm2 d2 in t vss sg13_hv_nmos w=20u l=1u ng=2
* ---- PMOS mirror, 8u/1u at 10 uA
xml1 d1 d1 vdda vdda sg13_hv_pmos w=8u l=1u
xml2 d2 d1 vdda vdda sg13_hv_pmos w=8u l=1u
* ---- second stage: PMOS 56u/1u (seven times the mirror device, so that it carries the sink's
*      70 uA with the mirror's Vsg: no systematic offset), NMOS sink 28u/2u (seven times the diode)
xmo o d2 vdda vdda sg13_hv_pmos w=56u l=1u ng=8
xms o nb vss vss sg13_hv_nmos w=28u l=2u ng=4
* ---- Miller capacitor (cap_cmim square at 1.5 fF/um2) with a nulling resistor of about 4 kohm
*      (twice 1/gm of xmo at 70 uA), which puts the zero in the left half-plane near the output
*      pole: 62-68 deg of margin at the corners where 2 kohm left 53-58 (block runs)
xcc o oc cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}
xrz oc d2 vss rppd w=2u l=30u
.ends outbuf
