* outbuf: unity-gain output buffer (voltage follower) for the LP and BP outputs.
* .subckt outbuf in o fb nb vdda vss cc=0.7p
*   in     high-impedance input (MOS gate only): a node inside the filter network that must not be
*          loaded (the Rs-C1 junction for BP, the end of the LP output's RC ladder for LP)
*   fb     the fed-back input (MOS gate only), tied to o where the output is to be held: at the
*          instance in the core, or at the pin in a drawn top; the block deck opens the loop here
*   o      output, vmid +-0.5 V into 6 kohm (83 uA either way). Class A: the 100 uA sink limits the
*          low side; block run at the four corners (dc sweep into 6 kohm to 1.5 V, |o - in| < 10 mV):
*          from 0.885-0.894 V up to 2.72 V (ss_hot) - 3.39 V (ff_cold)
*   nb     NMOS bias gate: an OTRA's bias diode (10 uA in 4u/2u), shared, gates only
*   cc     Miller capacitor
* Why a buffer: each band-limited differentiator's output carries the zero of its Rs (near 3 f0), so
* the OTRA outputs LP and BP have almost no upper stopband. At the Rs-C1 junction BP's zero is
* cancelled by the pole of Rs with C1, and LP's two are matched by an RC ladder (doc/failures.md
* 20, 22); neither the junction (it feeds OTRA3's virtual ground through the array) nor the ladder's
* end can drive a pin.
* Two-stage Miller op amp in unity feedback: NMOS pair (in on the output-side device, fb on the
* diode-side device), PMOS mirror, PMOS common-source second stage against an NMOS sink.
* Block run benches/blocks/outbuf.sp at tt (schematic, into 6 kohm and 2 pF): loop gain 52.7 dB at
* DC, unity at 22 MHz with 61 deg of phase margin, follower peaking 0.3 dB, vdda -> o -37 dB at
* 455 kHz, offset below 0.1 mV, 122 uA from vdda (121-122 uA at the other corners). The rail reaches o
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
* ---- second stage: PMOS 80u/1u (ten times the mirror device, so that it carries the sink's
*      100 uA with the mirror's Vsg: no systematic offset), NMOS sink 40u/2u (ten times the diode)
xmo o d2 vdda vdda sg13_hv_pmos w=80u l=1u ng=8
xms o nb vss vss sg13_hv_nmos w=40u l=2u ng=4
* ---- Miller capacitor (cap_cmim square at 1.5 fF/um2) with a nulling resistor of about 2 kohm
*      (above 1/gm of xmo, 1.30-1.74 kohm over the corners in the block run), which moves the
*      right-half-plane zero into the left half-plane
xcc o oc cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}
xrz oc d2 vss rppd w=2u l=15u
.ends outbuf
