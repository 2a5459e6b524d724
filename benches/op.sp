* vdta_osc operating point with nodes 1 and 2 held at vdd/2, itune at its top
.include "$ROOT/design/operating.sp"

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref vdd iref {iref_nom}
Itune vdd itune {itune_high}
X1 vdd 0 en iref itune vo1 vo2 vo3 vo4 vdta_osc
Vh1 vo1 0 {vdd/2}
Vh2 vo2 0 {vdd/2}
Cl3 vo3 0 50f
Cl4 vo4 0 50f

.control
op

* node voltages
let vcm1_v = v(x1.vcm1)
let vcm3_v = v(x1.vcm3)
let vo3_v = v(vo3)
let vbn_v = v(x1.vbn)
let vbp_v = v(x1.vbp)
let vbf_v = v(x1.vbf)
let ta_v = v(x1.ta)
let fa_v = v(x1.fa)
let la_v = v(x1.la)
let t2_v = v(x1.t2)
let db_v = v(x1.db)
let kp_v = v(x1.kp)
print vcm1_v vcm3_v vo3_v vbn_v vbp_v vbf_v ta_v fa_v la_v t2_v db_v kp_v

* saturation margin vds - vdsat of the devices that set headroom
let m_tail1 = abs(@n.x1.xmpta.nsg13_hv_pmos[vds]) - abs(@n.x1.xmpta.nsg13_hv_pmos[vdss])
let m_pair1 = abs(@n.x1.xmq2a1.nsg13_hv_pmos[vds]) - abs(@n.x1.xmq2a1.nsg13_hv_pmos[vdss])
let m_fold = @n.x1.xmnsa.nsg13_hv_nmos[vds] - @n.x1.xmnsa.nsg13_hv_nmos[vdss]
let m_casc1 = @n.x1.xmnca.nsg13_hv_nmos[vds] - @n.x1.xmnca.nsg13_hv_nmos[vdss]
let m_load1 = abs(@n.x1.xmpla.nsg13_hv_pmos[vds]) - abs(@n.x1.xmpla.nsg13_hv_pmos[vdss])
let m_pcas1 = abs(@n.x1.xmpca.nsg13_hv_pmos[vds]) - abs(@n.x1.xmpca.nsg13_hv_pmos[vdss])
let m_tail2 = @n.x1.xmnt2.nsg13_hv_nmos[vds] - @n.x1.xmnt2.nsg13_hv_nmos[vdss]
let m_pair2 = @n.x1.xmnb1.nsg13_hv_nmos[vds] - @n.x1.xmnb1.nsg13_hv_nmos[vdss]
let m_casc2 = @n.x1.xmncp.nsg13_hv_nmos[vds] - @n.x1.xmncp.nsg13_hv_nmos[vdss]
let m_load2 = abs(@n.x1.xmpkp.nsg13_hv_pmos[vds]) - abs(@n.x1.xmpkp.nsg13_hv_pmos[vdss])
let m_pcas2 = abs(@n.x1.xmpcp.nsg13_hv_pmos[vds]) - abs(@n.x1.xmpcp.nsg13_hv_pmos[vdss])
let m_cascx = @n.x1.xmncx.nsg13_hv_nmos[vds] - @n.x1.xmncx.nsg13_hv_nmos[vdss]
let m_pcasx = abs(@n.x1.xmpcx.nsg13_hv_pmos[vds]) - abs(@n.x1.xmpcx.nsg13_hv_pmos[vdss])
print m_tail1 m_pair1 m_fold m_casc1 m_load1 m_pcas1 m_tail2 m_pair2 m_casc2 m_load2 m_pcas2 m_cascx m_pcasx

* node 2 swing window, where the x+ cascodes stay saturated
let vo2_min_v = vbn_v - @n.x1.xmncp.nsg13_hv_nmos[vgs] + @n.x1.xmncp.nsg13_hv_nmos[vdss]
let vo2_max_v = vbp_v + abs(@n.x1.xmpcp.nsg13_hv_pmos[vgs]) - abs(@n.x1.xmpcp.nsg13_hv_pmos[vdss])
print vo2_min_v vo2_max_v

* supply current, pins included
let idd_ua = (-i(Vdd) + 0) * 1e6
print idd_ua
.endc
.end
