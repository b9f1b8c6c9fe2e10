* OTA operating point in hold

* The OTA of the bottom-plate track-and-hold in hold, with its bias and the trim DAC at
* mid code (16), its inputs at the hold common mode of 0.30 V and a DC differential feedback
* of 0.8 (as CH in series with its input) that keeps the outputs together. Prints each device's
* VDS - VDSsat in mV as vds_margin_<device>, the least of them as vds_margin_min_mv, the output
* and folding levels and the OTA's supply current. The reset switches are off in hold and are
* not listed.

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
iref ibias 0 10u
vpd pd 0 0
xbias ibias pd vcmi vocm vb_n vbp vcp vbn vfr vdd vss nsh_bp_bias

* trim DAC at mid code
vt4 t4 0 {vdd}
vt3 t3 0 0
xdac t4 t3 0 0 t3 trimp trimn vb_n vdd vss nsh_trimdac

* hold phases: reset off
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* inputs at 0.30 V, fed back from the outputs with beta 0.8
einp inp 0 vol='0.30 + 0.4*(v(outp)-v(outn))'
einn inn 0 vol='0.30 - 0.4*(v(outp)-v(outn))'

* OTA, its supply measured apart
vdda vdda 0 {vdd}
xota inp inn outp outn trimp trimn phi1 phi1b phi2 phi2b vocm vbp vcp vbn vfr vdda vss nsh_bp_ota

* loads
cl_p outp 0 7.5p
cl_n outn 0 7.5p

.control
op

* each device's VDS - VDSsat, mV
let least = 10000
let m_m0 = 1000*(abs(@n.xota.xm0.nsg13_lv_pmos[vds]) - abs(@n.xota.xm0.nsg13_lv_pmos[vdss]))
echo "vds_margin_m0 = $&m_m0"
if m_m0 < least
  let least = m_m0
end
let m_m1 = 1000*(abs(@n.xota.xm1.nsg13_lv_pmos[vds]) - abs(@n.xota.xm1.nsg13_lv_pmos[vdss]))
echo "vds_margin_m1 = $&m_m1"
if m_m1 < least
  let least = m_m1
end
let m_m2 = 1000*(abs(@n.xota.xm2.nsg13_lv_pmos[vds]) - abs(@n.xota.xm2.nsg13_lv_pmos[vdss]))
echo "vds_margin_m2 = $&m_m2"
if m_m2 < least
  let least = m_m2
end
let m_m3 = 1000*(abs(@n.xota.xm3.nsg13_lv_pmos[vds]) - abs(@n.xota.xm3.nsg13_lv_pmos[vdss]))
echo "vds_margin_m3 = $&m_m3"
if m_m3 < least
  let least = m_m3
end
let m_m4 = 1000*(abs(@n.xota.xm4.nsg13_lv_pmos[vds]) - abs(@n.xota.xm4.nsg13_lv_pmos[vdss]))
echo "vds_margin_m4 = $&m_m4"
if m_m4 < least
  let least = m_m4
end
let m_m5 = 1000*(abs(@n.xota.xm5.nsg13_lv_pmos[vds]) - abs(@n.xota.xm5.nsg13_lv_pmos[vdss]))
echo "vds_margin_m5 = $&m_m5"
if m_m5 < least
  let least = m_m5
end
let m_m6 = 1000*(abs(@n.xota.xm6.nsg13_lv_pmos[vds]) - abs(@n.xota.xm6.nsg13_lv_pmos[vdss]))
echo "vds_margin_m6 = $&m_m6"
if m_m6 < least
  let least = m_m6
end
let m_mfr = 1000*(abs(@n.xota.xmfr.nsg13_lv_pmos[vds]) - abs(@n.xota.xmfr.nsg13_lv_pmos[vdss]))
echo "vds_margin_mfr = $&m_mfr"
if m_mfr < least
  let least = m_mfr
end
let m_mfsr = 1000*(abs(@n.xota.xmfsr.nsg13_lv_pmos[vds]) - abs(@n.xota.xmfsr.nsg13_lv_pmos[vdss]))
echo "vds_margin_mfsr = $&m_mfsr"
if m_mfsr < least
  let least = m_mfsr
end
let m_mfp = 1000*(abs(@n.xota.xmfp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmfp.nsg13_lv_pmos[vdss]))
echo "vds_margin_mfp = $&m_mfp"
if m_mfp < least
  let least = m_mfp
end
let m_mfsp = 1000*(abs(@n.xota.xmfsp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmfsp.nsg13_lv_pmos[vdss]))
echo "vds_margin_mfsp = $&m_mfsp"
if m_mfsp < least
  let least = m_mfsp
end
let m_mb3p = 1000*(abs(@n.xota.xmb3p.nsg13_lv_pmos[vds]) - abs(@n.xota.xmb3p.nsg13_lv_pmos[vdss]))
echo "vds_margin_mb3p = $&m_mb3p"
if m_mb3p < least
  let least = m_mb3p
end
let m_mb4p = 1000*(abs(@n.xota.xmb4p.nsg13_lv_pmos[vds]) - abs(@n.xota.xmb4p.nsg13_lv_pmos[vdss]))
echo "vds_margin_mb4p = $&m_mb4p"
if m_mb4p < least
  let least = m_mb4p
end
let m_mfn = 1000*(abs(@n.xota.xmfn.nsg13_lv_pmos[vds]) - abs(@n.xota.xmfn.nsg13_lv_pmos[vdss]))
echo "vds_margin_mfn = $&m_mfn"
if m_mfn < least
  let least = m_mfn
end
let m_mfsn = 1000*(abs(@n.xota.xmfsn.nsg13_lv_pmos[vds]) - abs(@n.xota.xmfsn.nsg13_lv_pmos[vdss]))
echo "vds_margin_mfsn = $&m_mfsn"
if m_mfsn < least
  let least = m_mfsn
end
let m_mb3n = 1000*(abs(@n.xota.xmb3n.nsg13_lv_pmos[vds]) - abs(@n.xota.xmb3n.nsg13_lv_pmos[vdss]))
echo "vds_margin_mb3n = $&m_mb3n"
if m_mb3n < least
  let least = m_mb3n
end
let m_mb4n = 1000*(abs(@n.xota.xmb4n.nsg13_lv_pmos[vds]) - abs(@n.xota.xmb4n.nsg13_lv_pmos[vdss]))
echo "vds_margin_mb4n = $&m_mb4n"
if m_mb4n < least
  let least = m_mb4n
end
let m_mct = 1000*(abs(@n.xota.xmct.nsg13_lv_pmos[vds]) - abs(@n.xota.xmct.nsg13_lv_pmos[vdss]))
echo "vds_margin_mct = $&m_mct"
if m_mct < least
  let least = m_mct
end
let m_mc1 = 1000*(abs(@n.xota.xmc1.nsg13_lv_pmos[vds]) - abs(@n.xota.xmc1.nsg13_lv_pmos[vdss]))
echo "vds_margin_mc1 = $&m_mc1"
if m_mc1 < least
  let least = m_mc1
end
let m_mc2 = 1000*(abs(@n.xota.xmc2.nsg13_lv_pmos[vds]) - abs(@n.xota.xmc2.nsg13_lv_pmos[vdss]))
echo "vds_margin_mc2 = $&m_mc2"
if m_mc2 < least
  let least = m_mc2
end
let m_mtp = 1000*(abs(@n.xota.xmtp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmtp.nsg13_lv_pmos[vdss]))
echo "vds_margin_mtp = $&m_mtp"
if m_mtp < least
  let least = m_mtp
end
let m_mtn = 1000*(abs(@n.xota.xmtn.nsg13_lv_pmos[vds]) - abs(@n.xota.xmtn.nsg13_lv_pmos[vdss]))
echo "vds_margin_mtn = $&m_mtn"
if m_mtn < least
  let least = m_mtn
end
let m_mtp2 = 1000*(abs(@n.xota.xmtp2.nsg13_lv_pmos[vds]) - abs(@n.xota.xmtp2.nsg13_lv_pmos[vdss]))
echo "vds_margin_mtp2 = $&m_mtp2"
if m_mtp2 < least
  let least = m_mtp2
end
let m_mtn2 = 1000*(abs(@n.xota.xmtn2.nsg13_lv_pmos[vds]) - abs(@n.xota.xmtn2.nsg13_lv_pmos[vdss]))
echo "vds_margin_mtn2 = $&m_mtn2"
if m_mtn2 < least
  let least = m_mtn2
end
let m_m7 = 1000*(abs(@n.xota.xm7.nsg13_lv_nmos[vds]) - abs(@n.xota.xm7.nsg13_lv_nmos[vdss]))
echo "vds_margin_m7 = $&m_m7"
if m_m7 < least
  let least = m_m7
end
let m_m8 = 1000*(abs(@n.xota.xm8.nsg13_lv_nmos[vds]) - abs(@n.xota.xm8.nsg13_lv_nmos[vdss]))
echo "vds_margin_m8 = $&m_m8"
if m_m8 < least
  let least = m_m8
end
let m_m9 = 1000*(abs(@n.xota.xm9.nsg13_lv_nmos[vds]) - abs(@n.xota.xm9.nsg13_lv_nmos[vdss]))
echo "vds_margin_m9 = $&m_m9"
if m_m9 < least
  let least = m_m9
end
let m_m10 = 1000*(abs(@n.xota.xm10.nsg13_lv_nmos[vds]) - abs(@n.xota.xm10.nsg13_lv_nmos[vdss]))
echo "vds_margin_m10 = $&m_m10"
if m_m10 < least
  let least = m_m10
end
let m_m11 = 1000*(abs(@n.xota.xm11.nsg13_lv_nmos[vds]) - abs(@n.xota.xm11.nsg13_lv_nmos[vdss]))
echo "vds_margin_m11 = $&m_m11"
if m_m11 < least
  let least = m_m11
end
let m_m12 = 1000*(abs(@n.xota.xm12.nsg13_lv_nmos[vds]) - abs(@n.xota.xm12.nsg13_lv_nmos[vdss]))
echo "vds_margin_m12 = $&m_m12"
if m_m12 < least
  let least = m_m12
end
let m_mb1p = 1000*(abs(@n.xota.xmb1p.nsg13_lv_nmos[vds]) - abs(@n.xota.xmb1p.nsg13_lv_nmos[vdss]))
echo "vds_margin_mb1p = $&m_mb1p"
if m_mb1p < least
  let least = m_mb1p
end
let m_mb2p = 1000*(abs(@n.xota.xmb2p.nsg13_lv_nmos[vds]) - abs(@n.xota.xmb2p.nsg13_lv_nmos[vdss]))
echo "vds_margin_mb2p = $&m_mb2p"
if m_mb2p < least
  let least = m_mb2p
end
let m_mbtp = 1000*(abs(@n.xota.xmbtp.nsg13_lv_nmos[vds]) - abs(@n.xota.xmbtp.nsg13_lv_nmos[vdss]))
echo "vds_margin_mbtp = $&m_mbtp"
if m_mbtp < least
  let least = m_mbtp
end
let m_mb1n = 1000*(abs(@n.xota.xmb1n.nsg13_lv_nmos[vds]) - abs(@n.xota.xmb1n.nsg13_lv_nmos[vdss]))
echo "vds_margin_mb1n = $&m_mb1n"
if m_mb1n < least
  let least = m_mb1n
end
let m_mb2n = 1000*(abs(@n.xota.xmb2n.nsg13_lv_nmos[vds]) - abs(@n.xota.xmb2n.nsg13_lv_nmos[vdss]))
echo "vds_margin_mb2n = $&m_mb2n"
if m_mb2n < least
  let least = m_mb2n
end
let m_mbtn = 1000*(abs(@n.xota.xmbtn.nsg13_lv_nmos[vds]) - abs(@n.xota.xmbtn.nsg13_lv_nmos[vdss]))
echo "vds_margin_mbtn = $&m_mbtn"
if m_mbtn < least
  let least = m_mbtn
end
let m_mcd1 = 1000*(abs(@n.xota.xmcd1.nsg13_lv_nmos[vds]) - abs(@n.xota.xmcd1.nsg13_lv_nmos[vdss]))
echo "vds_margin_mcd1 = $&m_mcd1"
if m_mcd1 < least
  let least = m_mcd1
end
let m_mcd2 = 1000*(abs(@n.xota.xmcd2.nsg13_lv_nmos[vds]) - abs(@n.xota.xmcd2.nsg13_lv_nmos[vdss]))
echo "vds_margin_mcd2 = $&m_mcd2"
if m_mcd2 < least
  let least = m_mcd2
end
let m_msd = 1000*(abs(@n.xota.xmsd.nsg13_lv_pmos[vds]) - abs(@n.xota.xmsd.nsg13_lv_pmos[vdss]))
echo "vds_margin_msd = $&m_msd"
if m_msd < least
  let least = m_msd
end
let m_msn = 1000*(abs(@n.xota.xmsn.nsg13_lv_nmos[vds]) - abs(@n.xota.xmsn.nsg13_lv_nmos[vdss]))
echo "vds_margin_msn = $&m_msn"
if m_msn < least
  let least = m_msn
end
let m_mkp = 1000*(abs(@n.xota.xmkp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmkp.nsg13_lv_pmos[vdss]))
echo "vds_margin_mkp = $&m_mkp"
if m_mkp < least
  let least = m_mkp
end
let m_mkn = 1000*(abs(@n.xota.xmkn.nsg13_lv_nmos[vds]) - abs(@n.xota.xmkn.nsg13_lv_nmos[vdss]))
echo "vds_margin_mkn = $&m_mkn"
if m_mkn < least
  let least = m_mkn
end
echo "vds_margin_min_mv = $&least"
let outp_v = v(outp)
let outn_v = v(outn)
let fold_v = v(xota.fp)
let tail_v = v(xota.t)
let gate_v = v(xota.gp)
let vcp_v = v(vcp)
let vfr_v = v(vfr)
let vcmi_v = v(vcmi)
let vocm_v = v(vocm)
let ota_ma = -1000*i(vdda)
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "fold_v = $&fold_v"
echo "tail_v = $&tail_v"
echo "cascode_gate_v = $&gate_v"
echo "vcp_v = $&vcp_v"
echo "vfr_v = $&vfr_v"
echo "vcmi_v = $&vcmi_v"
echo "vocm_v = $&vocm_v"
echo "ota_ma = $&ota_ma"
.endc
.end
