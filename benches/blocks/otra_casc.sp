otra_casc: saturation margin (Vds - Vdsat, mV) of every cascode and cascoded device in the OTRA and the bias block
* The bias cell from a 10 uA reference off a quiet 3.6 V bench rail, one OTRA on ib1 in the closed
* non-inverting connection of otra_frozen (p from vin through 18.9 kohm, o to n through 18.9 kohm,
* 6 kohm to vmid), ib2 and ib3 into 4u/2u NMOS diodes as the other OTRAs' inputs. Vdsat is the
* model's own saturation voltage (PSP vdss). Printed at rest (o at vmid) and with o at vmid +- 0.5 V,
* where the cascodes on the output gates (xmnmc, xsabc on z; xiabc on zp) have least room.
vdd vdda 0 dc {vdd}
vref vr36 0 3.6
iref vr36 iref dc 10u
vmid vmid 0 dc 1.5
xb iref ib1 ib2 ib3 vcasn vcasp ok vmid vdda 0 bias
xl2 ib2 ib2 0 0 sg13_hv_nmos w=4u l=2u
xl3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=2u
vin vin 0 dc 1.5
rin vin p 18.9k
rf o n 18.9k
rl o vmid 6k
xo p n o vmid ib1 vcasn vcasp vdda 0 z otra
.control
op
let m_xo_xtpc_mv = 1000*(abs(@n.xo.xtpc.nsg13_hv_pmos[vds]) - abs(@n.xo.xtpc.nsg13_hv_pmos[vdss]))
let m_xo_xtp_mv = 1000*(abs(@n.xo.xtp.nsg13_hv_pmos[vds]) - abs(@n.xo.xtp.nsg13_hv_pmos[vdss]))
let m_xo_xtnc_mv = 1000*(abs(@n.xo.xtnc.nsg13_hv_pmos[vds]) - abs(@n.xo.xtnc.nsg13_hv_pmos[vdss]))
let m_xo_xtn_mv = 1000*(abs(@n.xo.xtn.nsg13_hv_pmos[vds]) - abs(@n.xo.xtn.nsg13_hv_pmos[vdss]))
let m_xo_xiabc_mv = 1000*(abs(@n.xo.xiabc.nsg13_hv_pmos[vds]) - abs(@n.xo.xiabc.nsg13_hv_pmos[vdss]))
let m_xo_xiab_mv = 1000*(abs(@n.xo.xiab.nsg13_hv_pmos[vds]) - abs(@n.xo.xiab.nsg13_hv_pmos[vdss]))
let m_xo_xpabc_mv = 1000*(abs(@n.xo.xpabc.nsg13_hv_pmos[vds]) - abs(@n.xo.xpabc.nsg13_hv_pmos[vdss]))
let m_xo_xpab_mv = 1000*(abs(@n.xo.xpab.nsg13_hv_pmos[vds]) - abs(@n.xo.xpab.nsg13_hv_pmos[vdss]))
let m_xo_xmndc_mv = 1000*(abs(@n.xo.xmndc.nsg13_hv_nmos[vds]) - abs(@n.xo.xmndc.nsg13_hv_nmos[vdss]))
let m_xo_xmnd_mv = 1000*(abs(@n.xo.xmnd.nsg13_hv_nmos[vds]) - abs(@n.xo.xmnd.nsg13_hv_nmos[vdss]))
let m_xo_xmnmc_mv = 1000*(abs(@n.xo.xmnmc.nsg13_hv_nmos[vds]) - abs(@n.xo.xmnmc.nsg13_hv_nmos[vdss]))
let m_xo_xmnm_mv = 1000*(abs(@n.xo.xmnm.nsg13_hv_nmos[vds]) - abs(@n.xo.xmnm.nsg13_hv_nmos[vdss]))
let m_xo_xsabc_mv = 1000*(abs(@n.xo.xsabc.nsg13_hv_nmos[vds]) - abs(@n.xo.xsabc.nsg13_hv_nmos[vdss]))
let m_xo_xsab_mv = 1000*(abs(@n.xo.xsab.nsg13_hv_nmos[vds]) - abs(@n.xo.xsab.nsg13_hv_nmos[vdss]))
let m_xo_xdabc_mv = 1000*(abs(@n.xo.xdabc.nsg13_hv_nmos[vds]) - abs(@n.xo.xdabc.nsg13_hv_nmos[vdss]))
let m_xo_xdab_mv = 1000*(abs(@n.xo.xdab.nsg13_hv_nmos[vds]) - abs(@n.xo.xdab.nsg13_hv_nmos[vdss]))
let m_xb_xmn1c_mv = 1000*(abs(@n.xb.xmn1c.nsg13_hv_nmos[vds]) - abs(@n.xb.xmn1c.nsg13_hv_nmos[vdss]))
let m_xb_xmn1_mv = 1000*(abs(@n.xb.xmn1.nsg13_hv_nmos[vds]) - abs(@n.xb.xmn1.nsg13_hv_nmos[vdss]))
let m_xb_xmn2c_mv = 1000*(abs(@n.xb.xmn2c.nsg13_hv_nmos[vds]) - abs(@n.xb.xmn2c.nsg13_hv_nmos[vdss]))
let m_xb_xmn2_mv = 1000*(abs(@n.xb.xmn2.nsg13_hv_nmos[vds]) - abs(@n.xb.xmn2.nsg13_hv_nmos[vdss]))
let m_xb_xmpdc_mv = 1000*(abs(@n.xb.xmpdc.nsg13_hv_pmos[vds]) - abs(@n.xb.xmpdc.nsg13_hv_pmos[vdss]))
let m_xb_xmpd_mv = 1000*(abs(@n.xb.xmpd.nsg13_hv_pmos[vds]) - abs(@n.xb.xmpd.nsg13_hv_pmos[vdss]))
let m_xb_xmp1c_mv = 1000*(abs(@n.xb.xmp1c.nsg13_hv_pmos[vds]) - abs(@n.xb.xmp1c.nsg13_hv_pmos[vdss]))
let m_xb_xmp1_mv = 1000*(abs(@n.xb.xmp1.nsg13_hv_pmos[vds]) - abs(@n.xb.xmp1.nsg13_hv_pmos[vdss]))
let m_xb_xmp2c_mv = 1000*(abs(@n.xb.xmp2c.nsg13_hv_pmos[vds]) - abs(@n.xb.xmp2c.nsg13_hv_pmos[vdss]))
let m_xb_xmp2_mv = 1000*(abs(@n.xb.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xb.xmp2.nsg13_hv_pmos[vdss]))
let m_xb_xmp3c_mv = 1000*(abs(@n.xb.xmp3c.nsg13_hv_pmos[vds]) - abs(@n.xb.xmp3c.nsg13_hv_pmos[vdss]))
let m_xb_xmp3_mv = 1000*(abs(@n.xb.xmp3.nsg13_hv_pmos[vds]) - abs(@n.xb.xmp3.nsg13_hv_pmos[vdss]))
let m_xb_xmpcnc_mv = 1000*(abs(@n.xb.xmpcnc.nsg13_hv_pmos[vds]) - abs(@n.xb.xmpcnc.nsg13_hv_pmos[vdss]))
let m_xb_xmpcn_mv = 1000*(abs(@n.xb.xmpcn.nsg13_hv_pmos[vds]) - abs(@n.xb.xmpcn.nsg13_hv_pmos[vdss]))
let m_xo_xmbpc_mv = 1000*(abs(@n.xo.xmbpc.nsg13_hv_nmos[vds]) - abs(@n.xo.xmbpc.nsg13_hv_nmos[vdss]))
let m_xo_xmbp_mv = 1000*(abs(@n.xo.xmbp.nsg13_hv_nmos[vds]) - abs(@n.xo.xmbp.nsg13_hv_nmos[vdss]))
let m_xo_xsnc_mv = 1000*(abs(@n.xo.xsnc.nsg13_hv_pmos[vds]) - abs(@n.xo.xsnc.nsg13_hv_pmos[vdss]))
let m_xo_xsn_mv = 1000*(abs(@n.xo.xsn.nsg13_hv_pmos[vds]) - abs(@n.xo.xsn.nsg13_hv_pmos[vdss]))
let m_xo_xspc_mv = 1000*(abs(@n.xo.xspc.nsg13_hv_nmos[vds]) - abs(@n.xo.xspc.nsg13_hv_nmos[vdss]))
let m_xo_xsp_mv = 1000*(abs(@n.xo.xsp.nsg13_hv_nmos[vds]) - abs(@n.xo.xsp.nsg13_hv_nmos[vdss]))
print m_xo_xmbpc_mv m_xo_xmbp_mv m_xo_xsnc_mv m_xo_xsn_mv m_xo_xspc_mv m_xo_xsp_mv
let vcasn_v = v(vcasn)
let vcasp_v = v(vcasp)
let z_v = v(z)
let ib3_ua = 1e6*@n.xl3.nsg13_hv_nmos[ids]
print vcasn_v vcasp_v z_v ib3_ua
print m_xo_xtpc_mv m_xo_xtp_mv m_xo_xtnc_mv m_xo_xtn_mv
print m_xo_xiabc_mv m_xo_xiab_mv m_xo_xpabc_mv m_xo_xpab_mv
print m_xo_xmndc_mv m_xo_xmnd_mv m_xo_xmnmc_mv m_xo_xmnm_mv
print m_xo_xsabc_mv m_xo_xsab_mv m_xo_xdabc_mv m_xo_xdab_mv
print m_xb_xmn1c_mv m_xb_xmn1_mv m_xb_xmn2c_mv m_xb_xmn2_mv
print m_xb_xmpdc_mv m_xb_xmpd_mv m_xb_xmp1c_mv m_xb_xmp1_mv
print m_xb_xmp2c_mv m_xb_xmp2_mv m_xb_xmp3c_mv m_xb_xmp3_mv
print m_xb_xmpcnc_mv m_xb_xmpcn_mv
alter vin dc = 2.0
op
let hi_xmnmc_mv = 1000*(abs(@n.xo.xmnmc.nsg13_hv_nmos[vds]) - abs(@n.xo.xmnmc.nsg13_hv_nmos[vdss]))
let hi_xsabc_mv = 1000*(abs(@n.xo.xsabc.nsg13_hv_nmos[vds]) - abs(@n.xo.xsabc.nsg13_hv_nmos[vdss]))
let hi_xiabc_mv = 1000*(abs(@n.xo.xiabc.nsg13_hv_pmos[vds]) - abs(@n.xo.xiabc.nsg13_hv_pmos[vdss]))
let hi_xmnm_mv = 1000*(abs(@n.xo.xmnm.nsg13_hv_nmos[vds]) - abs(@n.xo.xmnm.nsg13_hv_nmos[vdss]))
let hi_xsab_mv = 1000*(abs(@n.xo.xsab.nsg13_hv_nmos[vds]) - abs(@n.xo.xsab.nsg13_hv_nmos[vdss]))
let hi_xiab_mv = 1000*(abs(@n.xo.xiab.nsg13_hv_pmos[vds]) - abs(@n.xo.xiab.nsg13_hv_pmos[vdss]))
print hi_xmnmc_mv hi_xsabc_mv hi_xiabc_mv hi_xmnm_mv hi_xsab_mv hi_xiab_mv
alter vin dc = 1.0
op
let lo_xmnmc_mv = 1000*(abs(@n.xo.xmnmc.nsg13_hv_nmos[vds]) - abs(@n.xo.xmnmc.nsg13_hv_nmos[vdss]))
let lo_xsabc_mv = 1000*(abs(@n.xo.xsabc.nsg13_hv_nmos[vds]) - abs(@n.xo.xsabc.nsg13_hv_nmos[vdss]))
let lo_xiabc_mv = 1000*(abs(@n.xo.xiabc.nsg13_hv_pmos[vds]) - abs(@n.xo.xiabc.nsg13_hv_pmos[vdss]))
let lo_xmnm_mv = 1000*(abs(@n.xo.xmnm.nsg13_hv_nmos[vds]) - abs(@n.xo.xmnm.nsg13_hv_nmos[vdss]))
let lo_xsab_mv = 1000*(abs(@n.xo.xsab.nsg13_hv_nmos[vds]) - abs(@n.xo.xsab.nsg13_hv_nmos[vdss]))
let lo_xiab_mv = 1000*(abs(@n.xo.xiab.nsg13_hv_pmos[vds]) - abs(@n.xo.xiab.nsg13_hv_pmos[vdss]))
print lo_xmnmc_mv lo_xsabc_mv lo_xiabc_mv lo_xmnm_mv lo_xsab_mv lo_xiab_mv
.endc
.end
