bias operating point: levels and branch currents

Vdd vdd 0 {vdd}
Vidd vdd vddpin 0

* reference current from a source of finite output resistance
Vref vref 0 {vdd}
Iref vref iref 1u
Rref vref iref 50meg

Xbias iref vbt vbt1 vbp vbn vcmi itrim vddpin 0 bias

* the DAC's mirror gates on itrim, every bit steered to trp
Xtrim vddpin vddpin vddpin vddpin vddpin vddpin trp trn itrim vddpin 0 trim_dac
Vsrc src 0 0.6
XRp trp src 0 rppd w=1u l=15.3u
XRn trn src 0 rppd w=1u l=15.3u

.control
op

* read each branch from its pMOS or nMOS
let vbn_v = v(vbn)
let vcmi_v = v(vcmi)
let vbt_v = v(vdd) - v(vbt)
let vbp_v = v(vdd) - v(vbp)
let i_vbt_ua = 1e6*@n.xbias.xmpt.nsg13_lv_pmos[ids]
let i_vbt1_ua = 1e6*@n.xbias.xmpt1.nsg13_lv_pmos[ids]
let i_vbp_ua = 1e6*@n.xbias.xmpp.nsg13_lv_pmos[ids]
let i_vcmi_ua = 1e6*@n.xbias.xmpc.nsg13_lv_pmos[ids]
let i_replica1_ua = 1e6*@n.xbias.xmpo.nsg13_lv_pmos[ids]
let i_replica2_ua = 1e6*@n.xbias.xmpr.nsg13_lv_pmos[ids]
let replica_driver_pct = 100*@n.xbias.xmdr.nsg13_lv_nmos[ids]/(@n.xbias.xmpr.nsg13_lv_pmos[ids])
let i_itrim_ua = 1e6*@n.xbias.xmu.nsg13_lv_pmos[ids]
let i_cascode_bias_ua = 1e6*@n.xbias.xmcb.nsg13_lv_pmos[ids]
let vds_xmn4_v = v(xbias.ntc)
let vds_xmn4c_v = v(itrim) - v(xbias.ntc)
let i_dac_ua = 1e6*(i(vsrc))
let idd_ua = 1e6*i(vidd)
echo "vbn_v = $&vbn_v"
echo "vcmi_v = $&vcmi_v"
echo "vsg_vbt_v = $&vbt_v"
echo "vsg_vbp_v = $&vbp_v"
echo "i_vbt_ua = $&i_vbt_ua"
echo "i_vbt1_ua = $&i_vbt1_ua"
echo "i_vbp_ua = $&i_vbp_ua"
echo "i_vcmi_ua = $&i_vcmi_ua"
echo "i_replica1_ua = $&i_replica1_ua"
echo "i_replica2_ua = $&i_replica2_ua"
echo "replica_driver_pct = $&replica_driver_pct"
echo "i_itrim_ua = $&i_itrim_ua"
echo "i_cascode_bias_ua = $&i_cascode_bias_ua"
echo "vds_xmn4_v = $&vds_xmn4_v"
echo "vds_xmn4c_v = $&vds_xmn4c_v"
echo "i_dac_ua = $&i_dac_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
