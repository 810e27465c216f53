* bias: cascoded distribution of the bench's reference current, cascode gate voltages and bias_ok.
* .subckt bias iref ib1 ib2 ib3 vcasn vcasp bias_ok vmidf vdda vss
*   iref     10 uA flowing in from the bench's reference (the only current reference; no self-biased
*            loop, so there is no start-up state to leave). The pin sits at Vgs + 0.4 V
*   ib1..3   10 uA each, pushed into the three OTRAs' bias diodes through cascoded PMOS mirrors
*   vcasn    NMOS cascode gate for the OTRAs, vcasp PMOS cascode gate for the OTRAs and this block
*   bias_ok  vdda-level flag, high only when iref flows, vdda is above about 2.5 V and the replica's
*            filtered vmid (vmidf) is above about 1.3 V; the calibration starts only with it
*   vmidf    the replica's RC-filtered vmid: the same node that charges the replica and sets vth,
*            so a calibration never runs on a vmid that is still rising (gates only: no load on it)
* Chain, each step fed only by the one before (no loop): iref -> NMOS diode xmn0 -> cascoded NMOS
* copies (their cascode gate is iref itself, 0.4 V above the diode through xrr) -> cascoded PMOS diode
* pd and the vcasp diode -> cascoded PMOS copies: ib1..3 and the vcasn diode. A cascode on every
* copy keeps vdda off the OTRA currents: the drain of an uncascoded copy moves with the rail.
* Cascode margins (Vds - Vdsat of every cascode and cascoded device, here and in the OTRA): block
* deck benches/blocks/otra_casc.sp at each corner.
.subckt bias iref ib1 ib2 ib3 vcasn vcasp bias_ok vmidf vdda vss
* ---- reference: iref through xrr (rppd 0.5u/80u, about 38 kohm: 0.4 V at 10 uA) into the NMOS diode
*      xmn0 (4u/2u, Vgs about 0.92 V at 10 uA, as in the OTRA) in the wide-swing form: its cascode
*      xmn0c (gate iref) sits between the diode and nref, the NMOS gate line, so the diode sees the
*      copies' own Vds (about 0.35 V), and the copies carry 10.0 uA (a plain diode at its own Vgs
*      of 0.92 V would put it 3% above theirs)
xrr iref nref vss rppd w=0.5u l=80u
xmn0c nref iref n0c vss sg13_hv_nmos w=4u l=1u
xmn0 n0c nref vss vss sg13_hv_nmos w=4u l=2u
* NMOS copies, cascoded from iref (their lower devices sit near 0.4 V of Vds): 10 uA out of the
* PMOS diode pd, 5 uA out of the vcasp diode (half width: a gate line needs no more)
xmn1 n1c nref vss vss sg13_hv_nmos w=4u l=2u
xmn1c pd iref n1c vss sg13_hv_nmos w=4u l=1u
xmn2 n2c nref vss vss sg13_hv_nmos w=2u l=2u
xmn2c vcasp iref n2c vss sg13_hv_nmos w=2u l=1u
* ---- PMOS diode (8u/4u at 10 uA) in the wide-swing form: its cascode xmpdc (gate vcasp) sits between
*      the diode's drain and pd, and pd drives the gates, so the copies see the diode's own Vds
xmpd pdm pd vdda vdda sg13_hv_pmos w=8u l=4u
xmpdc pd vcasp pdm vdda sg13_hv_pmos w=16u l=0.5u ng=2
* the three OTRA currents, each its own cascoded copy
xmp1 p1m pd vdda vdda sg13_hv_pmos w=8u l=4u
xmp1c ib1 vcasp p1m vdda sg13_hv_pmos w=16u l=0.5u ng=2
xmp2 p2m pd vdda vdda sg13_hv_pmos w=8u l=4u
xmp2c ib2 vcasp p2m vdda sg13_hv_pmos w=16u l=0.5u ng=2
xmp3 p3m pd vdda vdda sg13_hv_pmos w=8u l=4u
xmp3c ib3 vcasp p3m vdda sg13_hv_pmos w=16u l=0.5u ng=2
* ---- vcasn: 5 uA from a cascoded PMOS copy into an NMOS diode of 1u/5.5u (Vgs about 1.37 V at tt,
*      within 10 mV of the 1u/3u at 10 uA it replaces): the OTRA's cascoded NMOS mirrors (Vgs about
*      0.95 V) then keep about 0.4 V on their lower devices, at least 150 mV above saturation at
*      ss_cold (benches/blocks/otra_casc.sp)
xmpcn pcnm pd vdda vdda sg13_hv_pmos w=4u l=4u
xmpcnc vcasn vcasp pcnm vdda sg13_hv_pmos w=8u l=0.5u
xmncn vcasn vcasn vss vss sg13_hv_nmos w=1u l=5.5u
* ---- vcasp: PMOS diode 1u/2u from vdda (Vsg about 1.4-1.5 V), 5 uA pulled by xmn2
xmpcp vcasp vcasp vdda vdda sg13_hv_pmos w=1u l=2u
* ---- bias_ok detectors ------------------------------------------------------------------------
* reference vr about 1.3 V: 2.5 uA from a PMOS copy into an NMOS diode of 1u/7.5u (vr within 10 mV
* of the 1u/4u at 5 uA it replaces, at each corner: bias_op deck)
xmpr vr pd vdda vdda sg13_hv_pmos w=2u l=4u
xmnr vr vr vss vss sg13_hv_nmos w=1u l=7.5u
* vdda sense: rppd divider, half of vdda (8 units of 0.5u x 200u; 4.3 uA at 3.3 V): vds = vr at vdda about 2.5 V, below the 3.0 V rail minimum with
* room for the corners, and far above the 1.4 V where the OTRA mirrors start to conduct
xrd1 vdda vds1 vss rppd w=0.5u l=200u
xrd2 vds1 vds2 vss rppd w=0.5u l=200u
xrd3 vds2 vds3 vss rppd w=0.5u l=200u
xrd4 vds3 vds vss rppd w=0.5u l=200u
xrd5 vds vds5 vss rppd w=0.5u l=200u
xrd6 vds5 vds6 vss rppd w=0.5u l=200u
xrd7 vds6 vds7 vss rppd w=0.5u l=200u
xrd8 vds7 vss vss rppd w=0.5u l=200u
* comparator A: vdda sense against vr. NMOS pair 4u/2u, PMOS mirror 4u/4u, tail 2.5 uA (a power-up
* flag: slow is enough)
xmta ta nref vss vss sg13_hv_nmos w=1u l=2u
xma1 ga vr ta vss sg13_hv_nmos w=4u l=2u
xma2 oa vds ta vss sg13_hv_nmos w=4u l=2u
xmla ga ga vdda vdda sg13_hv_pmos w=4u l=4u
xmlb oa ga vdda vdda sg13_hv_pmos w=4u l=4u
* comparator B: vmidf against vr
xmtb tb nref vss vss sg13_hv_nmos w=1u l=2u
xmb1 gb vr tb vss sg13_hv_nmos w=4u l=2u
xmb2 ob vmidf tb vss sg13_hv_nmos w=4u l=2u
xmlc gb gb vdda vdda sg13_hv_pmos w=4u l=4u
xmld ob gb vdda vdda sg13_hv_pmos w=4u l=4u
* oa, ob fall when the sensed voltage is above vr (more current in the output-side NMOS):
* inverters square them up (high = condition met)
xmia_p sa oa vdda vdda sg13_hv_pmos w=1u l=1u
xmia_n sa oa vss vss sg13_hv_nmos w=1u l=1u
xmib_p sb ob vdda vdda sg13_hv_pmos w=1u l=1u
xmib_n sb ob vss vss sg13_hv_nmos w=1u l=1u
* iref present: a 10 uA NMOS copy against a 1 uA-class PMOS pull-up (0.5u/20u, gate at vss):
* ri low when iref flows, high when it does not; inverted to si (high = iref present)
xmni ri nref vss vss sg13_hv_nmos w=4u l=2u
xmpi ri vss vdda vdda sg13_hv_pmos w=0.5u l=20u
xmic_p si ri vdda vdda sg13_hv_pmos w=1u l=1u
xmic_n si ri vss vss sg13_hv_nmos w=1u l=1u
* NAND3 of sa, sb, si and an inverter: bias_ok = sa & sb & si
xmg_p1 nd sa vdda vdda sg13_hv_pmos w=1u l=0.45u
xmg_p2 nd sb vdda vdda sg13_hv_pmos w=1u l=0.45u
xmg_p3 nd si vdda vdda sg13_hv_pmos w=1u l=0.45u
xmg_n1 nd sa g1 vss sg13_hv_nmos w=2u l=0.45u
xmg_n2 g1 sb g2 vss sg13_hv_nmos w=2u l=0.45u
xmg_n3 g2 si vss vss sg13_hv_nmos w=2u l=0.45u
xmo_p bias_ok nd vdda vdda sg13_hv_pmos w=2u l=0.45u
xmo_n bias_ok nd vss vss sg13_hv_nmos w=1u l=0.45u
.ends bias
